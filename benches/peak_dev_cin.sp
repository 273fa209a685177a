* Peak detector input capacitance and duty cycle
.param vdd=1.8

* supplies and a bench bias current
vdd vdd 0 {vdd}
ibias vdd ibias 20u

* tank at 1.2 V peak differential, small-signal probe on outp
vprobe tankp 0 dc {vdd} ac 1 sin({vdd} 0.6 3.2g)
vtankn tankn 0 sin({vdd} -0.6 3.2g)
vmeasp tankp outp 0
rtankn tankn outn 150

* code 8, enabled
xpd outp outn vdd 0 0 0 vdd ibias amp_high vdd 0 peak_detector

.options method=trap
.control
set num_threads=1

* input capacitance at the operating point with no swing
ac lin 1 3.2g 3.2g
let cin = imag(i(vmeasp))/(2*pi*3.2e9)
let cinff = abs(cin)*1e15
echo "pd_input_cap_ff = $&cinff"

* duty cycle of one follower and large-signal input capacitance at 1.2 V peak differential
save all @m.xpd.xfolp.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5p 6n
let ifol = @m.xpd.xfolp.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran imax max ifol from=3n to=6n
let on = ifol gt 0.05*imax
meas tran duty avg on from=3n to=6n
let dutypct = duty*100
echo "pd_follower_duty_pct = $&dutypct"
linearize i(vmeasp)
let icos = i(vmeasp)*cos(2*pi*3.2e9*time)
meas tran quad avg icos from=3.125n to=5.9375n
let cbig = abs(2*quad/(0.6*2*pi*3.2e9))*1e15
echo "pd_input_cap_swing_ff = $&cbig"
.endc
.end
