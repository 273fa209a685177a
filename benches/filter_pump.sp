* Impedance on vtune of the pump and filter alone
.param vdd=1.8
.param icp=0

* supply and codes, pump disabled
vdd vdd 0 {vdd}
ven_cp en_cp 0 0
vpreset preset 0 0
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}

* bias, pump and filter, with the absent blocks' bias loads
xbias vdd ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xcp 0 vdd 0 vdd en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
xlf vtune vdd 0 loop_filter
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k

* estimated wire loads, as in the top level
cw_vtune vtune 0 15f
cw_ibias_cp ibias_cp 0 20f
cw_vmid vmid 0 20f
cw_vt_low vt_low 0 10f
cw_vt_high vt_high 0 10f

* probe, a unit current into vtune
* A large inductor holds vtune at vmid for the operating point, where a floating vtune sends the
* varactor model out of range, and is open at every probe frequency (6 GOhm at 10 kHz).
iprobe 0 vtune dc 0 ac 1
vbias vtunedc 0 {vdd/2}
lbias vtunedc vtune 1e5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 10g
wrdata filter.data vr(vtune) vi(vtune)
meas ac z_1mhz find vm(vtune) at=1e6
let z_1mhz_kohm = z_1mhz / 1e3
echo z_1mhz_kohm = $&z_1mhz_kohm
.endc
.end
