* Static phase error and charge gain of the PFD and charge pump on the loop's edges
.param vdd=1.8
.param vlevel=0.5
.param skew_start=-97.5p
.param skew_step=15p
.param align=0
.param ten=0.5n
.param edge=50p
.include spice/pfd.spice
.include spice/charge_pump.spice
.include $ROOT/benches/clock_driver.spice
.include $ROOT/benches/tspc_output.spice

* Tighten trtol and reltol in place of a small maximum step, which keeps the
* charge within 0.3 ps of skew of a 2 ps step run at a fifth of the cost.
.options method=trap trtol=1 reltol=1e-4

* supply and bias, the bias current and vmid divider stand in for bias_gen
vdd vdd 0 {vdd}
ibias vdd ibias 20u
rmidt vdd vmid 18k
rmidb vmid 0 18k

* reference, 100 MHz through the loop's reference driver
vrefsrc refsrc 0 pulse(0 {vdd} 2n {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd 0 clock_driver

* feedback, three cycles at the first skew, then one cycle a skew point
* align shifts every edge so that the skew at the PFD pins starts at skew_start. The points
* sit half a step off zero, because a cycle whose ref and fb edges coincide within a
* picosecond loses up to 1 fC to the time step.
vfbsrc fbsrc 0 pwl(0 0
+ {2n+align+skew_start+0*skew_step} 0 {2n+align+skew_start+0*skew_step+edge} {vdd} {2n+align+skew_start+0*skew_step+5n} {vdd} {2n+align+skew_start+0*skew_step+5n+edge} 0
+ {12n+align+skew_start+0*skew_step} 0 {12n+align+skew_start+0*skew_step+edge} {vdd} {12n+align+skew_start+0*skew_step+5n} {vdd} {12n+align+skew_start+0*skew_step+5n+edge} 0
+ {22n+align+skew_start+0*skew_step} 0 {22n+align+skew_start+0*skew_step+edge} {vdd} {22n+align+skew_start+0*skew_step+5n} {vdd} {22n+align+skew_start+0*skew_step+5n+edge} 0
+ {32n+align+skew_start+1*skew_step} 0 {32n+align+skew_start+1*skew_step+edge} {vdd} {32n+align+skew_start+1*skew_step+5n} {vdd} {32n+align+skew_start+1*skew_step+5n+edge} 0
+ {42n+align+skew_start+2*skew_step} 0 {42n+align+skew_start+2*skew_step+edge} {vdd} {42n+align+skew_start+2*skew_step+5n} {vdd} {42n+align+skew_start+2*skew_step+5n+edge} 0
+ {52n+align+skew_start+3*skew_step} 0 {52n+align+skew_start+3*skew_step+edge} {vdd} {52n+align+skew_start+3*skew_step+5n} {vdd} {52n+align+skew_start+3*skew_step+5n+edge} 0
+ {62n+align+skew_start+4*skew_step} 0 {62n+align+skew_start+4*skew_step+edge} {vdd} {62n+align+skew_start+4*skew_step+5n} {vdd} {62n+align+skew_start+4*skew_step+5n+edge} 0
+ {72n+align+skew_start+5*skew_step} 0 {72n+align+skew_start+5*skew_step+edge} {vdd} {72n+align+skew_start+5*skew_step+5n} {vdd} {72n+align+skew_start+5*skew_step+5n+edge} 0
+ {82n+align+skew_start+6*skew_step} 0 {82n+align+skew_start+6*skew_step+edge} {vdd} {82n+align+skew_start+6*skew_step+5n} {vdd} {82n+align+skew_start+6*skew_step+5n+edge} 0
+ {92n+align+skew_start+7*skew_step} 0 {92n+align+skew_start+7*skew_step+edge} {vdd} {92n+align+skew_start+7*skew_step+5n} {vdd} {92n+align+skew_start+7*skew_step+5n+edge} 0
+ {102n+align+skew_start+8*skew_step} 0 {102n+align+skew_start+8*skew_step+edge} {vdd} {102n+align+skew_start+8*skew_step+5n} {vdd} {102n+align+skew_start+8*skew_step+5n+edge} 0
+ {112n+align+skew_start+9*skew_step} 0 {112n+align+skew_start+9*skew_step+edge} {vdd} {112n+align+skew_start+9*skew_step+5n} {vdd} {112n+align+skew_start+9*skew_step+5n+edge} 0
+ {122n+align+skew_start+10*skew_step} 0 {122n+align+skew_start+10*skew_step+edge} {vdd} {122n+align+skew_start+10*skew_step+5n} {vdd} {122n+align+skew_start+10*skew_step+5n+edge} 0
+ {132n+align+skew_start+11*skew_step} 0 {132n+align+skew_start+11*skew_step+edge} {vdd} {132n+align+skew_start+11*skew_step+5n} {vdd} {132n+align+skew_start+11*skew_step+5n+edge} 0
+ {142n+align+skew_start+12*skew_step} 0 {142n+align+skew_start+12*skew_step+edge} {vdd} {142n+align+skew_start+12*skew_step+5n} {vdd} {142n+align+skew_start+12*skew_step+5n+edge} 0
+ {152n+align+skew_start+13*skew_step} 0 {152n+align+skew_start+13*skew_step+edge} {vdd} {152n+align+skew_start+13*skew_step+5n} {vdd} {152n+align+skew_start+13*skew_step+5n+edge} 0)
rfbsrc fbsrc fbin 50
xfbstage fbin fb vdd 0 tspc_output


* controls: icp = 00, the default code, preset low, pfd and pump enabled together at ten
* The enable rises after 0.5 ns so that the operating point starts from reset.
ven en 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
vpre preset 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* device under test
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb en preset icp1 icp0 vmid ibias vout vt_low vt_high vdd 0 charge_pump

* estimated wire loads at 0.1 fF/um: ref and fb 150 um, the switch lines 30 um each,
* the bias line 200 um, the window flags 100 um each
cw_ref ref 0 15f
cw_fb fb 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_bias ibias 0 20f
cw_vtl vt_low 0 10f
cw_vth vt_high 0 10f

* output held at vmid or at a window threshold, charge read here
vout vout 0 {vdd*vlevel}

.control
set num_threads=1

* sweep points, the same as the skew parameters above
let skew_start = -97.5e-12
let points = 14

* read the supply, kept in a variable across analyses
op
let value = v(vdd) / 2
set half = "$&value"

* measure the path difference of ref and fb on the second cycle, then shift fb by it
tran 1p 13n 0 1n
let tref = -1
let tfb = -1
meas tran tref when v(ref)=$half rise=1 td=11n > meas.log
meas tran tfb when v(fb)=$half rise=1 td=11n > meas.log
if tref < 11e-9 or tfb < 11e-9
  echo error: alignment edges not found
  quit 1
end
let value = skew_start - (tfb - tref)
set align = "$&value"
destroy all

* run at vmid and at both window thresholds, vdd/4 and 3 vdd/4
let levels = vector(3)
let levels[0] = 0.5
let levels[1] = 0.25
let levels[2] = 0.75
let k = 0
while k < 3
  if k = 0
    set datafile = pump_charge_mid.data
  end
  if k = 1
    set datafile = pump_charge_low.data
  end
  if k = 2
    set datafile = pump_charge_high.data
  end
  let level = levels[k]
  alterparam vlevel = $&level
  alterparam align = $align
  reset
  tran 1p 163n 0 1n

  * read each cycle's skew at the PFD pins and integrate its charge from 1 ns before
  echo skew_s charge_c > $datafile
  let n = 0
  while n < points
    let start = 21e-9 + n * 10e-9
    let stop = start + 10e-9
    let tref = -1
    let tfb = -1
    let charge = 1
    meas tran tref when v(ref)=$half rise=1 td=$&start > meas.log
    meas tran tfb when v(fb)=$half rise=1 td=$&start > meas.log
    meas tran charge integ i(vout) from=$&start to=$&stop > meas.log
    if tref < start or tfb < start or tref > stop or tfb > stop or abs(charge) > 1e-9
      echo error: edge or charge measure failed in cycle $&n
      quit 1
    end
    let skew = tfb - tref
    echo $&skew $&charge >> $datafile
    let n = n + 1
  end
  destroy all
  let k = k + 1
end

* enable from standby 2 ns before a reference edge, at vmid and either sign of skew
* The first cycle's charge is compared with the third, which has the same skew.
alterparam vlevel = 0.5
alterparam ten = 10n
let k = 0
while k < 2
  let skew = -skew_start
  if k = 1
    let skew = skew_start
  end
  alterparam skew_start = $&skew
  alterparam align = $align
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
