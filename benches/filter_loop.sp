* Impedance on vtune with the whole loop attached
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param icp=0

* supply and codes, pump disabled
* With its inputs at rest the PFD's DC state can leave both pump sources on, so the pump is off.
vdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
ven_cp en_cp 0 0
vrstb rstb 0 0
vpreset preset 0 0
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
vref ref 0 0

* the whole loop, with its PHY load
.include $ROOT/spice/dratank.spice
xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd 0 dratank
cphy clk_out 0 100f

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
