* Noise currents into vtune from the pump, its bias and the loop filter
.param vdd=1.8
.param vtune=0.9
.param icp=0

* supplies
vdd vdd 0 {vdd}

* codes, static, with both pump sources steered to vtune as they are during the reset pulse
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vpreset preset 0 0
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* pump output and filter each held at the lock voltage, their currents read through hpump and hfilter
vholdp holdp 0 {vtune}
vsensep holdp vtune 0
hpump pump_sense 0 vsensep 1
vholdf holdf 0 {vtune}
vsensef holdf vfilter 0
hfilter filter_sense 0 vsensef 1

* bias generator, pump and filter
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vfilter vdd 0 loop_filter

* loads of the absent blocks on the bias lines and the window flags
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k
cvt_low vt_low 0 5f
cvt_high vt_high 0 5f

* estimated wire loads, 100 um of bias line at 0.1 fF/um
cw_ibias_cp ibias_cp 0 10f

* noise input, apart from the circuit
vinput input 0 0 ac 1
rinput input 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pump with both sources on
noise v(pump_sense) vinput dec 5 1k 1g
setplot noise1
wrdata noise_pump.data onoise_spectrum
setplot const

* loop filter
noise v(filter_sense) vinput dec 5 1k 1g
setplot noise3
wrdata noise_filter.data onoise_spectrum
.endc
.end
