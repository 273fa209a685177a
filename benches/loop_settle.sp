* Settling run of the loop: PFD, pump, filter, lock detector and bias on transistors, behavioural oscillator and dividers
* The whole transistor relock takes over 30 minutes a corner, so this run and the transistor
* run started in lock (loop.sp) serve in its place. The oscillator and dividers are fitted to
* their benches at the corner: the tuning curve of the lock band (v0..v6, f0..f6, oscillator
* runs), the varactor bias lag (share, tau, vtune_step.sp) and the tuning input's capacitance
* at the operating point (cport, the AC fits of filter_loop.sp less filter_pump.sp).
.param vdd=1.8
.param icp_default=0
.param icp_boost=1
.param boost_cycles=50
.param release=100n
.param logic_delay=0.2n
.param vstart={vdd/2}
.param start_error=0
.param cport=0.5p
.param share=0.2
.param tau=30n
.param v0=0.12
.param v1=0.45
.param v2=0.7
.param v3=0.9
.param v4=1.1
.param v5=1.35
.param v6=1.68
.param f0=3.00e9
.param f1=3.05e9
.param f2=3.10e9
.param f3=3.15e9
.param f4=3.20e9
.param f5=3.25e9
.param f6=3.30e9
.param edge=50p
.param tstop=300n
.param step=10p
.csparam tstop={tstop}
.csparam step={step}
.include $ROOT/benches/clock_driver.spice
.include $ROOT/benches/tspc_output.spice

* supplies, the reference driver on its own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* enables and pump codes as loop.sp replays the logic's exit: PFD and pump on the rising
* reference edge at release, at the boost code for boost_cycles, then the default code
.param on={release+logic_delay}
.param off={release+logic_delay+boost_cycles*10n}
ven_cp_src en_cp_src 0 pwl(0 0 {on} 0 {on+edge} {vdd})
vpreset_src preset_src 0 0
vicp1_src icp1_src 0 pwl(0 {vdd*floor(icp_boost/2)} {off} {vdd*floor(icp_boost/2)} {off+edge} {vdd*floor(icp_default/2)})
vicp0_src icp0_src 0 pwl(0 {vdd*(icp_boost-2*floor(icp_boost/2))} {off} {vdd*(icp_boost-2*floor(icp_boost/2))}
+ {off+edge} {vdd*(icp_default-2*floor(icp_default/2))})
xen_cp_drive en_cp_src en_cp vdd_drive 0 clock_driver
xpreset_drive preset_src preset vdd_drive 0 clock_driver
xicp1_drive icp1_src icp1 vdd_drive 0 clock_driver
xicp0_drive icp0_src icp0 vdd_drive 0 clock_driver

* reference, 100 MHz with a rising edge at release, through the reference driver
vrefsrc refsrc 0 pulse(0 {vdd} {release-edge/2-10n} {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver

* bias, PFD, pump, filter and lock detector as spice/dratank.spice connects them
xbias vdd ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
rload_vco ibias_vco 0 10k  $ the oscillator's and divider's bias inputs, absent here, as pump_curves.sp loads them
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 10k
xpfd ref fb en_cp up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vtune vdd 0 loop_filter
xlock ref up dn en_cp near vdd 0 lock_detect

* estimated wire loads of spice/dratank.spice on these nets
cw_fb fb 0 15f
cw_ref ref 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_vtune vtune 0 15f
cw_ibias_cp ibias_cp 0 20f
cw_vmid vmid 0 20f
cw_vt_low vt_low 0 10f
cw_vt_high vt_high 0 10f
cw_near near 0 10f
cw_en_cp en_cp 0 10f
cw_icp1 icp1 0 10f
cw_icp0 icp0 0 10f
cw_preset preset 0 10f

* Behavioural oscillator, a model and no part of the IP
* The varactors load vtune with their operating-point capacitance and see
* vtune_eff = (1 - share) vtune + share v_lag, where v_lag follows vtune through the bias
* network's first-order lag, as the model's Loop takes them.
cport vtune 0 {cport}
evtb vtb 0 vtune 0 1
rlag vtb vlag 1k
clag vlag 0 {tau/1k}
beff veff 0 v = (1 - share)*v(vtune) + share*v(vlag)
* The divided clock's lead on the reference, in ns: a current of f(vtune_eff)/(32 x 100 MHz) - 1
* into 1 nF, with f piecewise linear through the tuning curve and straight beyond its ends, as
* the model's frequency(). The lead stays near zero, where the solver resolves it to femtoseconds.
.param g0={f0/3.2e9-1}
.param g1={f1/3.2e9-1}
.param g2={f2/3.2e9-1}
.param g3={f3/3.2e9-1}
.param g4={f4/3.2e9-1}
.param g5={f5/3.2e9-1}
.param g6={f6/3.2e9-1}
.param k0={(g1-g0)/(v1-v0)}
.param k1={(g2-g1)/(v2-v1)}
.param k2={(g3-g2)/(v3-v2)}
.param k3={(g4-g3)/(v4-v3)}
.param k4={(g5-g4)/(v5-v4)}
.param k5={(g6-g5)/(v6-v5)}
* Parameters stand bare in the B expressions: a braced one is pasted without parentheses.
blead 0 lead i = (v(veff) < v1) ? (g0 + (v(veff) - v0)*k0) :
+ (v(veff) < v2) ? (g1 + (v(veff) - v1)*k1) :
+ (v(veff) < v3) ? (g2 + (v(veff) - v2)*k2) :
+ (v(veff) < v4) ? (g3 + (v(veff) - v3)*k3) :
+ (v(veff) < v5) ? (g4 + (v(veff) - v4)*k4) :
+ (g5 + (v(veff) - v5)*k5)
clead lead 0 1n
rlead lead 0 1e15  $ a DC path alone, 1e6 s with clead

* Behavioural dividers: from the release the feedback clock rises each time the divided phase
* passes a whole cycle, the first at the first compared reference edge plus start_error. Its
* edges take about 50 ps, 20 to 80 %, and reach the PFD through the divider's own last stage.
.param tfirst={release+10n+start_error}
bfbsrc fbsrc 0 v = (time < tfirst - 4e-9) ? 0 :
+ vdd/2*(1 + tanh(44*sin(6.283185307179586*((time - tfirst)*1e8 + v(lead)*0.1))))
rfbsrc fbsrc fbin 50
xfbstage fbin fb vdd 0 tspc_output

* vtune, C1 and the lag as a short standby leaves them, with the divided phase at its start
.ic v(vtune)={vstart} v(xlf.zero)={vstart} v(vlag)={vstart} v(lead)=0
.options method=trap trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb vtune xlf.zero near lead
tran $&step $&tstop 0 $&step
wrdata settle.data v(ref) v(fb) v(vtune) v(xlf.zero) v(near) v(lead)
let vtune_end_v = v(vtune)[length(v(vtune)) - 1]
echo vtune_end_v = $&vtune_end_v
.endc
.end
