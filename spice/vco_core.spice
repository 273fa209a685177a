* LC oscillator core
.subckt vco_core outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en ibias vdd vss

* cross-coupled pair
Xm_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32  $ LVT for gm at 1.5 mA, no wider so the triode load stays light
Xm_pair_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=16.74 ps=22.32  $ twin of Xm_pair_p

* enable
* The mirror gates stay on the bias line in standby, and en opens the tail path instead.
Xc_tail tail vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF on the tail, which brings the K_TAIL null back near the 0.8 V set point
Xm_en tail en tsum vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=29 as=30.45 pd=110 ps=115.8  $ tail path, 10 mA at a drop of about 0.1 V

* tail DAC, 150 uA units whose gates never leave the bias line
* A series switch joins each group's drain to the tail or cuts it, so the DAC draws the tail's own
* current and no more. Bits 0 to 2 are binary groups of 1, 2 and 4 units, and the three high bits
* are decoded into seven segments of 8 units, so a carry moves 7 units out and 8 in. Every switch
* driver turns its switch on fast and off slowly, so at a carry the arriving units reach the tail
* before the leaving ones let go and the tail current never dips.
Xm_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58  $ 50 uA reference, L of 1 um, far above minimum, for low flicker noise
Xm_floor mf ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=42.3 ps=42.3  $ 0.5 mA always on, so code 0 is a defined floor
Xm_floor_c tsum vdd mf vss sky130_fd_pr__nfet_01v8 w=13.3 l=0.15 nf=1 ad=1.929 as=1.929 pd=15.3 ps=15.3  $ cascode at the switches' density, so the floor sees their drain voltage
Xm_unit0 m0 ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=1 ad=2.61 as=2.61 pd=20 ps=20  $ 1 unit of 18/1, bit weight of 0.15 mA
Xm_switch0 tsum s0 m0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ 4 um a unit, in triode at the tail's headroom
Xi_a0p tailb0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ first stage to the switch
Xi_a0n tailb0 tail0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ as wide as the pfet, so an arriving bit's switch turns on early
Xi_s0p s0 tailb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ sized to the switch gate
Xi_s0n s0 tailb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving bit's switch turns off late
Xm_unit1 m1 ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=2 ad=5.22 as=5.22 pd=40 ps=40  $ 2 units of 18/1, bit weight of 0.3 mA
Xm_switch1 tsum s1 m1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=1.16 as=1.16 pd=10 ps=10  $ 4 um a unit, in triode at the tail's headroom
Xi_a1p tailb1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ first stage to the switch
Xi_a1n tailb1 tail1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ as wide as the pfet, so an arriving bit's switch turns on early
Xi_s1p s1 tailb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ sized to the switch gate
Xi_s1n s1 tailb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving bit's switch turns off late
Xm_unit2 m2 ibias vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=4 ad=10.44 as=10.44 pd=80 ps=80  $ 4 units of 18/1, bit weight of 0.6 mA
Xm_switch2 tsum s2 m2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=2.32 as=2.32 pd=18 ps=18  $ 4 um a unit, in triode at the tail's headroom
Xi_a2p tailb2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ first stage to the switch
Xi_a2n tailb2 tail2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ as wide as the pfet, so an arriving bit's switch turns on early
Xi_s2p s2 tailb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ sized to the switch gate
Xi_s2n s2 tailb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving bit's switch turns off late

* segments of the three high bits, each on when the code's top three bits reach its number
* Each decoder gate gives the segment's complement, so the switch driver keeps the binary bits' skew.
* Its pull-down turns the segment on and is at least as strong as a 1 um nfet. Its pull-up turns
* the segment off, where slow is wanted.
Xm_seg1 mh1 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh1 tsum sh1 mh1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_1p1 hb1 tail5 hb1_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ nor3, on from code 8, series pull-up, slow off is wanted
Xd_1p2 hb1_p1 tail4 hb1_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_1p3 hb1_p2 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_1n1 hb1 tail5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-down, 1 um
Xd_1n2 hb1 tail4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-down, 1 um
Xd_1n3 hb1 tail3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-down, 1 um
Xi_h1p sh1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h1n sh1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg2 mh2 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh2 tsum sh2 mh2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_2p1 hb2 tail5 hb2_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ nor2, on from code 16, series pull-up, slow off is wanted
Xd_2p2 hb2_p1 tail4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_2n1 hb2 tail5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-down, 1 um
Xd_2n2 hb2 tail4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-down, 1 um
Xi_h2p sh2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h2n sh2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg3 mh3 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh3 tsum sh3 mh3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_3p1 hb3 tail5 hb3_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ aoi21, on from code 24, pull-up of tail5 in series with tail4 or tail3
Xd_3p2 hb3_p1 tail4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_3p3 hb3 tail5 hb3_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ second branch of the tail5 pull-up
Xd_3p4 hb3_p2 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_3n1 hb3 tail5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ as wide as the series pair, so the gate's nfets share one diffusion
Xd_3n2 hb3 tail4 hb3_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xd_3n3 hb3_n1 tail3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xi_h3p sh3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h3n sh3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg4 mh4 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh4 tsum sh4 mh4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_4p1 hb4 tail5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ inverter, on from code 32, pull-up
Xd_4n1 hb4 tail5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ pull-down, 1 um
Xi_h4p sh4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h4n sh4 hb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg5 mh5 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh5 tsum sh5 mh5 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_5p1 hb5 tail5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ oai21, on from code 40, parallel pull-up
Xd_5p2 hb5 tail4 hb5_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ pull-up of tail4 and tail3 in series
Xd_5p3 hb5_p1 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ series pull-up
Xd_5n1 hb5 tail5 hb5_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ pull-down of tail5 in series with tail4 or tail3
Xd_5n2 hb5_n1 tail4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xd_5n3 hb5 tail5 hb5_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ second branch of the tail5 pull-down
Xd_5n4 hb5_n2 tail3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xi_h5p sh5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h5n sh5 hb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg6 mh6 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh6 tsum sh6 mh6 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_6p1 hb6 tail5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ nand2, on from code 48, parallel pull-up
Xd_6p2 hb6 tail4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-up
Xd_6n1 hb6 tail5 hb6_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xd_6n2 hb6_n1 tail4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.29 as=0.29 pd=4 ps=4  $ two in series, twice as wide
Xi_h6p sh6 hb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h6n sh6 hb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late
Xm_seg7 mh7 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=160 ps=160  $ segment of 8 units of 18/1, 1.2 mA
Xm_switchh7 tsum sh7 mh7 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=4.64 pd=36 ps=36  $ 4 um a unit, in triode at the tail's headroom
Xd_7p1 hb7 tail5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ nand3, on from code 56, parallel pull-up
Xd_7p2 hb7 tail4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-up
Xd_7p3 hb7 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.145 as=0.145 pd=3 ps=3  $ parallel pull-up
Xd_7n1 hb7 tail5 hb7_n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.435 pd=5 ps=5  $ three in series, three times as wide
Xd_7n2 hb7_n1 tail4 hb7_n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.435 pd=5 ps=5  $ three in series, three times as wide
Xd_7n3 hb7_n2 tail3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.435 as=0.435 pd=5 ps=5  $ three in series, three times as wide
Xi_h7p sh7 hb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.58 as=0.58 pd=6 ps=6  $ sized to the switch gate
Xi_h7n sh7 hb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.0609 as=0.0609 pd=2.42 ps=2.42  $ long and narrow, so a leaving segment's switch turns off late

* varactor bias divider
Xr_div0 vdd vb3 vss sky130_fd_pr__res_high_po w=0.35 l=4.98  $ about 30 uA, taps at 0.36, 0.64, 0.92 of vdd
Xr_div1 vb3 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=16.68  $ sets its tap
Xr_div2 vb2 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=16.68  $ sets its tap
Xr_div3 vb1 vdiv vss sky130_fd_pr__res_high_po w=0.35 l=21.66  $ sets its tap
* The divider follows the bias line, not en, so the taps stay put through a standby and fall only
* when the bias core is off. Four switches keep the drop near 8 mV at the bias line's 0.7 V.
Xm_div0 vdiv ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ one of four, about 1.1 kOhm each at the bias line's gate voltage
Xm_div1 vdiv ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ as Xm_div0
Xm_div2 vdiv ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ as Xm_div0
Xm_div3 vdiv ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ as Xm_div0

* varactor groups, staggered bias to flatten the tuning gain
* Seven, six and seven a side keep 1.13 band steps of reach each side of vmid at ss on the
* extracted core, whose gate-node wiring takes part of each group's swing.
* The outer groups carry one varactor more than the middle one, which holds the gain near
* the window ends at ss.
Xc_couplep1 outp vgp1 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ about 3.5 times the group maximum, so the tank sees most of its swing
Xvarp1_0 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ short gate, the kit model loses Q fast with length
Xvarp1_1 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp1_2 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp1_3 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp1_4 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp1_5 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp1_6 vgp1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gatep1 vgp1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kOhm, light load on the tank
Xc_couplen1 outn vgn1 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ coupling, as group 1
Xvarn1_0 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_1 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_2 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_3 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_4 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_5 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn1_6 vgn1 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gaten1 vgn1 vb1 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1
Xc_couplep2 outp vgp2 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ coupling, as group 1
Xvarp2_0 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp2_1 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp2_2 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp2_3 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp2_4 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp2_5 vgp2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gatep2 vgp2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1
Xc_couplen2 outn vgn2 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ coupling, as group 1
Xvarn2_0 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn2_1 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn2_2 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn2_3 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn2_4 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn2_5 vgn2 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gaten2 vgn2 vb2 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1
Xc_couplep3 outp vgp3 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ coupling, as group 1
Xvarp3_0 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_1 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_2 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_3 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_4 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_5 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp3_6 vgp3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gatep3 vgp3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1
Xc_couplen3 outn vgn3 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ coupling, as group 1
Xvarn3_0 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_1 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_2 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_3 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_4 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_5 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn3_6 vgn3 vtune vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gaten3 vgn3 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1

* amplitude compensation group, off the tuning line
* The tuning groups turn a larger swing into a lower frequency. This group sits 0.28 vdd into
* accumulation between two fixed taps, turns it into a higher one, and so holds the K_TAIL null
* near the 0.80 V set point.
Xc_couplep4 outp vgp4 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ about five times the group maximum
Xvarp4_0 vgp4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ four units put the null near 0.8 V at tt, five at 0.9 V
Xvarp4_1 vgp4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp4_2 vgp4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarp4_3 vgp4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gatep4 vgp4 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1
Xc_couplen4 outn vgn4 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ as Xc_couplep4
Xvarn4_0 vgn4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn4_1 vgn4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn4_2 vgn4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xvarn4_3 vgn4 vb2 vss sky130_fd_pr__cap_var_lvt w=9 l=0.25  $ unit varactor
Xr_gaten4 vgn4 vb3 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ gate bias, as group 1

* binary capacitor bank
Xi_band0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ logic inverter, small
Xi_band0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08  $ logic inverter, small
Xc_bankp0_0 outp sp0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ unit of about 34 fF, 0.7 % of frequency a step at 3.2 GHz
Xc_bankn0_0 outn sn0 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 0 unit
Xm_sw0 sp0 band0 sn0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58  $ 6 um a unit, on resistance far below the unit reactance
Xr_bankp0 sp0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch nodes sit at vss when on and at vdd when off
Xr_bankn0 sn0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xi_band1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ logic inverter, small
Xi_band1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08  $ logic inverter, small
Xc_bankp1_0 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 1 unit
Xc_bankn1_0 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 1 unit
Xc_bankp1_1 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 1 unit
Xc_bankn1_1 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 1 unit
Xm_sw1 sp1 band1 sn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.58 ps=13.16  $ 6 um a unit, as bit 0
Xr_bankp1 sp1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xr_bankn1 sn1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xi_band2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ logic inverter, small
Xi_band2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08  $ logic inverter, small
Xc_bankp2_0 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankn2_0 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankp2_1 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankn2_1 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankp2_2 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankn2_2 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankp2_3 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xc_bankn2_3 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 2 unit
Xm_sw2 sp2 band2 sn2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=13.16 ps=19.74  $ 6 um a unit, as bit 0
Xr_bankp2 sp2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xr_bankn2 sn2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xi_band3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ logic inverter, small
Xi_band3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08  $ logic inverter, small
Xc_bankp3_0 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_0 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_1 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_1 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_2 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_2 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_3 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_4 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_4 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_5 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_5 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_6 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_6 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankp3_7 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xc_bankn3_7 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 3 unit
Xm_sw3 sp3 band3 sn3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=26.32 ps=32.9  $ 6 um a unit, as bit 0
Xr_bankp3 sp3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xr_bankn3 sn3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xi_band4p bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ logic inverter, small
Xi_band4n bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08  $ logic inverter, small
Xc_bankp4_0 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_0 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_1 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_1 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_2 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_2 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_3 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_3 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_4 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_4 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_5 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_5 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_6 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_6 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_7 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_7 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_8 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_8 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_9 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_9 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_10 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_10 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_11 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_11 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_12 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_12 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_13 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_13 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_14 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_14 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankp4_15 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xc_bankn4_15 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95  $ bit 4 unit
Xm_sw4 sp4 band4 sn4 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=52.64 ps=59.22  $ 6 um a unit, as bit 0
Xr_bankp4 sp4 bandb4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0
Xr_bankn4 sn4 bandb4 vss sky130_fd_pr__res_high_po w=0.35 l=50  $ switch node bias, as bit 0

* fixed tank capacitance
* Sized on the extracted core, so that the lowest edge at ff and the highest at ss keep equal
* margins to their limits.
Xc_fixed0 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 0.70 pF in four squares, sized so both band edges keep equal margin
Xc_fixed1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ as Xc_fixed0
Xc_fixed2 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ turned over, so each side carries two bottom plates
Xc_fixed3 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ as Xc_fixed2

.ends vco_core
