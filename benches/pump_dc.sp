* Pump currents, window thresholds, power and pfd reset delay
.param vdd=1.8
.param vset=0.9
.include spice/pfd.spice
.include spice/charge_pump.spice
.include $ROOT/benches/clock_driver.spice
.options method=trap

* supplies, the pump and the pfd on their own sources for the power figure
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}
vddpfd vddpfd 0 {vdd}

* bias current and vmid divider stand in for bias_gen
ibias vdd ibias 20u
rmidt vdd vmid 18k
rmidb vmid 0 18k

* reference and feedback clocks, 100 MHz, in phase, each through the reference driver
vref refsrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rref refsrc refin 50
xdref refin ref vdd 0 clock_driver
rfb refsrc fbin 50
xdfb fbin fb vdd 0 clock_driver

* pfd, its outputs reach the pump through switches set by the control section
* The pfd enable rises after 0.5 ns so that the operating point starts from reset.
venpfd enpfd 0 pwl(0 0 0.5n 0 0.55n {vdd})
xpfd ref fb enpfd pup pupb pdn pdnb vddpfd 0 pfd

* static switch drive for the current measurements
vup sup 0 0
vupb supb 0 {vdd}
vdn sdn 0 0
vdnb sdnb 0 {vdd}
vsel sel 0 0
.subckt pick a b sel selb y vdd vss
xna y selb a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa y sel a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb y sel b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y selb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pick
bselb selb 0 v={vdd}-v(sel)
xmu pup sup sel selb up vdd 0 pick
xmub pupb supb sel selb upb vdd 0 pick
xmd pdn sdn sel selb dn vdd 0 pick
xmdb pdnb sdnb sel selb dnb vdd 0 pick

* controls, icp = 00, the default code
ven en 0 {vdd}
vpre preset 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* device under test
xcp up upb dn dnb en preset icp1 icp0 vmid ibias vout vt_low vt_high vddcp 0 charge_pump

* estimated wire loads at 0.1 fF/um: ref and fb 150 um, the switch lines 30 um each,
* the bias line 200 um, the window flags 100 um each, with the logic's inputs
cw_ref ref 0 15f
cw_fb fb 0 15f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
cw_bias ibias 0 20f
cw_vtl vt_low 0 10f
cw_vth vt_high 0 10f
cvtl vt_low 0 5f
cvth vt_high 0 5f

* output held by the bench
vout vout 0 {vset}

.control
set num_threads=1

* read the supply and vmid, kept in variables across analyses
op
let value = v(vdd)
set vddv = "$&value"
let value = v(vmid)
set vmidv = "$&value"
let value = v(vdd) / 2
set half = "$&value"
let value = v(vdd) - 0.3
set vstop = "$&value"
let value = v(vdd) - 0.65
set vhi_start = "$&value"
let value = v(vdd) - 0.25
set vhi_stop = "$&value"

* measure pump currents with the switches held, vout at vmid
alterparam vset = $vmidv
reset
alter vsel dc=$vddv
foreach code 0 1 2 3
  let value = floor($code / 2) * $vddv
  alter vicp1 dc=$&value
  let value = ($code - 2 * floor($code / 2)) * $vddv
  alter vicp0 dc=$&value
  alter vup dc=$vddv
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$vddv
  op
  let value = i(vout) * 1e6
  set iup = "$&value"
  alter vup dc=0
  alter vupb dc=$vddv
  alter vdn dc=$vddv
  alter vdnb dc=0
  op
  let value = -i(vout) * 1e6
  set idn = "$&value"
  echo icp_code{$code}_up_ua = $iup
  echo icp_code{$code}_dn_ua = $idn
  if $code = 0
    set icp_up = $iup
    set icp_dn = $idn
  end
end
let value = 200 * ($icp_up - $icp_dn) / ($icp_up + $icp_dn)
echo icp_up_ua = $icp_up
echo icp_dn_ua = $icp_dn
echo icp_mismatch_pct = $&value

* sweep vout at icp = 00 for the loop model
alter vicp1 dc=0
alter vicp0 dc=0
alter vup dc=$vddv
alter vupb dc=0
alter vdn dc=0
alter vdnb dc=$vddv
dc vout 0.3 $vstop 0.02
set upplot = $curplot
alter vup dc=0
alter vupb dc=$vddv
alter vdn dc=$vddv
alter vdnb dc=0
dc vout 0.3 $vstop 0.02
let vout_v = v(vout)
let iup_a = {$upplot}.i(vout)
let idn_a = -i(vout)
echo vout_v iup_a idn_a > pump_iv.data
let n = 0
while n < length(vout_v)
  let row_v = vout_v[n]
  let row_up = iup_a[n]
  let row_dn = idn_a[n]
  echo $&row_v $&row_up $&row_dn >> pump_iv.data
  let n = n + 1
end

* compliance at 0.4 V and vdd - 0.4 V against vmid
let nmid = floor(($vmidv - 0.3) / 0.02 + 0.5)
let nlow = floor((0.4 - 0.3) / 0.02 + 0.5)
let nhigh = floor(($vddv - 0.4 - 0.3) / 0.02 + 0.5)
let value = 100 * (iup_a[nlow] / iup_a[nmid] - 1)
echo icp_up_low_pct = $&value
let value = 100 * (iup_a[nhigh] / iup_a[nmid] - 1)
echo icp_up_high_pct = $&value
let value = 100 * (idn_a[nlow] / idn_a[nmid] - 1)
echo icp_dn_low_pct = $&value
let value = 100 * (idn_a[nhigh] / idn_a[nmid] - 1)
echo icp_dn_high_pct = $&value

* window comparator thresholds, vout swept with the pump steered away
alter vup dc=0
alter vupb dc=$vddv
alter vdn dc=0
alter vdnb dc=$vddv
dc vout 0.25 0.65 0.002
let vt_low_v = -1
meas dc vt_low_v when v(vt_low)=$half fall=1 > meas.log
if vt_low_v < 0
  echo error: vt_low threshold not found
  quit 1
end
echo vt_low_v = $&vt_low_v
dc vout $vhi_start $vhi_stop 0.002
let vt_high_v = -1
meas dc vt_high_v when v(vt_high)=$half rise=1 > meas.log
if vt_high_v < 0
  echo error: vt_high threshold not found
  quit 1
end
let value = $vddv - vt_high_v
echo vt_high_v = $&vt_high_v
echo vt_high_below_vdd_v = $&value

* standby, en low with the switches as the pfd holds them in reset
* The leakage is the larger of vout at 0.4 V and at vdd - 0.4 V, and the flags (summed) must stay low.
alter ven dc=0
alter vup dc=0
alter vupb dc=$vddv
alter vdn dc=0
alter vdnb dc=$vddv
alter vout dc=0.4
op
let value = abs(i(vout))
set leak = "$&value"
let value = v(vt_low) + v(vt_high)
set flags = "$&value"
let value = -i(vddcp) * $vddv * 1e3
echo standby_power_mw = $&value
let value = v(vdd) - 0.4
alter vout dc=$&value
op
let leak = $leak
if abs(i(vout)) > leak
  let leak = abs(i(vout))
end
let flags = $flags
if v(vt_low) + v(vt_high) > flags
  let flags = v(vt_low) + v(vt_high)
end
let value = leak * 1e9
echo standby_leak_na = $&value
echo standby_flags_v = $&flags
alter ven dc=$vddv
alter vout dc=$vmidv

* run the pfd into the pump in lock for power and reset delay
alter vsel dc=0
tran 1p 42n 0 20p
let tqu = -1
let tqd = -1
let trst = -1
let tup = -1
let tupf = -1
let icp_supply = 1
let pfd_supply = 1
meas tran tqu when v(xpfd.qu)=$half rise=1 td=30n > meas.log
meas tran tqd when v(xpfd.qd)=$half rise=1 td=30n > meas.log
meas tran trst when v(xpfd.rst)=$half rise=1 td=30n > meas.log
meas tran tup when v(up)=$half rise=1 td=30n > meas.log
meas tran tupf when v(up)=$half fall=1 td=30n > meas.log
meas tran icp_supply avg i(vddcp) from=22n to=42n > meas.log
meas tran pfd_supply avg i(vddpfd) from=22n to=42n > meas.log
if tqu < 0 or tqd < 0 or trst < 0 or tup < 0 or tupf < 0 or icp_supply > 0 or pfd_supply > 0
  echo error: pfd edges or supply currents not found
  quit 1
end
let tlater = tqu
if tqd > tqu
  let tlater = tqd
end
let value = (trst - tlater) * 1e12
echo pfd_reset_delay_ps = $&value
let value = (tupf - tup) * 1e12
echo pfd_pulse_ps = $&value
let value = -(icp_supply + pfd_supply) * $vddv * 1e3
echo pump_power_mw = $&value
let value = -pfd_supply * $vddv * 1e3
echo pfd_power_mw = $&value
quit 0
.endc
.end
