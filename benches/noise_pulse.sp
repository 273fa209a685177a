* Pump on-time in lock, PFD and pump with aligned reference and feedback edges
.param vdd=1.8
.param vtune=0.9
.param icp=0

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* codes, static, the PFD and pump enabled after the first nanosecond
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 pwl(0 0 1n 0 1.05n {vdd})
vpreset preset 0 0
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}

* reference and feedback from one 100 MHz source, each through a driver of its own
vclock clock 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref clock refin 50
xrefdrive refin ref vdd_drive 0 clock_driver
rfb clock fbin 50
xfbdrive fbin fb vdd_drive 0 clock_driver

* pump output held at the lock voltage
vhold vtune 0 {vtune}

* bias generator, PFD and pump
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xpfd ref fb en_cp up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump

* loads of the absent blocks on the bias lines and the window flags
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k
cvt_low vt_low 0 5f
cvt_high vt_high 0 5f

* estimated wire loads at 0.1 fF/um, 50 um of clock line, 100 um of bias line and 20 um from PFD to pump
cw_ref ref 0 5f
cw_fb fb 0 5f
cw_ibias_cp ibias_cp 0 10f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f

.include $ROOT/benches/clock_driver.spice
.options method=trap

* second pair of edges, the first one after the enable may differ
.meas tran up_on trig v(upb) val={vdd/2} fall=2 targ v(upb) val={vdd/2} rise=2
.meas tran down_on trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2

.control
set num_threads=1
tran 5p 14n 0 5p
.endc
.end
