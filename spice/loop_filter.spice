* Second-order loop filter
.subckt loop_filter vtune vdd vss

* series resistor, 27 kOhm as nine 3 kOhm segments matched to the pump reference
xr1 vtune r1 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=8.06
xr9 r8 zero vss sky130_fd_pr__res_high_po w=1 l=8.06

* integrating capacitor, 8.8 pF in four plates, bottom plate to vss
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02

* ripple capacitor, 385 fF
* The pump output (20 fF) and the oscillator input (275 fF at vmid) make up the 0.68 pF on vtune.
xc2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=13.72 l=13.72

.ends loop_filter
