* Dratank clock PLL
.subckt dratank ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset
+ band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd vss

* bias
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd vss bias_gen

* phase detector, pump and filter
xpfd ref fb en_cp up upb dn dnb vdd vss pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd vss charge_pump
xlf vtune vdd vss loop_filter
xlock ref up dn en_cp near vdd vss lock_detect

* oscillator and coil
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd vss vco_core
xcoil outp outn vdd vdd vss coil

* feedback divider
xdiv2 outp outn en_vco divp divn ibias_cml vdd vss cml_div2
xdivconv divp divn divclk en_vco vdd vss cml_to_cmos
xretime ref rstb rstb_ref vdd vss ref_retime
xdiv16 divclk rstb_ref fb vdd vss tspc_div16

* clock output and amplitude detector
xclkconv outp outn clk_out en_vco vdd vss cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd vss peak_detector

* estimated wire loads, removed from a net once its blocks are drawn
* Tank lines are 4 um wide on the upper metals at 0.15 fF/um, other nets 0.1 fF/um.
cw_outp outp vss 30f  $ 200 um, core to coil, divider, clock converter and detector
cw_outn outn vss 30f  $ 200 um
cw_divp divp vss 5f  $ 50 um, divider to converter
cw_divn divn vss 5f  $ 50 um
cw_divclk divclk vss 5f  $ 50 um, converter to TSPC
cw_fb fb vss 15f  $ 150 um, TSPC to PFD and logic
cw_ref ref vss 15f  $ 150 um, reference pin to PFD
cw_up up vss 3f  $ 30 um, PFD to pump
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vtune vtune vss 15f  $ 150 um, pump to filter and oscillator
cw_ibias_vco ibias_vco vss 20f  $ 200 um from the bias generator
cw_ibias_cp ibias_cp vss 20f
cw_ibias_cml ibias_cml vss 20f
cw_ibias_pd ibias_pd vss 20f
cw_vmid vmid vss 20f  $ 200 um, bias generator to pump
cw_amp_high amp_high vss 10f  $ 100 um to the logic
cw_vt_low vt_low vss 10f
cw_vt_high vt_high vss 10f
cw_near near vss 10f
cw_en_cp en_cp vss 10f  $ 100 um from the logic
cw_icp1 icp1 vss 10f  $ 100 um from the logic
cw_icp0 icp0 vss 10f
cw_rstb rstb vss 10f
cw_rstb_ref rstb_ref vss 10f  $ 100 um, retiming flop to TSPC
cw_preset preset vss 10f
.ends dratank
