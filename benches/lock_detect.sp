* Phase-lock window of the lock detector on the PFD's up and dn pulses
.param vdd=1.8
.param skew_start=-130p
.param skew_step=5p
.param edge=50p
.include spice/pfd.spice
.include spice/lock_detect.spice
.include $ROOT/benches/clock_driver.spice

* Tighten trtol in place of a small maximum step. At the default tolerances near went back and
* forth once at an ff window edge, and the edges moved by up to 5 ps with reltol.
.options method=trap trtol=1

* supplies, the detector on its own for the current figure
vdd vdd 0 {vdd}
vddld vddld 0 {vdd}

* reference, 100 MHz through the loop's reference driver
vrefsrc refsrc 0 pulse(0 {vdd} 2n {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd 0 clock_driver

* feedback, its period longer than the reference's by the skew step
* The first edge comes skew_start after the reference edge, and every later one a step later.
vfbsrc fbsrc 0 pulse(0 {vdd} {2n+skew_start} {edge} {edge} {5n-edge} {10n+skew_step})
rfbsrc fbsrc fbin 50
xfbdrive fbin fb vdd 0 clock_driver

* enable, raised after 0.5 ns so that the operating point starts from reset
* The control section replaces it with a fall and a rise in the last run.
vensrc ensrc 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd})
xendrive ensrc en vdd 0 clock_driver

* devices under test
xpfd ref fb en up upb dn dnb vdd 0 pfd
xld ref up dn en near vddld 0 lock_detect

* switch gates of the pump on each PFD output, with 30 um of wire at 0.1 fF/um
cup up 0 43f
cupb upb 0 43f
cdn dn 0 43f
cdnb dnb 0 43f

* reference and feedback lines of 150 um, and the logic's synchroniser input on near
cw_ref ref 0 15f
cw_fb fb 0 15f
cnear near 0 5f

.control
set num_threads=1

* read the supply, kept in a variable across analyses
op
let value = v(vdd) / 2
set half = "$&value"
let value = v(vdd)
set level = "$&value"

* sweep the skew from -130 ps to +130 ps, a step each cycle, then back across the lag edge
* The second sweep enters the window where the first one leaves it, so a flop that favours its
* old state shows as the difference of the two lag edges. Figures that outlive a run are kept
* in variables, because every run starts a new plot.
set late = 0
foreach sweep 0 1
  if $sweep = 0
    alterparam skew_start = -130p
    alterparam skew_step = 5p
    set points = 53
  else
    alterparam skew_start = 130p
    alterparam skew_step = -5p
    set points = 19
  end
  let value = 21.5e-9 + $points * 10e-9
  set tstop = "$&value"
  reset
  tran 1p $tstop 0 1n

  * read each cycle's skew at the PFD pins, and near from 0.5 ns after the next reference edge
  let points = $points
  let skew = vector(points)
  let state = vector(points)
  let late = $late
  let n = 0
  while n < points
    let start = 1.5e-9 + n * 10e-9
    let tref = -1
    let tfb = -1
    let low = -1
    let high = -1
    meas tran tref when v(ref)=$half rise=1 td=$&start > meas.log
    meas tran tfb when v(fb)=$half rise=1 td=$&start > meas.log
    let settled = start + 11e-9
    let stop = start + 20e-9
    meas tran low min v(near) from=$&settled to=$&stop > meas.log
    meas tran high max v(near) from=$&settled to=$&stop > meas.log
    if tref < start or tfb < start or low < -0.5 or high < -0.5
      echo error: edge or near measure failed in cycle $&n
      quit 1
    end
    let skew[n] = tfb - tref
    let state[n] = high gt $half
    if (high > $half) and (low < $half)
      let late = late + 1
    end
    let n = n + 1
  end
  set late = "$&late"

  * take each window edge halfway between the last skew inside and the first outside
  let lead_in = 0
  let lead_out = -1
  let lag_in = 0
  let lag_out = 1
  let n = 0
  while n < points
    if skew[n] < 0 and state[n] = 0 and skew[n] > lead_out
      let lead_out = skew[n]
    end
    if skew[n] > 0 and state[n] = 0 and skew[n] < lag_out
      let lag_out = skew[n]
    end
    let n = n + 1
  end
  let n = 0
  while n < points
    if skew[n] < lead_in and skew[n] > lead_out and state[n] = 1
      let lead_in = skew[n]
    end
    if skew[n] > lag_in and skew[n] < lag_out and state[n] = 1
      let lag_in = skew[n]
    end
    let n = n + 1
  end
  let lead_ps = -(lead_in + lead_out) / 2 * 1e12
  let lag_ps = (lag_in + lag_out) / 2 * 1e12
  set lag_ps_$sweep = "$&lag_ps"

  * count the changes of near, and read it at the skew nearest zero
  let centre = vecmin(abs(skew))
  let zero = 0
  let flips = 0
  let n = 0
  while n < points
    if abs(skew[n]) = centre
      let zero = state[n]
    end
    if n > 0
      if state[n] ne state[n - 1]
        let flips = flips + 1
      end
    end
    let n = n + 1
  end

  * keep both edges, the centre and the supply current of the first sweep
  if $sweep = 0
    echo sweep 0: window edges at -$&lead_ps and +$&lag_ps ps with $&flips changes of near
    set lead_ps = "$&lead_ps"
    set zero = "$&zero"
    set flips = "$&flips"
    meas tran charge integ i(vddld) from=21.5n to=521.5n > meas.log
    let current_ua = -charge / 500e-9 * 1e6
    set current_ua = "$&current_ua"
  else
    echo sweep 1: lag edge at +$&lag_ps ps with $&flips changes of near
  end
end
let hysteresis_ps = abs($lag_ps_0 - $lag_ps_1)
echo window_lead_ps = $lead_ps
echo window_lag_ps = $lag_ps_0
echo window_hysteresis_ps = $&hysteresis_ps
echo near_at_zero = $zero
echo near_flips = $flips
echo near_late_changes = $late
echo supply_current_ua = $current_ua

* hold the skew at 300 ps either way for three cycles
set far = 0
foreach hold -300p 300p
  alterparam skew_start = $hold
  alterparam skew_step = 0
  reset
  tran 1p 35n 0 1n
  let held = -1
  meas tran held find v(near) at=33n > meas.log
  if held < -0.5
    echo error: near not found at $hold
    quit 1
  end
  if held > $half
    set far = 1
  end
end
echo near_at_300ps = $far

* hold the skew at zero, drop en for 16 ns and raise it 1 ns before a reference edge
alterparam skew_start = 0
alterparam skew_step = 0
reset
alter @vensrc[pwl] = [ 0 0 0.5e-9 0 0.55e-9 $level 45e-9 $level 45.05e-9 0 61e-9 0 61.05e-9 $level ]
tran 1p 80n 0 1n
let disabled = -1
let first = -1
let second = -1
meas tran disabled find v(near) at=51.5n > meas.log
meas tran first find v(near) at=71.5n > meas.log
meas tran second find v(near) at=79n > meas.log
if disabled < -0.5 or first < -0.5 or second < -0.5
  echo error: near not found in the enable run
  quit 1
end
let disabled = disabled gt $half
let first = first gt $half
let second = second gt $half
echo near_disabled = $&disabled
echo near_first_enabled = $&first
echo near_relocked = $&second
quit 0
.endc
.end
