* Bias generator testbench
.param vdd=1.8

* enable driver
.subckt endrv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends endrv

* receiving diodes, sized like the input mirrors of the blocks
.subckt diode50 d s
xn d d s s sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
.ends diode50
.subckt diode20 d s
xn d d s s sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends diode20

* start-up from en, supply already up
vdda vdda 0 {vdd}
vena enin 0 pulse(0 {vdd} 100n 50p 50p 10u 20u)
xena enin ena vdda 0 endrv
xbiasa ena avco acp acml apd vmida vdda 0 bias_gen
vma avco avcod 0
vmb acp acpd 0
vmc acml acmld 0
vmd apd apdd 0
xla avcod 0 diode50
xlb acpd 0 diode20
xlc acmld 0 diode50
xld apdd 0 diode20

* start-up from a supply ramp, en tied high
vddb vddb 0 pwl(0 0 100n 0 600n {vdd})
xenb vddb enb vddb 0 endrv
xbiasb enb bvco bcp bcml bpd vmidb vddb 0 bias_gen
vmba bvco bvcod 0
vmbb bcp bcpd 0
vmbc bcml bcmld 0
vmbd bpd bpdd 0
xlba bvcod 0 diode50
xlbb bcpd 0 diode20
xlbc bcmld 0 diode50
xlbd bpdd 0 diode20

* compliance, diode sources shifted to move the outputs
vddc vddc 0 {vdd}
xbiasc vddc cvco ccp ccml cpd vmidc vddc 0 bias_gen
vshift shift 0 0
vmcv cvco cvcod 0
vmcp ccp ccpd 0
vmcc ccml ccmld 0
vmcd cpd cpdd 0
xlcv cvcod shift diode50
xlcp ccpd shift diode20
xlcc ccmld shift diode50
xlcd cpdd shift diode20
iload 0 vmidc dc 0

* damp the trapezoidal ringing that otherwise shows in the ammeter currents
.options method=trap xmu=0.45
.control
set num_threads=1

* read nominal currents and vmid
op
let ivco = i(vmcv)*1e6
let icp = i(vmcp)*1e6
let icml = i(vmcc)*1e6
let ipd = i(vmcd)*1e6
let vmid = v(vmidc)
let vtop = v(vddc) - 0.4
set ivco = "$&ivco"
set icp = "$&icp"
set icml = "$&icml"
set ipd = "$&ipd"
set vmid = "$&vmid"
set vtop = "$&vtop"

* sweep each output across its compliance range
dc vshift -0.7 1.2 0.005
let vco_lo = -1
let vco_hi = -1
let cp_lo = -1
let cp_hi = -1
let cml_lo = -1
let cml_hi = -1
let pd_lo = -1
let pd_hi = -1
meas dc vco_lo find i(vmcv) when v(cvco)=0.4
meas dc vco_hi find i(vmcv) when v(cvco)=$vtop
meas dc cp_lo find i(vmcp) when v(ccp)=0.4
meas dc cp_hi find i(vmcp) when v(ccp)=$vtop
meas dc cml_lo find i(vmcc) when v(ccml)=0.4
meas dc cml_hi find i(vmcc) when v(ccml)=$vtop
meas dc pd_lo find i(vmcd) when v(cpd)=0.4
meas dc pd_hi find i(vmcd) when v(cpd)=$vtop
let cfound = (vco_lo gt 0) & (vco_hi gt 0) & (cp_lo gt 0) & (cp_hi gt 0) & (cml_lo gt 0) & (cml_hi gt 0) & (pd_lo gt 0) & (pd_hi gt 0)
let spread = vector(4)
let spread[0] = abs(vco_hi/vco_lo - 1)
let spread[1] = abs(cp_hi/cp_lo - 1)
let spread[2] = abs(cml_hi/cml_lo - 1)
let spread[3] = abs(pd_hi/pd_lo - 1)
let compliance = 100*vecmax(spread)
set cfound = "$&cfound"
set compliance = "$&compliance"

* load vmid to find its source impedance
dc iload 0 10u 10u
let rmid = (v(vmidc)[1] - v(vmidc)[0])/10u/1e3
set rmid = "$&rmid"

* start up from en and from the supply ramp
* Settling is the last moment any output lies outside 1 % of its value at 3 us, counted
* from the en edge at 100 ns and from the end of the supply ramp at 600 ns. An output
* that ends below 5 uA has not started, and voids the figures.
tran 1n 3u
let last = length(time) - 1
let ta = time*0
let tb = time*0
let dead = 0
foreach meter vma vmb vmc vmd
  let ia = i($meter)
  let ta = ta + (abs(ia/ia[last] - 1) gt 0.01)
  let dead = dead + (ia[last] lt 5u)
end
foreach meter vmba vmbb vmbc vmbd
  let ib = i($meter)
  let tb = tb + (abs(ib/ib[last] - 1) gt 0.01)
  let dead = dead + (ib[last] lt 5u)
end
let starten = (vecmax(time*(ta gt 0)) - 100n)*1e9
let startramp = (vecmax(time*(tb gt 0)) - 600n)*1e9
let both = vector(2)
let both[0] = starten
let both[1] = startramp
let startup = vecmax(both)
let pa = -i(vdda)*v(vdda)
meas tran pavg avg pa from=2.5u to=3u
meas tran ioff find i(vma) at=90n
let power = pavg*1e3

* report
if dead > 0
  echo "error: an output did not start"
end
if $cfound & (dead < 1)
  echo "ibias_vco_ua = $ivco"
  echo "ibias_cp_ua = $icp"
  echo "ibias_cml_ua = $icml"
  echo "ibias_pd_ua = $ipd"
  echo "vmid_v = $vmid"
  echo "vmid_rout_kohm = $rmid"
  echo "bias_compliance_pct = $compliance"
  echo "bias_startup_ns = $&startup"
  echo "bias_startup_en_ns = $&starten"
  echo "bias_startup_ramp_ns = $&startramp"
  echo "bias_power_mw = $&power"
  let ioffna = ioff*1e9
  echo "bias_off_vco_na = $&ioffna"
else
  echo "error: a compliance measure found no crossing"
end
.endc
.end
