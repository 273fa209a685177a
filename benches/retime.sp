* Clock-to-q delay and setup of the divider's retiming flop
.param vdd=1.8
.param edge=50p
.include spice/ref_retime.spice
.include $ROOT/benches/clock_driver.spice

.options method=trap

* supply
vdd vdd 0 {vdd}

* reference, 100 MHz through the loop's reference driver, rising at 7 ns and every 10 ns after
vrefsrc refsrc 0 pulse({vdd} 0 2n {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin refline vdd 0 clock_driver
cw_ref refline 0 15f

* reference pin of the flop, through a sense source for its charge
vrefpin refline ref 0

* data, through the same driver, each step timed from a rising reference edge
* rise 3.4 ns after edge 2, fall 3.4 ns after edge 4 (slow logic)
* rise 0.9 ns after edge 6, fall 0.9 ns after edge 8 (fast logic)
* rise 1 ns before edge 10, fall 3.4 ns after edge 11
* rise 0.3 ns after edge 13
vdsrc dsrc 0 pwl(0 0 20.4n 0 {20.4n+edge} {vdd} 40.4n {vdd} {40.4n+edge} 0
+ 57.9n 0 {57.9n+edge} {vdd} 77.9n {vdd} {77.9n+edge} 0
+ 96n 0 {96n+edge} {vdd} 110.4n {vdd} {110.4n+edge} 0
+ 127.3n 0 {127.3n+edge} {vdd})
rdsrc dsrc din 50
xddrive din d vdd 0 clock_driver

* device under test
xdut ref d q vdd 0 ref_retime

* divider's reset input inverter and 100 um of wire on q
xlp rst0 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln rst0 q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_q q 0 10f

.control
set num_threads=1

op
let value = v(vdd) / 2
set half = "$&value"
let value = v(vdd)
set level = "$&value"

tran 1p 140n

* rising reference edges at the pin, 1 to 14
let edges = vector(15)
let n = 1
while n < 15
  let found = -1
  meas tran found when v(ref)=$half rise=$&n > meas.log
  if found < 0
    echo error: rising reference edge $&n not found
    quit 1
  end
  let edges[n] = found
  let n = n + 1
end

* q crossings after edges 3, 5, 7, 9, 10 and 13
let rise3 = -1
let fall5 = -1
let rise7 = -1
let fall9 = -1
let rise10 = -1
let rise13 = -1
let start = edges[3]
meas tran rise3 when v(q)=$half rise=1 td=$&start > meas.log
let start = edges[5]
meas tran fall5 when v(q)=$half fall=1 td=$&start > meas.log
let start = edges[7]
meas tran rise7 when v(q)=$half rise=1 td=$&start > meas.log
let start = edges[9]
meas tran fall9 when v(q)=$half fall=1 td=$&start > meas.log
let start = edges[10]
meas tran rise10 when v(q)=$half rise=1 td=$&start > meas.log
let start = edges[13]
meas tran rise13 when v(q)=$half rise=1 td=$&start > meas.log
if rise3 < edges[3] or fall5 < edges[5] or rise7 < edges[7] or fall9 < edges[9]
  echo error: q edge missing after a delay edge
  quit 1
end
if rise10 < edges[10] or rise13 < edges[13]
  echo error: q edge missing in the setup steps
  quit 1
end

* q before edges 3 and 10, and halfway from edge 13 to edge 14
let level3 = -1
let level10 = -1
let level13 = -1
let start = edges[3] - 5e-9
meas tran level3 find v(q) at=$&start > meas.log
let start = edges[10]
meas tran level10 find v(q) at=$&start > meas.log
let start = edges[13] + 5e-9
meas tran level13 find v(q) at=$&start > meas.log
if level3 < -0.5 or level10 < -0.5 or level13 < -0.5
  echo error: q not found before the sampling edges
  quit 1
end

* delays from the rising reference crossing to the q crossing
let delay_ps = (rise3 - edges[3]) * 1e12
let delay_fall_ps = (fall5 - edges[5]) * 1e12
let delay_early_ps = (rise7 - edges[7]) * 1e12
let delay_early_fall_ps = (fall9 - edges[9]) * 1e12
echo retime_delay_ps = $&delay_ps
echo retime_delay_fall_ps = $&delay_fall_ps
echo retime_delay_early_ps = $&delay_early_ps
echo retime_delay_early_fall_ps = $&delay_early_fall_ps
let spread_ps = abs(delay_ps - delay_early_ps)
if abs(delay_fall_ps - delay_early_fall_ps) > spread_ps
  let spread_ps = abs(delay_fall_ps - delay_early_fall_ps)
end
echo retime_spread_ps = $&spread_ps

* d 1 ns before edge 10 must be taken on that edge, d 0.3 ns after edge 13 only on edge 14
* q must still be low halfway to edge 14 and rise within 1 ns of it.
let taken = (level10 lt $half) and ((rise10 - edges[10]) lt 1e-9)
let held = (level13 lt $half) and (rise13 gt edges[14]) and (rise13 - edges[14] lt 1e-9)
let setup_ok = taken and held and (level3 lt $half)
echo retime_setup_ok = $&setup_ok

* The load is the charge into the ref pin over a whole edge divided by the swing, the larger
* of the falling edge at 22 ns and the rising edge at 27 ns.
let charge_rise = 0
let charge_fall = 0
meas tran charge_rise integ i(vrefpin) from=26.5n to=28.5n > meas.log
meas tran charge_fall integ i(vrefpin) from=21.5n to=23.5n > meas.log
if charge_rise le 0 or charge_fall ge 0
  echo error: no charge into the reference pin
  quit 1
end
let load_ff = charge_rise / $level * 1e15
if -charge_fall > charge_rise
  let load_ff = -charge_fall / $level * 1e15
end
echo retime_ref_load_ff = $&load_ff
quit 0
.endc
.end
