* Current-steering charge pump
.subckt charge_pump up upb dn dnb en preset icp1 icp0 vmid ibias vout vt_low vt_high vdd vss

* control inverters, minimum size
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xipresetp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xipresetn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiicp1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiicp1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiicp0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiicp0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias input, 20 uA into two units of the sink geometry, always on
xbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* reference amplifier, forces vmid across the reference resistor
xat atail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1 aload nref atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xa2 pg vmid atail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xal1 aload aload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xal2 pg aload vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference branch, two 10 uA units into fifteen 3 kOhm filter segments
xpref nref pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xrr1 nref rr1 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr9 rr8 rr9 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr14 rr13 rr14 vss sky130_fd_pr__res_high_po w=1 l=8.06
xrr15 rr14 vss vss sky130_fd_pr__res_high_po w=1 l=8.06

* mirror gate hold, 0.8 pF, sets the amplifier's dominant pole
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* copy into the sink mirror, eight units each side
* The copy's mismatch sets most of the up and down current mismatch, so it has twice
* the four units that the bias alone would need.
xpcopy ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=18.32 ps=22.9
xndiode ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9

* trim gates, passed from the mirror gate or parked at the rail
* The gates are static while a code is held, so one pass device a gate is enough, except
* on the source side. There pg sits about 0.9 V below vdd, which a PMOS alone no longer
* passes at ss and -40 C (code 3 gave 278 uA up against 450 uA down), so an NMOS is added.
xicp0pp pg0 icp0b pg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp0pn pg0 icp0 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp0po pg0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp0np ng0 icp0 ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp0no ng0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1pp pg1 icp1b pg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp1pn pg1 icp1 pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1po pg1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1np ng1 icp1 ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xicp1no ng1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up sources, 10 uA units of 4/1 um: 26 fixed, 9 on icp0, 18 on icp1
xupa pu pg vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=26 ad=15.08 as=16.24 pd=59.54 ps=64.12
xupb pu pg0 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=22.9 ps=22.9
xupc pu pg1 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=10.44 as=11.6 pd=41.22 ps=45.8

* down sinks, 10 uA units of 2/2 um in the same split
xdna nd ng vss vss sky130_fd_pr__nfet_01v8 w=52 l=2 nf=26 ad=7.54 as=8.12 pd=33.54 ps=36.12
xdnb nd ng0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=12.9 ps=12.9
xdnc nd ng1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=18 ad=5.22 as=5.8 pd=23.22 ps=25.8

* steering switches, wide enough to hold compliance at vdd - 0.4 V and 0.4 V
* The up pair is 28 um so that its drop leaves the up sources enough headroom with vout
* at 3 vdd/4, where a 14 um pair cost 6 ps of static phase error at ss.
* While en is low the pfd holds its reset, so both currents run into the dummy branch.
* The mirrors and the dummy buffer stay biased and the first pulse after enable is full.
xsuo vout upb pu vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
xsud dum up pu vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
xsdo vout dn nd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsdd dum dnb nd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate load twins, so that up, upb, dn and dnb see equal load and stay aligned
xtun dum up dum vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtubn dum upb dum vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtdp dum dn dum vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74
xtdbp dum dnb dum vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=15.16 ps=22.74

* dummy buffer, 2.5 uA input stage and 30 uA output stage
* The loads are LVT so that the input pair stays saturated with vout at 3 vdd/4. A dummy
* node that drifts off vout dumps charge from the source node into vout on every pulse
* (38 ps of error at tt with vout at 3 vdd/4 in the first cut). Near 3 vdd/4 the up sources
* lose compliance and the wide output device must source their deficit plus the sink.
xbt btail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1 bload dum btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xb2 bo1 vout btail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xbl1 bload bload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbl2 bo1 bload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbout dum bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=32 ad=9.28 as=9.86 pd=41.28 ps=43.86
xbsink dum ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrbz bo1 bz vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbc bz dum sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* The output stage sinks 30 uA. Near vdd/4 the sinks lose compliance, and the up excess plus
* the sources' mismatch (3 sigma) must stay below that, or the node rises off vout.
xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* preset gate to vmid, minimum size for low leakage
xprn vout preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprp vout presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window thresholds at vdd/4 and 3vdd/4, 100 kOhm a step
xrw1 vdd thi vss sky130_fd_pr__res_high_po w=0.35 l=105.4
xrw2 thi wmid vss sky130_fd_pr__res_high_po w=0.35 l=105.4
xrw3 wmid tlo vss sky130_fd_pr__res_high_po w=0.35 l=105.4
xrw4 tlo vss vss sky130_fd_pr__res_high_po w=0.35 l=105.4

* high comparator, nmos pair, 2.5 uA tail
xht htail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1 hload vout htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2 hout thi htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhl1 hload hload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhl2 hout hload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhg hc hout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs hc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* en low forces both flags low
xhoff hc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhip vt_high hc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhin vt_high hc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low comparator, pmos pair for the low common mode, biased from the pump gate
xlt ltail pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1 lload tlo ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 lout vout ltail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xll1 lload lload vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xll2 lout lload vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlg lc lout vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xls lc pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloff lout enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlip vt_low lc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlin vt_low lc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends charge_pump
