* Pump up and down currents against the output voltage
.param vdd=1.8
.param icp=0
.csparam vstart=0.1
.csparam vstop={vdd-0.1}
.csparam vhigh={vdd}

* supply, bias generator with the other blocks' bias loads
vdd vdd 0 {vdd}
xbias vdd ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
rload_vco ibias_vco 0 10k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 10k

* estimated wire loads, 200 um of bias line at 0.1 fF/um
cw_ibias_cp ibias_cp 0 20f
cw_vmid vmid 0 20f

* steering held up, then down
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}
vout vout 0 0
xcp up upb dn dnb en preset icp1 icp0 vmid ibias_cp vout vt_low vt_high vdd 0 charge_pump
cw_vt_low vt_low 0 10f
cw_vt_high vt_high 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout $&vstart $&vstop 0.025
wrdata pump_up.data i(vout)
alter vup dc=0
alter vupb dc=$&vhigh
alter vdn dc=$&vhigh
alter vdnb dc=0
dc vout $&vstart $&vstop 0.025
wrdata pump_dn.data i(vout)

* print the currents at vmid for a run by hand
let down_ua = -i(vout)[length(i(vout))/2] * 1e6
let up_ua = dc1.i(vout)[length(i(vout))/2] * 1e6
echo up_ua = $&up_ua
echo down_ua = $&down_ua
.endc
.end
