* Tuning ripple of the pump and filter in lock
.param vdd=1.8
.param icp=0
.param vstart=0.9
.param ctune=280f
.param edge=50p

* supplies and codes, the pump enabled after the operating point
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vpreset preset 0 0
ven_cp en_cp 0 pwl(0 0 2n 0 {2n+edge} {vdd})
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}

* reference and feedback in phase, each through a clock driver
.include $ROOT/benches/clock_driver.spice
vrefsrc refsrc 0 pulse(0 {vdd} 5n {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver
rfbsrc refsrc fbin 50
xfbdrive fbin fb vdd_drive 0 clock_driver

* bias, PFD, pump and filter, with the absent blocks' bias loads
xbias vdd ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xpfd ref fb en_cp up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vtune vdd 0 loop_filter
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k

* oscillator tuning input, from the filter fits
ctune vtune 0 {ctune}

* estimated wire loads, as in the top level
cw_ref ref 0 15f
cw_fb fb 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vtune vtune 0 15f
cw_ibias_cp ibias_cp 0 20f
cw_vmid vmid 0 20f
cw_vt_low vt_low 0 10f
cw_vt_high vt_high 0 10f

.ic v(vtune)={vstart} v(xlf.zero)={vstart}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 65n 0 5p
wrdata ripple.data v(vtune)
meas tran vtune_end_v find v(vtune) at=65n
echo vtune_end_v = $&vtune_end_v
.endc
.end
