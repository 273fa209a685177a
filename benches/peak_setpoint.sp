* Peak detector thresholds at the set point and one code above
.param vdd=1.8
.param setpoint=5
.include $ROOT/benches/clock_driver.spice

* code bits of the set point and of the code above
.param code_up={setpoint + 1}
.param bit3={floor(setpoint/8) - 2*floor(setpoint/16)}
.param bit2={floor(setpoint/4) - 2*floor(setpoint/8)}
.param bit1={floor(setpoint/2) - 2*floor(setpoint/4)}
.param bit0={setpoint - 2*floor(setpoint/2)}
.param bit3_up={floor(code_up/8) - 2*floor(code_up/16)}
.param bit2_up={floor(code_up/4) - 2*floor(code_up/8)}
.param bit1_up={floor(code_up/2) - 2*floor(code_up/4)}
.param bit0_up={code_up - 2*floor(code_up/2)}

* typical-corner threshold line, 0.401 V at code 0 and 80 mV a code
* over is the first run's level above the line, which a run far from the calibration
* temperature raises because the threshold moves with it.
.param line_v={0.401 + 0.080*setpoint}
.param over=0.110

* supplies
vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}

* bias generator with the other blocks' input diodes
xbias vdd ibvco ibcp ibcml ibpd vmid vdd 0 bias_gen
xdvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xdcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* tank, 3.2 GHz around vdd through 150 Ohm a side, amplitude in volts peak differential
* The levels below serve the first run, which reads the detector output 10 mV under the line and
* over it. The control section replaces them with the slow ramps of the second run.
vamp amp 0 pwl(0 {line_v - 0.010} 95n {line_v - 0.010} 95.05n {line_v + over} 165n {line_v + over})
btankp tankp 0 v = v(vddpd) + 0.5*v(amp)*sin(2*pi*3.2e9*time)
btankn tankn 0 v = v(vddpd) - 0.5*v(amp)*sin(2*pi*3.2e9*time)
rtankp tankp outp 150
rtankn tankn outn 150

* set point and enable
* The dc values give the code above to the operating point alone, so that its reference can be read
* before any transient.
vcode3 code3 0 dc {vdd*bit3_up} pwl(0 {vdd*bit3} 1 {vdd*bit3})
vcode2 code2 0 dc {vdd*bit2_up} pwl(0 {vdd*bit2} 1 {vdd*bit2})
vcode1 code1 0 dc {vdd*bit1_up} pwl(0 {vdd*bit1} 1 {vdd*bit1})
vcode0 code0 0 dc {vdd*bit0_up} pwl(0 {vdd*bit0} 1 {vdd*bit0})
ven enable 0 {vdd}
xd3 code3 setpoint3 vdd 0 clock_driver
xd2 code2 setpoint2 vdd 0 clock_driver
xd1 code1 setpoint1 vdd 0 clock_driver
xd0 code0 setpoint0 vdd 0 clock_driver
xden enable en vdd 0 clock_driver

* detector
xpd outp outn setpoint3 setpoint2 setpoint1 setpoint0 en ibpd amp_high vddpd 0 peak_detector

* synchroniser input, estimated as one inverter
xsp sync amp_high vddpd vddpd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn sync amp_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.options method=trap
.control
set num_threads=1
let failed = 0

* read the code above and its reference at the operating point
op
let code = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(vdd)
let ref = v(xpd.ref)
set code_up = "$&code"
set ref_up = "$&ref"
foreach bit 3 2 1 0
  let level = v(code$bit)
  set code{$bit}_up = "$&level"
end

* hold two amplitudes at the set point and read the detector output and both references
* The second level sets amp_high, so the reference there is the falling one. Every run steps at
* 30 ps, because a step of exactly a tenth of the cycle locks the time points to the sine. The
* detector output then moves by up to 1.5 mV (5 mV of amplitude) with the phase that the last
* breakpoint left.
tran 30p 165n
let code = (8*v(code3)[0] + 4*v(code2)[0] + 2*v(code1)[0] + v(code0)[0])/v(vdd)[0]
let ref_rise = v(xpd.ref)[0]
let level_low = v(amp)[0]
let amp_hold = level_low - 0.030
set amp_hold = "$&amp_hold"
foreach bit 3 2 1 0
  let level = v(code$bit)[0]
  set code{$bit}_set = "$&level"
end
let vhalf = v(vddpd)[0]/2
set vhalf = "$&vhalf"
let vdd_level = v(vdd)[0]
set vdd_level = "$&vdd_level"
foreach name level_high avg_low avg_high ref_fall state
  let $name = -1
end
meas tran level_high find v(amp) at=165n
meas tran avg_low avg v(xpd.average) from=91.875n to=95n
meas tran avg_high avg v(xpd.average) from=161.875n to=165n
meas tran ref_fall avg v(xpd.ref) from=161.875n to=165n
meas tran state min v(amp_high) from=161.875n to=165n
if abs($code_up - code - 1) > 0.1
  let failed = 1
  echo "error: the set point must be a code from 0 to 14"
end
if state < $vhalf
  let failed = 1
  echo "error: amp_high was not set at the first run's upper level above the typical threshold"
end
let gain = (avg_high - avg_low)/(level_high - level_low)
if gain < 0.05
  let failed = 1
  echo "error: the detector output did not follow the amplitude"
end

if failed < 1

  * estimate each threshold on the line through the two readings
  * Each ramp runs at 0.1 mV/ns from 9 mV ahead of its estimate to 9 mV past it. The first 4 mV let
  * the output settle after the step, so an edge there voids the run. At this rate the lag moves a
  * rising edge by about 2 mV and a falling one by about 3 mV at tt.
  let rise = level_low + (ref_rise - avg_low)/gain
  let fall = level_low + (ref_fall - avg_low)/gain
  let rise_up = level_low + ($ref_up - avg_low)/gain
  let fall_up = level_low + ($ref_up - ref_rise + ref_fall - avg_low)/gain
  echo "estimates $&rise, $&fall, $&rise_up and $&fall_up V"
  foreach name rise rise_up
    let start = {$name} - 9e-3
    let stop = {$name} + 9e-3
    set {$name}_start = "$&start"
    set {$name}_stop = "$&stop"
  end
  foreach name fall fall_up
    let start = {$name} + 9e-3
    let stop = {$name} - 9e-3
    set {$name}_start = "$&start"
    set {$name}_stop = "$&stop"
  end
end

* ramp up and down across the set point's thresholds
* Each code starts from its own operating point, because a code step within the run upsets the
* ladder. From 7 to 8 the switch gates kick the reference by 0.47 V for under a nanosecond, and it
* is back within 1 mV 17 ns later and within 0.1 mV 24 ns later at tt.
if failed < 1
  alter @vamp[pwl] = [ 0 $rise_start 40e-9 $rise_start 220e-9 $rise_stop 220.05e-9 $fall_start 400e-9 $fall_stop ]
  tran 30p 400n
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(amp_high)=$vhalf rise=1 td=40n
  meas tran t_fall when v(amp_high)=$vhalf fall=1 td=220n
  if (t_rise < 80e-9) | (t_rise > 220e-9) | (t_fall < 260e-9) | (t_fall > 400e-9)
    let failed = 1
    echo "error: amp_high did not switch inside the ramps of the set point"
    print t_rise t_fall
  else
    meas tran amp_rise find v(amp) at=t_rise
    meas tran amp_fall find v(amp) at=t_fall
    set threshold_rise = "$&amp_rise"
    set threshold_fall = "$&amp_fall"
  end
end

* switch to the code above and repeat
if failed < 1
  alter @vcode3[pwl] = [ 0 $code3_up 1 $code3_up ]
  alter @vcode2[pwl] = [ 0 $code2_up 1 $code2_up ]
  alter @vcode1[pwl] = [ 0 $code1_up 1 $code1_up ]
  alter @vcode0[pwl] = [ 0 $code0_up 1 $code0_up ]
  alter @vamp[pwl] = [ 0 $rise_up_start 40e-9 $rise_up_start 220e-9 $rise_up_stop 220.05e-9 $fall_up_start 400e-9 $fall_up_stop ]
  tran 30p 400n
  let t_rise_up = -1
  let t_fall_up = -1
  meas tran t_rise_up when v(amp_high)=$vhalf rise=1 td=40n
  meas tran t_fall_up when v(amp_high)=$vhalf fall=1 td=220n
  if (t_rise_up < 80e-9) | (t_rise_up > 220e-9) | (t_fall_up < 260e-9) | (t_fall_up > 400e-9)
    let failed = 1
    echo "error: amp_high did not switch inside the ramps of the code above"
    print t_rise_up t_fall_up
  else
    meas tran amp_up_rise find v(amp) at=t_rise_up
    meas tran amp_up_fall find v(amp) at=t_fall_up
    echo "threshold_rise_v = $threshold_rise"
    echo "threshold_fall_v = $threshold_fall"
    echo "threshold_up_rise_v = $&amp_up_rise"
    echo "threshold_up_fall_v = $&amp_up_fall"
  end
end

* step the set point to the code above and back, then from 7 to 8 and back
* The amplitude is held half a code under the set point's line, so amp_high is low at both codes
* once the reference has settled and the hysteresis switch stays open.
alter @vamp[pwl] = [ 0 $amp_hold 1 $amp_hold ]
alter @vcode3[pwl] = [ 0 $code3_set 100e-9 $code3_set 100.05e-9 $code3_up 300e-9 $code3_up 300.05e-9 $code3_set 500e-9 $code3_set 500.05e-9 0 700e-9 0 700.05e-9 $vdd_level 900e-9 $vdd_level 900.05e-9 0 ]
alter @vcode2[pwl] = [ 0 $code2_set 100e-9 $code2_set 100.05e-9 $code2_up 300e-9 $code2_up 300.05e-9 $code2_set 500e-9 $code2_set 500.05e-9 $vdd_level 700e-9 $vdd_level 700.05e-9 0 900e-9 0 900.05e-9 $vdd_level ]
alter @vcode1[pwl] = [ 0 $code1_set 100e-9 $code1_set 100.05e-9 $code1_up 300e-9 $code1_up 300.05e-9 $code1_set 500e-9 $code1_set 500.05e-9 $vdd_level 700e-9 $vdd_level 700.05e-9 0 900e-9 0 900.05e-9 $vdd_level ]
alter @vcode0[pwl] = [ 0 $code0_set 100e-9 $code0_set 100.05e-9 $code0_up 300e-9 $code0_up 300.05e-9 $code0_set 500e-9 $code0_set 500.05e-9 $vdd_level 700e-9 $vdd_level 700.05e-9 0 900e-9 0 900.05e-9 $vdd_level ]
tran 30p 1100n

* find the last time each step leaves 1 mV of the settled reference
* The settled value is the mean over the last 20 ns of each 200 ns hold.
let settle = 0
let kick = 0
foreach step 100 300 700 900
  let start = $step*1e-9
  let stop = start + 200e-9
  let tail = stop - 20e-9
  meas tran ref_settled_$step avg v(xpd.ref) from=$&tail to=$&stop
  let inside = (time gt start) & (time lt stop)
  let dev = abs(v(xpd.ref) - ref_settled_$step)*inside
  let late = vecmax(time*(dev gt 1e-3)) - start
  if late < 0
    let late = 0
  end
  let late_ns = late*1e9
  let dev_mv = vecmax(dev)*1e3
  echo "step at $step ns: $&dev_mv mV largest excursion, within 1 mV after $&late_ns ns"
  if late_ns > settle
    let settle = late_ns
  end
  if dev_mv > kick
    let kick = dev_mv
  end
end
echo "setpoint_settle_ns = $&settle"
echo "setpoint_kick_mv = $&kick"
.endc
.end
