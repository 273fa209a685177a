* Charge per cycle of the pfd and charge pump against input skew
.param vdd=1.8
.param vhold=0
.param skew_start=-75p
.param skew_step=15p
.param ten=0.5n
.include spice/pfd.spice
.include spice/charge_pump.spice

* Tighten trtol and reltol in place of a small maximum step, which keeps the
* charge within 0.3 ps of skew of a 2 ps step run at a fifth of the cost.
.options method=trap trtol=1 reltol=1e-4

* supply and bias, the bias current and vmid divider stand in for bias_gen
vdd vdd 0 {vdd}
ibias vdd ibias 20u
rmidt vdd vmid 18k
rmidb vmid 0 18k

* reference clock, 100 MHz
vref refsrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)

* feedback clock, two cycles at the first skew, then one cycle a skew point
vfb fbsrc 0 pwl(0 0
+ {2n+skew_start+0*skew_step} 0 {2n+skew_start+0*skew_step+50p} {vdd} {2n+skew_start+0*skew_step+5n} {vdd} {2n+skew_start+0*skew_step+5.05n} 0
+ {12n+skew_start+0*skew_step} 0 {12n+skew_start+0*skew_step+50p} {vdd} {12n+skew_start+0*skew_step+5n} {vdd} {12n+skew_start+0*skew_step+5.05n} 0
+ {22n+skew_start+0*skew_step} 0 {22n+skew_start+0*skew_step+50p} {vdd} {22n+skew_start+0*skew_step+5n} {vdd} {22n+skew_start+0*skew_step+5.05n} 0
+ {32n+skew_start+1*skew_step} 0 {32n+skew_start+1*skew_step+50p} {vdd} {32n+skew_start+1*skew_step+5n} {vdd} {32n+skew_start+1*skew_step+5.05n} 0
+ {42n+skew_start+2*skew_step} 0 {42n+skew_start+2*skew_step+50p} {vdd} {42n+skew_start+2*skew_step+5n} {vdd} {42n+skew_start+2*skew_step+5.05n} 0
+ {52n+skew_start+3*skew_step} 0 {52n+skew_start+3*skew_step+50p} {vdd} {52n+skew_start+3*skew_step+5n} {vdd} {52n+skew_start+3*skew_step+5.05n} 0
+ {62n+skew_start+4*skew_step} 0 {62n+skew_start+4*skew_step+50p} {vdd} {62n+skew_start+4*skew_step+5n} {vdd} {62n+skew_start+4*skew_step+5.05n} 0
+ {72n+skew_start+5*skew_step} 0 {72n+skew_start+5*skew_step+50p} {vdd} {72n+skew_start+5*skew_step+5n} {vdd} {72n+skew_start+5*skew_step+5.05n} 0
+ {82n+skew_start+6*skew_step} 0 {82n+skew_start+6*skew_step+50p} {vdd} {82n+skew_start+6*skew_step+5n} {vdd} {82n+skew_start+6*skew_step+5.05n} 0
+ {92n+skew_start+7*skew_step} 0 {92n+skew_start+7*skew_step+50p} {vdd} {92n+skew_start+7*skew_step+5n} {vdd} {92n+skew_start+7*skew_step+5.05n} 0
+ {102n+skew_start+8*skew_step} 0 {102n+skew_start+8*skew_step+50p} {vdd} {102n+skew_start+8*skew_step+5n} {vdd} {102n+skew_start+8*skew_step+5.05n} 0
+ {112n+skew_start+9*skew_step} 0 {112n+skew_start+9*skew_step+50p} {vdd} {112n+skew_start+9*skew_step+5n} {vdd} {112n+skew_start+9*skew_step+5.05n} 0
+ {122n+skew_start+10*skew_step} 0 {122n+skew_start+10*skew_step+50p} {vdd} {122n+skew_start+10*skew_step+5n} {vdd} {122n+skew_start+10*skew_step+5.05n} 0)

* clock driver, inverter pair
.subckt clkdrv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkdrv
xdref refsrc ref vdd 0 clkdrv
xdfb fbsrc fb vdd 0 clkdrv

* controls: icp = 01, preset low, pfd and pump enabled together at ten
* The enable rises after 0.5 ns so that the operating point starts from reset.
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
vpre preset 0 0
vicp1 icp1 0 0
vicp0 icp0 0 {vdd}

* device under test
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en preset icp1 icp0 vmid ibias vout vt_low vt_high vdd 0 charge_pump

* logic inputs on the window flags, estimated
cvtl vt_low 0 5f
cvth vt_high 0 5f

* output held at vmid plus an offset, charge read here
vout vout 0 {vdd/2+vhold}

.control
set num_threads=1

* sweep points, the same as the skew parameters above
let skew_start = -75e-12
let skew_step = 15e-12
let points = 11
let offsets = vector(3)
let offsets[1] = -0.27
let offsets[2] = 0.27

* run once at vmid and once at each end of the lock range
let k = 0
while k < 3
  if k = 0
    set datafile = pump_charge.data
  end
  if k = 1
    set datafile = pump_charge_lo.data
  end
  if k = 2
    set datafile = pump_charge_hi.data
  end
  let offset = offsets[k]
  alterparam vhold = $&offset
  reset
  tran 1p 133n 0 1n

  * integrate each measured cycle from 1 ns before its reference edge
  echo skew_s charge_c > $datafile
  let n = 0
  while n < points
    let start = 21e-9 + n * 10e-9
    let stop = start + 10e-9
    let skew = skew_start + n * skew_step
    let charge = 1
    meas tran charge integ i(vout) from=$&start to=$&stop > meas.log
    if abs(charge) > 1e-9
      echo error: charge measure failed at skew $&skew >> $datafile
      quit 1
    end
    echo $&skew $&charge >> $datafile
    let n = n + 1
  end
  destroy all
  let k = k + 1
end

* enable from standby 2 ns before a reference edge, at vmid and either sign of skew
* The first cycle's charge is compared with the third, which has the same skew.
alterparam vhold = 0
alterparam ten = 10n
let k = 0
while k < 2
  let skew = -skew_start
  if k = 1
    let skew = skew_start
  end
  alterparam skew_start = $&skew
  reset
  tran 1p 31n 0 1n
  let first = 1
  let steady = 1
  meas tran first integ i(vout) from=11n to=21n > meas.log
  meas tran steady integ i(vout) from=21n to=31n > meas.log
  if abs(first) > 1e-9 or abs(steady) > 1e-9
    echo error: enable charge measure failed
    quit 1
  end
  let value = 100 * (first / steady - 1)
  if k = 0
    echo enable_first_charge_up_pct = $&value
  end
  if k = 1
    echo enable_first_charge_dn_pct = $&value
  end
  destroy all
  let k = k + 1
end
quit 0
.endc
.end
