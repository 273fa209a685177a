* Peak detector testbench
.param vdd=1.8

* logic driver, 50 ps source edges through two inverters
.subckt logicdrv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends logicdrv

* supplies, the detector on its own so that its power can be read
vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}

* bias generator with the other blocks' input diodes
xbias vdd ibvco ibcp ibcml ibpd vmid vdd 0 bias_gen
xdvco ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
xdcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcml ibcml ibcml 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2

* tank, 3.2 GHz around vdd through 150 Ohm a side, amplitude in volts peak differential
* Sweep each code from at most 0.65 to at least 1.3 times its typical threshold at 1.25 mV/ns, and
* code 8 also at 2.5 mV/ns, so that the thresholds of every corner crossing fall inside the sweeps.
* Then step 0.36 V either side of the code 8 threshold and finally disable the detector at a
* large amplitude.
vamp amp 0 pwl(0 0.20 30n 0.20 350n 0.60 670n 0.20
+ 672n 0.46 700n 0.46 1084n 0.94 1468n 0.46
+ 1470n 0.66 1498n 0.66 2058n 1.36 2618n 0.66
+ 2638n 0.66 2918n 1.36 3198n 0.66
+ 3200n 0.68 3258n 0.68 3258.05n 1.40 3338n 1.40 3338.05n 0.68 3418n 0.68
+ 3420n 0.88 3448n 0.88 4168n 1.78 4888n 0.88
+ 4890n 1.04 4918n 1.04 5750n 2.08 6582n 1.04
+ 6584n 1.60 6632n 1.60)
btankp tankp 0 v = v(vddpd) + 0.5*v(amp)*sin(2*pi*3.2e9*time)
btankn tankn 0 v = v(vddpd) - 0.5*v(amp)*sin(2*pi*3.2e9*time)
rtankp tankp outp 150
rtankn tankn outn 150

* set-point code 0, 4, 8, 12, 15 and enable
vcode3 code3 0 pwl(0 0 1468n 0 1468.05n {vdd})
vcode2 code2 0 pwl(0 0 670n 0 670.05n {vdd} 1468n {vdd} 1468.05n 0 3418n 0 3418.05n {vdd})
vcode1 code1 0 pwl(0 0 4888n 0 4888.05n {vdd})
vcode0 code0 0 pwl(0 0 4888n 0 4888.05n {vdd})
ven enable 0 pwl(0 {vdd} 6592n {vdd} 6592.05n 0)
xd3 code3 setpoint3 vddpd 0 logicdrv
xd2 code2 setpoint2 vddpd 0 logicdrv
xd1 code1 setpoint1 vddpd 0 logicdrv
xd0 code0 setpoint0 vddpd 0 logicdrv
xden enable en vddpd 0 logicdrv

* detector
xpd outp outn setpoint3 setpoint2 setpoint1 setpoint0 en ibpd amp_high vddpd 0 peak_detector

* synchroniser input, estimated as one inverter
xsp sync amp_high vddpd vddpd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn sync amp_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.options method=trap
.control
set num_threads=1
tran 31.25p 6632n

let vhalf = v(vddpd)[0]/2
set vhalf = "$&vhalf"
let failed = 0

* find where amp_high switches during each sweep, a missing edge stays at -1
foreach name t0r t0f t4r t4f t8r t8f t8rr t8ff tup tdown t12r t12f t15r t15f
  let $name = -1
end
let edge = vector(14)
meas tran t0r when v(amp_high)=$vhalf rise=1 td=30n
meas tran t0f when v(amp_high)=$vhalf fall=1 td=350n
meas tran t4r when v(amp_high)=$vhalf rise=1 td=700n
meas tran t4f when v(amp_high)=$vhalf fall=1 td=1084n
meas tran t8r when v(amp_high)=$vhalf rise=1 td=1498n
meas tran t8f when v(amp_high)=$vhalf fall=1 td=2058n
meas tran t8rr when v(amp_high)=$vhalf rise=1 td=2638n
meas tran t8ff when v(amp_high)=$vhalf fall=1 td=2918n
meas tran tup when v(amp_high)=$vhalf rise=1 td=3258n
meas tran tdown when v(amp_high)=$vhalf fall=1 td=3338n
meas tran t12r when v(amp_high)=$vhalf rise=1 td=3448n
meas tran t12f when v(amp_high)=$vhalf fall=1 td=4168n
meas tran t15r when v(amp_high)=$vhalf rise=1 td=4918n
meas tran t15f when v(amp_high)=$vhalf fall=1 td=5750n

* check that each edge lies inside its own sweep
let edge[0] = t0r
let edge[1] = t0f
let edge[2] = t4r
let edge[3] = t4f
let edge[4] = t8r
let edge[5] = t8f
let edge[6] = t8rr
let edge[7] = t8ff
let edge[8] = tup
let edge[9] = tdown
let edge[10] = t12r
let edge[11] = t12f
let edge[12] = t15r
let edge[13] = t15f
let lower = vector(14)
let upper = vector(14)
compose lower values 30n 350n 700n 1084n 1498n 2058n 2638n 2918n 3258n 3338n 3448n 4168n 4918n 5750n
compose upper values 350n 670n 1084n 1468n 2058n 2618n 2918n 3198n 3338n 3418n 4168n 4888n 5750n 6582n
let outside = (edge lt lower) | (edge gt upper)
if vecmax(outside) > 0
  let failed = 1
  echo "error: amp_high did not switch inside every sweep"
  print edge
end

if failed < 1

  * read the amplitude at each edge
  meas tran a0r find v(amp) at=t0r
  meas tran a0f find v(amp) at=t0f
  meas tran a4r find v(amp) at=t4r
  meas tran a4f find v(amp) at=t4f
  meas tran a8r find v(amp) at=t8r
  meas tran a8f find v(amp) at=t8f
  meas tran a8rr find v(amp) at=t8rr
  meas tran a8ff find v(amp) at=t8ff
  meas tran a12r find v(amp) at=t12r
  meas tran a12f find v(amp) at=t12f
  meas tran a15r find v(amp) at=t15r
  meas tran a15f find v(amp) at=t15f

  * remove the sweep lag, found from the two code 8 rates
  * Delay in the average and the comparator shifts each edge by rate times delay, so two rates give it.
  let lagr = a8rr - a8r
  let lagf = a8f - a8ff
  let r0 = a0r - lagr
  let f0 = a0f + lagf
  let r4 = a4r - lagr
  let f4 = a4f + lagf
  let r8 = a8r - lagr
  let f8 = a8f + lagf
  let r12 = a12r - lagr
  let f12 = a12f + lagf
  let r15 = a15r - lagr
  let f15 = a15f + lagf
  let lagns = 0.5*(lagr + lagf)/1.25e-3
  let hyst = (r8 - f8)*1e3
  * response to a step of 0.36 V either side of the code 8 threshold
  let respup = (tup - 3258.05n)*1e9
  let respdown = (tdown - 3338.05n)*1e9
  let resp = respup
  if respdown > respup
    let resp = respdown
  end

  * read power over the code 8 sweep and the state while disabled
  let ppd = -v(vddpd)*i(vddpd)
  meas tran pavg avg ppd from=1498n to=2618n
  meas tran offmax max v(amp_high) from=6612n to=6632n
  meas tran poff avg ppd from=6612n to=6632n
  let pmw = pavg*1e3
  let poffuw = poff*1e6

  echo "threshold_code0_v = $&r0"
  echo "threshold_code4_v = $&r4"
  echo "threshold_code8_v = $&r8"
  echo "threshold_code12_v = $&r12"
  echo "threshold_code15_v = $&r15"
  echo "hysteresis_mv = $&hyst"
  echo "pd_response_ns = $&resp"
  echo "pd_power_mw = $&pmw"
  echo "pd_lag_ns = $&lagns"
  echo "pd_disabled_high_v = $&offmax"
  echo "pd_disabled_power_uw = $&poffuw"
  echo "# code rising_v falling_v" > pd_thresholds.data
  echo "0 $&r0 $&f0" >> pd_thresholds.data
  echo "4 $&r4 $&f4" >> pd_thresholds.data
  echo "8 $&r8 $&f8" >> pd_thresholds.data
  echo "12 $&r12 $&f12" >> pd_thresholds.data
  echo "15 $&r15 $&f15" >> pd_thresholds.data
end

* read the share of the cycle that one follower conducts, at 0.80 V and 1.20 V
* Short runs at a fine step, because the main run has ten points a cycle. The share is taken
* from crossings of 5 % of the peak current over four cycles once the source has settled.
if failed < 1
  save all @m.xpd.xfolp.msky130_fd_pr__nfet_01v8_lvt[id]
  foreach level 080 120
    let amp_now = $level/100
    alter @vamp[pwl] = [ 0 $&amp_now 1 $&amp_now ]
    tran 2p 8n
    let ifol = @m.xpd.xfolp.msky130_fd_pr__nfet_01v8_lvt[id]
    meas tran ipeak max ifol from=4n to=8n
    let ion = 0.05*ipeak
    let tr1 = -1
    let tr5 = -1
    meas tran tr1 when ifol=$&ion rise=1 td=4n
    meas tran tr5 when ifol=$&ion rise=5 td=4n
    let ontime = 0
    let missing = (tr1 lt 0) | (tr5 lt tr1)
    foreach cycle 1 2 3 4
      let trk = -1
      let tfk = -1
      meas tran trk when ifol=$&ion rise=$cycle td=4n
      meas tran tfk when ifol=$&ion fall=1 td=$&trk
      let missing = missing | (trk lt 0) | (tfk lt trk)
      let ontime = ontime + tfk - trk
    end
    if missing > 0
      echo "error: a follower current crossing is missing at $level"
    else
      let duty = 100*ontime/(tr5 - tr1)
      echo "pd_follower_duty_{$level}_pct = $&duty"
    end
  end
end
.endc
.end
