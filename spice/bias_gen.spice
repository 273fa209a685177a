* Constant-gm bias generator
.subckt bias_gen en ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd vss

* enable inverter, minimum size
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* beta multiplier, 10 uA a branch, K = 4
* Long devices keep the mirror ratio and the output current flat against vdd.
xmp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3
xmp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pbias nbias source vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3

* constant-gm resistor, trimmed for 50 uA at tt
xrs source vss vss sky130_fd_pr__res_high_po w=1 l=25

* start-up
* The weak pull-up lifts kick while nbias is dead, and xsinj then drags pbias down hard.
* Once the core runs, xsdn holds kick within 20 mV of vss at every corner.
xsup kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsdn kick nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsinj pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, 10 uA into a narrow diode
* The diode sets about 0.2 V across each output mirror, which leaves the cascode
* saturated up to vdd - 0.4 V at the slow corner.
xcbn pcasc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbp pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vco output, 50 uA, five core units
* Each cascode sits in its own well tied to its source, to avoid body effect on its headroom.
xvm cvco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6
xvc ibias_vco pcasc cvco cvco sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* charge pump output, 20 uA, two core units
xpm ccp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=13.9 as=13.9 pd=100.6 ps=100.6
xpc ibias_cp pcasc ccp ccp sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* divider output, 50 uA, five core units
xcm ccml pbias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6
xcc ibias_cml pcasc ccml ccml sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* peak detector output, 20 uA, two core units
xdm cpd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=13.9 as=13.9 pd=100.6 ps=100.6
xdc ibias_pd pcasc cpd cpd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* mid-supply divider, 15 kOhm a side for at most 9 kOhm source at the high resistor corner
* It stays on while en is low, so that vtune can still be preset to vmid.
xrt vdd vmid vss sky130_fd_pr__res_high_po w=1 l=46
xrb vmid vss vss sky130_fd_pr__res_high_po w=1 l=46

* vmid decoupling, 1 pF
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends bias_gen
