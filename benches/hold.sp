* Leakage out of vtune held on the loop filter through a standby
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param icp=0
.param vset=0.9

* gmin, the conductance that ngspice puts across every junction, runs in parallel with the leakage.
* At the default 1 pS it gives 2 gmin (2 vtune - vdd) through the four pump and preset drains on
* vtune, 1.8 pA at the window ends against 0.08 pA of device leakage at tt. At 1e-15 or 1e-18 the
* operating point at ff and -40 C fails both gmin and source stepping, so each leakage is taken at
* gmin and at twice gmin and extrapolated to none, 2 I(gmin) - I(2 gmin), which leaves the devices'
* own current (within 0.1 fA of a run at 1e-18 at tt).
.param gmin1=1e-12
.csparam gmin1={gmin1}
.csparam gmin2={2*gmin1}

* supply and codes, in the standby state that holds vtune on the filter
* The pump is disabled (so the PFD holds its reset and both currents run into the dummy branch),
* the preset gate is open, the oscillator, dividers and PFD are off, and the bias core, the pump
* reference and its buffer, the window comparators and the varactors' bias divider stay biased.
vdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 0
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

* varactor bias taps and gates near their values, without which the first Newton steps at -40 C
* send a varactor far out of range (cosh overflow) before source stepping finds the point
.nodeset v(xdut.xvco.vb1)={0.36*vdd} v(xdut.xvco.vb2)={0.64*vdd} v(xdut.xvco.vb3)={0.92*vdd}
.nodeset v(xdut.xvco.vgp1)={0.36*vdd} v(xdut.xvco.vgn1)={0.36*vdd} v(xdut.xvco.vgp2)={0.64*vdd} v(xdut.xvco.vgn2)={0.64*vdd}
.nodeset v(xdut.xvco.vgp3)={0.92*vdd} v(xdut.xvco.vgn3)={0.92*vdd} v(xdut.xvco.vgp4)={0.92*vdd} v(xdut.xvco.vgn4)={0.92*vdd}

* vtune forced by a source: its DC current is the leakage of every path out of the node (pump
* switches, preset gate, comparator and dummy buffer inputs, varactors, filter), and its current at
* 10 kHz gives the whole capacitance that holds vtune (C1 through R, C2, pump output, varactors)
vforce vtune 0 dc {vset} ac 1

* a copy of the loop filter alone, whose current at 10 kHz gives C1 + C2 at the corner
vfilt fnode 0 dc {vdd/2} ac 1
xfilt fnode vdd 0 loop_filter

* the varactors' n-well to substrate junction, which the kit's varactor model leaves out, on a node
* of its own so that it stays out of the leakage figures: an estimate with the deep n-well diode's
* junction data on the drawn wells of the tuning groups, 457.4 um2 and 212.4 um of edge
* (layout/vco_core.py: groups of 7, 6 and 7 fingers a side, each well 0.3 um past the ends of its
* array and 0.5 and 0.8 um past the ends of the fingers)
vwell wnode 0 dc {vset}
xwell 0 wnode sky130_fd_pr__model__parasitic__diode_ps2dn area=457.4 perim=212.4

.control
set num_threads=1
option gmin=$&gmin1

* supply and vmid, kept in variables across analyses
op
let value = v(vdd)
set vddv = "$&value"
let value = v(xdut.vmid)
set vmidv = "$&value"
let value = v(vdd) / 2
set half = "$&value"
let value = v(vdd) - 0.45
set vhigh = "$&value"
let value = (0.45 + v(xdut.vmid)) / 2
set vlowmid = "$&value"
let value = (v(xdut.vmid) + v(vdd) - 0.45) / 2
set vmidhigh = "$&value"
echo hold_vmid_v = $vmidv

* capacitance of the filter alone, C1 + C2, from its current at 10 kHz
ac lin 1 10k 10k
let value = abs(imag(i(vfilt))) / (2 * pi * 10e3)
set cfilt = "$&value"
let value = value * 1e12
echo hold_filter_cap_pf = $&value

* leakage and capacitance at five points across the window
set pts = ( 0.45 $vlowmid $vmidv $vmidhigh $vhigh )
set tags = ( low lowmid mid midhigh high )
set leak_max = 0
set well_max = 0
set drift_node_max = 0
set n = 1
repeat 5
  alter vforce dc=$pts[$n]
  alter vwell dc=$pts[$n]
  option gmin=$&gmin2
  op
  let leak = i(vforce)
  set leak_g2 = "$&leak"
  let leak = i(vwell)
  set well_g2 = "$&leak"
  option gmin=$&gmin1
  op
  * current out of the node into the circuit at no gmin, positive pulls vtune down
  let leak = -(2 * i(vforce) - $leak_g2)
  set leak_now = "$&leak"
  let leak = -(2 * i(vwell) - $well_g2)
  if abs(leak) > $well_max
    let value = abs(leak)
    set well_max = "$&value"
  end
  ac lin 1 10k 10k
  let cnode = abs(imag(i(vforce))) / (2 * pi * 10e3)
  let value = $pts[$n]
  echo hold_vtune_$tags[$n]_v = $&value
  let value = $leak_now * 1e9
  echo hold_leak_$tags[$n]_na = $&value
  let value = cnode * 1e12
  echo hold_node_cap_$tags[$n]_pf = $&value
  if abs($leak_now) > $leak_max
    let value = abs($leak_now)
    set leak_max = "$&value"
  end
  let value = abs($leak_now) / cnode
  if value > $drift_node_max
    set drift_node_max = "$&value"
  end
  let m = $n + 1
  set n = "$&m"
end

let value = $leak_max * 1e9
echo hold_leakage_max_na = $&value

* drift of the largest leakage on C1 + C2 (the headline, the filter's capacitance alone), and of
* the leakage at each point on the node's whole capacitance there
let value = $leak_max / $cfilt * 1e-3
echo hold_drift_mv_per_us = $&value
let value = value * 1e3
echo hold_drift_mv_per_ms = $&value
let value = $drift_node_max * 1e-3
echo hold_drift_node_mv_per_us = $&value

* the estimate of the varactors' well junction, and the drift on C1 + C2 with it added
let value = $well_max * 1e9
echo hold_well_estimate_na = $&value
let value = ($leak_max + $well_max) / $cfilt * 1e-3
echo hold_drift_with_well_mv_per_us = $&value

quit 0
.endc
.end
