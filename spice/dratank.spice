* Dratank clock PLL
.subckt dratank ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset
+ band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high vdd vss

* bias
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd vss bias_gen

* phase detector, pump and filter
xpfd ref fb en_cp up upb dn dnb vdd vss pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd vss charge_pump
xlf vtune vdd vss loop_filter

* oscillator and coil
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd vss vco_core
xcoil outp outn vdd vdd vss coil

* feedback divider
xdiv2 outp outn en_vco divp divn ibias_cml vdd vss cml_div2
xdivconv divp divn divclk en_vco vdd vss cml_to_cmos
xdiv16 divclk rstb fb vdd vss tspc_div16

* clock output and amplitude detector
xclkconv outp outn clk_out en_vco vdd vss cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd vss peak_detector

* estimated wire loads
cw_vtune vtune vss 10f
cw_fb fb vss 5f
cw_divclk divclk vss 5f
cw_ref ref vss 5f
.ends dratank
