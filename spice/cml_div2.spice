* CML divide-by-two
.subckt cml_div2 inp inn en outp outn ibias vdd vss

* enable inverter
Xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias diode under a level-shift resistor
* The resistor lifts the ibias pin by about 0.25 V above the diode, and that pin sets the
* clock common mode, so the tails keep about 0.3 V of headroom and the pin stays below vdd - 0.4 V.
Xrshift ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=4.5
Xmdio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* tail switch, shorts the diode so both tails turn off
Xmoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling, clock common mode
* The tank sits at vdd, which leaves a stacked latch no headroom, so the clocks are
* AC-coupled and re-biased. Each coupling cap is about 3.5 times its clock gate load.
Xccp inp clkp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xccn inn clkn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
Xrclkp ibias clkp vss sky130_fd_pr__res_high_po w=0.35 l=21.6
Xrclkn ibias clkn vss sky130_fd_pr__res_high_po w=0.35 l=21.6

* The master's outn load is 3 % longer than its twin. A perfectly symmetric divider under a
* purely differential clock can sit at its balance point forever in simulation, and this
* offset of about 15 mV makes it start the same way every time.

* master latch loads, 1.7 kOhm for about 0.45 V swing
Xrlmp vdd mp vss sky130_fd_pr__res_high_po w=2 l=9.2
Xrlmn vdd mn vss sky130_fd_pr__res_high_po w=2 l=9.476
* master sampling and hold pairs, LVT and wide for headroom under a 1.8 V stack
Xmmsp mn outn msamp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmmsn mp outp msamp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmmhp mp mn mhold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmmhn mn mp mhold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* master clock pair, wide for a low overdrive so that it steers at small swing
Xmmcs msamp clkp mtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmmch mhold clkn mtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* master tail, six times the bias diode
Xmmt mtail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=4.06 as=4.06 pd=32.06 ps=32.06

* slave latch loads, 1.7 kOhm for about 0.45 V swing
Xrlsp vdd outp vss sky130_fd_pr__res_high_po w=2 l=9.2
Xrlsn vdd outn vss sky130_fd_pr__res_high_po w=2 l=9.2
* slave sampling and hold pairs, LVT and wide for headroom under a 1.8 V stack
Xmssp outn mp ssamp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmssn outp mn ssamp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmshp outp outn shold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmshn outn outp shold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* slave clock pair, wide for a low overdrive so that it steers at small swing
Xmscs ssamp clkn stail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmsch shold clkp stail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* slave tail, six times the bias diode
Xmst stail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=4.06 as=4.06 pd=32.06 ps=32.06

.ends cml_div2
