* Whole loop on transistors from a standby exit with the codes held
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param icp_default=0
.param icp_boost=1
.param boost_cycles=63
.param release=100n
.param logic_delay=0.2n
.param vco_on={release-100n+logic_delay}
.param vstart={vdd/2}
.param vtune_hold=1
.param ref_shift=0
.param edge=50p
.param tstop=300n
.param step=6p
.csparam tstop={tstop}
.csparam step={step}

* supplies, the reference driver on its own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* held codes, bias on from the start
ven_bias en_bias 0 {vdd}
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

* oscillator enable at vco_on, then the standby exit on the rising reference edge at release
* The logic's vco_en leads the release by its wake, and the bench gives vco_on with the logic's
* delay included. At release the divider starts and the PFD and pump are enabled at the boost
* code, which drops to the default code boost_cycles reference cycles later. div_rstb comes a
* cycle early, and the divider's retiming flop passes it on the edge at release. The PFD wakes
* after that edge, so the first reference edge it compares is the next one. vtune_hold=1
* leaves the preset open through standby, so vtune and C1 start at vstart; vtune_hold=0 presets
* vtune to vmid until the release. Each enable reaches its pin through a driver of kit devices,
* as the logic's outputs will.
.include $ROOT/benches/clock_driver.spice
.param on={release+logic_delay}
.param rstb_on={release-10n+logic_delay}
.param off={release+logic_delay+boost_cycles*10n}
ven_vco_src en_vco_src 0 pwl(0 0 {vco_on} 0 {vco_on+edge} {vdd})
vrstb_src rstb_src 0 pwl(0 0 {rstb_on} 0 {rstb_on+edge} {vdd})
ven_cp_src en_cp_src 0 pwl(0 0 {on} 0 {on+edge} {vdd})
vpreset_src preset_src 0 pwl(0 {vdd*(1-vtune_hold)} {on} {vdd*(1-vtune_hold)} {on+edge} 0)
vicp1_src icp1_src 0 pwl(0 {vdd*floor(icp_boost/2)} {off} {vdd*floor(icp_boost/2)} {off+edge} {vdd*floor(icp_default/2)})
vicp0_src icp0_src 0 pwl(0 {vdd*(icp_boost-2*floor(icp_boost/2))} {off} {vdd*(icp_boost-2*floor(icp_boost/2))}
+ {off+edge} {vdd*(icp_default-2*floor(icp_default/2))})
xen_vco_drive en_vco_src en_vco vdd_drive 0 clock_driver
xrstb_drive rstb_src rstb vdd_drive 0 clock_driver
xen_cp_drive en_cp_src en_cp vdd_drive 0 clock_driver
xpreset_drive preset_src preset vdd_drive 0 clock_driver
xicp1_drive icp1_src icp1 vdd_drive 0 clock_driver
xicp0_drive icp0_src icp0 vdd_drive 0 clock_driver

* reference, 100 MHz with a rising edge at release, through the reference driver
* Every rising edge after the one at release comes ref_shift later, which sets the first phase
* error that the PFD compares. The switch falls 7.5 ns after release, while both sources are
* low for any shift within 2.5 ns.
vrefsrc0 refsrc0 0 pulse(0 {vdd} {release-edge/2-10n} {edge} {edge} {5n-edge} 10n)
vrefsrc1 refsrc1 0 pulse(0 {vdd} {release-edge/2-10n+ref_shift} {edge} {edge} {5n-edge} 10n)
brefsrc refsrc 0 v = (time < release + 7.5e-9) ? v(refsrc0) : v(refsrc1)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver

* the whole loop, with its PHY load
.include $ROOT/spice/dratank.spice
xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd 0 dratank
cphy clk_out 0 100f

* start-up kick at the enable, about the settled tank charge, 0.9 pC in 35 ps
* The kick starts the tank at the same phase of vco_on in every run, so a later vco_on moves
* every oscillator edge by the same time. An initial condition of 0.3 V on each tank node in its
* place sent a varactor's charge out of the range of cosh in the first steps at ss with band 6
* and tail code 28.
ikick outn outp pulse(0 25m {vco_on} 5p 5p 30p 1)

* vtune and C1 as standby leaves them
.ic v(vtune)={vstart} v(xdut.xlf.zero)={vstart}
* A tighter truncation-error control, because with the default the step collapsed at the first
* reference edge after the pump's code change.
.options method=trap trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb vtune xdut.divclk xdut.rstb_ref vdd#branch xdut.xlf.zero outp outn near
tran $&step $&tstop 0 $&step
wrdata loop.data v(ref) v(fb) v(vtune) v(xdut.divclk) v(xdut.rstb_ref) i(vdd) v(xdut.xlf.zero) v(outp)-v(outn) v(near)
* read the last point, since a measure at tstop can fall past the run's end by rounding
let vtune_end_v = v(vtune)[length(v(vtune)) - 1]
echo vtune_end_v = $&vtune_end_v
.endc
.end
