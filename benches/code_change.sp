* Pump code change at the end of the boost, whole loop near lock
.param vdd=1.8
.param band=7
.param tail=28
.param setpoint=5
.param icp_default=0
.param icp_boost=3
.param boost_cycles=3
.param release=22n
.param logic_delay=0.2n
.param lead=-1.974n
.param vlock=1.04
.param edge=50p
.param after=16n
.param step=6p
.param tstop={release+logic_delay+lead+boost_cycles*10n+after}
.csparam tstop={tstop}
.csparam step={step}
.csparam change={release+logic_delay+lead+boost_cycles*10n}
.csparam half={vdd/2}

* supplies, the reference driver on its own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* held codes, bias and oscillator on from the start
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtail5 tail5 0 {vdd*floor(tail/32)}
vtail4 tail4 0 {vdd*(floor(tail/16)-2*floor(tail/32))}
vtail3 tail3 0 {vdd*(floor(tail/8)-2*floor(tail/16))}
vtail2 tail2 0 {vdd*(floor(tail/4)-2*floor(tail/8))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vsetpoint3 setpoint3 0 {vdd*floor(setpoint/8)}
vsetpoint2 setpoint2 0 {vdd*(floor(setpoint/4)-2*floor(setpoint/8))}
vsetpoint1 setpoint1 0 {vdd*(floor(setpoint/2)-2*floor(setpoint/4))}
vsetpoint0 setpoint0 0 {vdd*(setpoint-2*floor(setpoint/2))}

* no preset, the filter starts at the ss lock point from .ic
vpreset preset 0 0

* standby exit as in the loop deck, with a boost of a few cycles only
* lead moves the reference and the code change together. With the top level of fbacac5 it brings
* the first feedback edge within 20 ps of the first reference edge, and the change stays 4.8 ns
* before a reference edge as in the loop deck. The skew at that edge is printed.
.include $ROOT/benches/clock_driver.spice
.param on={release+logic_delay}
.param off={release+logic_delay+lead+boost_cycles*10n}
vrstb_src rstb_src 0 pwl(0 0 {on} 0 {on+edge} {vdd})
ven_cp_src en_cp_src 0 pwl(0 0 {on} 0 {on+edge} {vdd})
vicp1_src icp1_src 0 pwl(0 {vdd*floor(icp_boost/2)} {off} {vdd*floor(icp_boost/2)} {off+edge} {vdd*floor(icp_default/2)})
vicp0_src icp0_src 0 pwl(0 {vdd*(icp_boost-2*floor(icp_boost/2))} {off} {vdd*(icp_boost-2*floor(icp_boost/2))}
+ {off+edge} {vdd*(icp_default-2*floor(icp_default/2))})
xrstb_drive rstb_src rstb vdd_drive 0 clock_driver
xen_cp_drive en_cp_src en_cp vdd_drive 0 clock_driver
xicp1_drive icp1_src icp1 vdd_drive 0 clock_driver
xicp0_drive icp0_src icp0 vdd_drive 0 clock_driver

* reference, 100 MHz through the reference driver
vrefsrc refsrc 0 pulse(0 {vdd} {release+lead-5n-edge/2-10n} {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver

* the whole loop, with its PHY load
.include $ROOT/spice/dratank.spice
xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd 0 dratank
cphy clk_out 0 100f

* start-up kick as in the loop deck
ikick outn outp pulse(0 25m 0 5p 5p 30p 1)
.ic v(vtune)={vlock} v(xdut.xlf.zero)={vlock}
.options method=trap trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb vtune xdut.up xdut.dn icp0 icp1
tran $&step $&tstop 0 $&step
wrdata code_change.data v(ref) v(fb) v(vtune) v(xdut.up) v(xdut.dn) v(icp0) v(icp1)

* fail unless the run reached its stop time
let reached = time[length(time) - 1]
let reached_ns = reached * 1e9
echo reached_ns = $&reached_ns
if reached < tstop - step
  echo error: the run stopped at $&reached_ns ns
  quit 1
end

* skew at the first reference edge after the code change, to show that the loop was near lock
let ref_edge = -1
let fb_edge = -1
meas tran ref_edge when v(ref)=$&half rise=1 from=$&change
meas tran fb_edge when v(fb)=$&half rise=1 from=$&change
if ref_edge < 0 or fb_edge < 0
  echo error: no reference or feedback edge after the code change
  quit 1
end
let skew_ps = (fb_edge - ref_edge) * 1e12
echo skew_ps = $&skew_ps
quit 0
.endc
.end
