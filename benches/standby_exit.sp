* Standby exit of the whole loop on transistors
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param icp=3
.param vco_on=0.5n
.param release=145n
.param logic_delay=0.2n
.param skew=1n
.param noise=0.64u
.param hold=50p
.param edge=50p
.param step=10p
.param tstop={release+12.5n}
.param ref_first={release-10n*floor(release/10n)}
.csparam tstop={tstop}
.csparam step={step}
.csparam half={vdd/2}

* supplies, the drivers on their own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* codes held through standby, slow references biased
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
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}

* oscillator enable, then the release on the rising reference edge at release
* div_rstb comes a cycle early, and the retiming flop passes it on that edge.
.include $ROOT/benches/clock_driver.spice
.param on={release+logic_delay}
.param rstb_on={release-10n+logic_delay}
ven_vco_src en_vco_src 0 pwl(0 0 {vco_on} 0 {vco_on+edge} {vdd})
vrstb_src rstb_src 0 pwl(0 0 {rstb_on} 0 {rstb_on+edge} {vdd})
ven_cp_src en_cp_src 0 pwl(0 0 {on} 0 {on+edge} {vdd})
vpreset_src preset_src 0 pwl(0 {vdd} {on} {vdd} {on+edge} 0)
xen_vco_drive en_vco_src en_vco vdd_drive 0 clock_driver
xrstb_drive rstb_src rstb vdd_drive 0 clock_driver
xen_cp_drive en_cp_src en_cp vdd_drive 0 clock_driver
xpreset_drive preset_src preset vdd_drive 0 clock_driver

* reference, 100 MHz with its rising edges on release, through the reference driver
vrefsrc refsrc 0 pulse(0 {vdd} {ref_first-edge/2} {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver

* the whole loop, with its PHY load
.include $ROOT/spice/dratank.spice
xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd 0 dratank
cphy clk_out 0 100f

* tank noise, the start of the oscillator
* ngspice has no noise in a transient. This white current stands for the tank's thermal noise,
* 4kT/Rp with Rp about 410 Ohm of coil loss (2 nH at Q 10), a value held 50 ps, which leaves
* the tank its kT/C of about 60 uV rms. A kick at the enable dies out long before the tail
* mirror has charged and the pair has gain, so the noise runs all the time.
itank_noise outn outp dc 0 trrandom(2 {hold} 0 {noise} 0)

* pump wake on a copy of the PFD and pump, enabled on the first rising reference edge
* As in the loop, the PFD wakes just after a reference edge, and its feedback input first rises a
* period later, so the first pair that it compares is the next reference edge and that one.
* The loop's own pump sees one reference edge before the run ends, so the copy, with its own
* bias generator, a fixed skew and its output held at vdd/2, gives the charge of each cycle.
.param pump_on={ref_first+logic_delay}
ven_pump_src en_pump_src 0 pwl(0 0 {pump_on} 0 {pump_on+edge} {vdd})
vpreset_pump_src preset_pump_src 0 pwl(0 {vdd} {pump_on} {vdd} {pump_on+edge} 0)
xen_pump_drive en_pump_src en_pump vdd_drive 0 clock_driver
xpreset_pump_drive preset_pump_src preset_pump vdd_drive 0 clock_driver
xref_pump_drive refin ref_pump vdd_drive 0 clock_driver
vfbsrc fbsrc 0 pulse(0 {vdd} {ref_first+10n-edge/2+skew} {edge} {edge} {5n-edge} 10n)
rfbsrc fbsrc fbin 50
xfb_pump_drive fbin fb_pump vdd_drive 0 clock_driver
xbias_pump en_bias ibias_vco_pump ibias_cp_pump ibias_cml_pump ibias_pd_pump vmid_pump vdd 0 bias_gen
xpfd_pump ref_pump fb_pump en_pump up upb dn dnb vdd 0 pfd
xcp_pump up upb dn dnb en_pump preset_pump icp1 icp0 vmid_pump ibias_cp_pump vout_pump vt_low_pump vt_high_pump vdd 0 charge_pump
xlock_pump ref_pump up dn en_pump near_pump vdd 0 lock_detect
vhold_pump vout_pump 0 {vdd/2}

* loads of the copy's absent blocks, about their diode voltages, and its wire loads as in dratank
rvco_pump ibias_vco_pump 0 17k
rcml_pump ibias_cml_pump 0 22k
rpd_pump ibias_pd_pump 0 20k
cw_ref_pump ref_pump 0 15f
cw_fb_pump fb_pump 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_ibias_pump ibias_cp_pump 0 20f
cw_vmid_pump vmid_pump 0 20f
cw_vt_low_pump vt_low_pump 0 10f
cw_vt_high_pump vt_high_pump 0 10f
cw_en_pump en_pump 0 10f
cw_preset_pump preset_pump 0 10f

* vtune at the preset
.ic v(vtune)={vdd/2} v(xdut.xlf.zero)={vdd/2}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn en_vco clk_out xdut.divclk xdut.rstb_ref xdut.xdiv16.sync fb ref_pump en_pump vhold_pump#branch
tran $&step $&tstop 0 $&step

* waveforms for the Python measures, at the simulator's own time points: the frequency measure
* corrects each window for the trapezoidal rule's lag from those steps, so never linearize them
let diff = v(outp) - v(outn)
let divclk = v(xdut.divclk)
let i_pump = i(vhold_pump)
let rstb = v(xdut.rstb_ref)
wrdata standby_exit.data diff en_vco clk_out divclk rstb ref_pump en_pump i_pump

* release, sampling edge of the synchroniser and first divider edge
let rstb_t = -1
let sync_t = -1
let ck0_t = -1
let ck14_t = -1
let fb1_t = -1
meas tran rstb_t when v(xdut.rstb_ref)=$&half rise=last
meas tran sync_t when v(xdut.xdiv16.sync)=$&half rise=1 from=$&rstb_t
let from = sync_t - 1.5e-9
meas tran ck0_t when v(xdut.divclk)=$&half rise=last from=$&from to=$&sync_t
let from = ck0_t - 10e-12
meas tran ck14_t when v(xdut.divclk)=$&half rise=15 from=$&from
* The retiming flop has no reset, so before the first rising reference edge it can let the
* divider run a few cycles. The release is therefore its last rising edge, and the first edge
* is looked for after the sampling edge.
meas tran fb1_t when v(fb)=$&half rise=1 from=$&ck0_t
if rstb_t < 0 or sync_t < rstb_t or ck0_t < rstb_t or ck14_t < ck0_t or fb1_t < ck14_t
  echo error: the release, the synchroniser or the first divider edge is missing
  quit 1
end
let sync_wait_ns = (ck0_t - rstb_t) * 1e9
let divider_first_edge_ns = (fb1_t - ck14_t) * 1e9
echo sync_wait_ns = $&sync_wait_ns
echo divider_first_edge_ns = $&divider_first_edge_ns
quit 0
.endc
.end
