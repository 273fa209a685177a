* Amplitude peak detector
.subckt peak_detector outp outn setpoint3 setpoint2 setpoint1 setpoint0 en ibias amp_high vdd vss

* enable inverter, minimum size
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias input, 20 uA into the diode
* Every mirror uses l = 0.5 units of this diode, so the tail adds little capacitance to the follower sources.
* The diode keeps its current while disabled and only the mirror gates are pulled down.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten ngate en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateoff ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* rectifying followers and their 115 uA tail
* The tail is large against the source node capacitance, so the source can follow the falling
* half-wave and each follower conducts at least half the cycle up to 1.2 V peak differential.
* Narrow followers keep the input near 2 fF a side.
xfolp vdd outp source vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoln vdd outn source vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail source ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* replica follower at the tank common mode
* Its tail carries half the main tail plus the ladder current, so the replica matches a follower at zero swing.
xrep vdd vdd replica vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreptail replica ngate vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58

* average, 10 ns
xravg source average vss sky130_fd_pr__res_high_po w=0.5 l=74
xcavg average vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ladder current, 8 uA from a low-threshold PMOS diode and a resistor
* Each step is this current times a matching resistor, so it follows vdd less a PMOS threshold.
* That falls at the slow corner by about as much as the detector output does.
* The output device is long because its drain moves by 0.3 V with the code. The diode is shorter,
* which keeps the fast-corner current near that of a matched l = 1 pair, because the top codes have
* little threshold margin there.
xlrefd lref lref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.320 as=2.320 pd=17.16 ps=17.16
xlrefr lref lrefr vss sky130_fd_pr__res_high_po w=1 l=400
xlrefen lrefr en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlrefoff lref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlrefo ref lref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=4.640 as=4.640 pd=34.32 ps=34.32

* set-point ladder from the replica up to the comparator input
* Each bit shorts its own segment while it is low, so the reference is the top of the ladder.
* The trims in the bit 0 and bit 1 segments are shorted while bits 2 and 3 are both low and the
* pair segment while either is low, which bends the steps to follow the detector curve.
* Lengths include the switch on-resistance and were fitted at tt to the thresholds of the tap ladder.
* The segments are stacked from the shortest at the foot to bit 3 at the top. The ladder is fed
* from a current source, so charge on it can only leave through the segments below. With bit 3
* at the foot, the switch capacitance sat above 30 to 60 kOhm and a code step took 200 ns to settle.
xrh replica hyst vss sky130_fd_pr__res_high_po w=1 l=2.70
xrbase hyst dac0 vss sky130_fd_pr__res_high_po w=1 l=10.08
xr0 dac0 trim0 vss sky130_fd_pr__res_high_po w=1 l=6.66
xr0t trim0 dac1 vss sky130_fd_pr__res_high_po w=1 l=2.37
xr1 dac1 trim1 vss sky130_fd_pr__res_high_po w=1 l=15.23
xr1t trim1 dacx vss sky130_fd_pr__res_high_po w=1 l=3.41
xr23 dacx dac2 vss sky130_fd_pr__res_high_po w=1 l=3.99
xr2 dac2 dac3 vss sky130_fd_pr__res_high_po w=1 l=34.74
xr3 dac3 ref vss sky130_fd_pr__res_high_po w=1 l=72.44

* segment switches, each in its own well at its source
* Low-threshold PMOS devices stay well on down to the 1 V ladder foot. At 20 um each drops about
* 3 mV at tt, and the spread of that drop over corners moves the set-point 5 and 6 thresholds by
* under 0.4 %. Wider switches add channel charge and capacitance, which slow the settling.
xsw0 dac0 setpoint0 dac1 dac1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32
xsw1 dac1 setpoint1 dacx dacx sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32
xsw23a dacx setpoint2 dac2 dac2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32
xsw23b dacx setpoint3 dac2 dac2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32
xsw2 dac2 setpoint2 dac3 dac3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32
xsw3 dac3 setpoint3 ref ref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.800 as=5.800 pd=42.32 ps=42.32

* trim switches, half width because their segments are short
xst0a trim0 setpoint2 series0 dac1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16
xst0b series0 setpoint3 dac1 dac1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16
xst1a trim1 setpoint2 series1 dacx sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16
xst1b series1 setpoint3 dacx dacx sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16

* hysteresis switch, shorts the bottom segment while amp_high is set
* At the 1 V ladder foot each half alone is weak and drifts over corners, so both are kept.
* Stage2 is low exactly while amp_high is high, so it drives the PMOS half with no extra inverter.
xhysp hyst stage2 replica vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.160 as=1.160 pd=8.58 ps=8.58
xhys hyst amp_high replica vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* comparator input stage, 20 uA
* Low-threshold devices keep the pair saturated down to the 0.85 V input level of the slow corner.
* The average drives the diode side, so stage1 rises and stage2 falls when the amplitude is high.
xcinp stage1 ref ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcinn mirror average ctail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcloadp stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcloadn mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctail ctail ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator gain stage, 10 uA, balanced against the input load
xgainp stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgainn stage2 ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, held low while disabled
* Stage2 floats while disabled, which is harmless because enb opens the pull-up.
xnorp1 norm stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnorp2 amp_high enb norm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnorn1 amp_high stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnorn2 amp_high enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends peak_detector
