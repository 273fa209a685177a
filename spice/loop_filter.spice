* Second-order loop filter
.subckt loop_filter vtune vdd vss

* series resistor, 27 kOhm as nine 3 kOhm segments matched to the pump reference
xr1 vtune r1 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ 3 kOhm segment, wide for matching
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1
xr9 r8 zero vss sky130_fd_pr__res_high_po w=1 l=8.06  $ as xr1

* integrating capacitor, 8.8 pF in four plates, bottom plate to vss
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02  $ zero near 0.67 MHz with the 27 kOhm
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02  $ as xc1a
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02  $ as xc1a
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02  $ as xc1a

* ripple capacitor, about 100 fF
* The oscillating core's tuning port (0.55 to 0.8 pF) and the pump output make up most of C2. A plate
* of 20 fF raised the ff margin by about a degree but took model_agreement at ss past its row
* (doc/attempts/phase_margin_fast.rst).
xc2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ about 100 fF, the plate with which model_agreement holds at ss

.ends loop_filter
