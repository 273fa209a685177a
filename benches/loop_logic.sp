* Whole loop on transistors under the control logic, one standby and its relock
.param vdd=1.8
.param band=13
.param tail=22
.param logic_delay=3.3311n
.param edge=50p
.param fast=100p
.param fast_cycles=240
.param fast_start=1n
.param ref_start=30n
.param exit=52.5n
.param timeout=1u
.param after=150n
.param noise=0.64u
.param hold=50p
.param step=6p
.param tstop={exit+timeout+after}
.csparam tstop={tstop}
.csparam step={step}
.csparam after={after}
.csparam half={vdd/2}

* supplies, the drivers on their own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* reset, enable and standby pins
* Standby is held from the start, so the logic parks in STANDBY once it has passed SETTLE.
vrst_n rst_n_src 0 pwl(0 0 {fast_start+fast/2} 0 {fast_start+fast/2+10p} {vdd})
venable enable_src 0 {vdd}
vstandby standby_src 0 pwl(0 {vdd} {exit-edge/2} {vdd} {exit+edge/2} 0)

* fast clock for the logic's wait for the bias, then the reference
* The logic counts 200 reference cycles (2 us) for the bias to start, too long a run on transistors.
* The bias starts settled from the operating point in its place, and the logic counts those cycles at
* 10 GHz, which ends well before the reference's first edge.
vfast fast_src 0 pulse(0 {vdd} {fast_start-5p} 10p 10p {fast/2-10p} {fast} {fast_cycles})
vrefsrc refsrc 0 pulse(0 {vdd} {ref_start-edge/2} {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
.include $ROOT/benches/clock_driver.spice
xrefdrive refin ref vdd_drive 0 clock_driver

* bias enable held through the logic's reset, so the operating point has the bias running
.param bias_hold={fast_start+logic_delay+5n}
vbias_hold bias_hold_src 0 pwl(0 {vdd} {bias_hold} {vdd} {bias_hold+10p} 0)

* register writes on the fast clock, then the state register read back for the record
* Band and tail override with the codes of the loop bench's tt characterisation, and recalibration
* stays enabled. Each write is held for one fast cycle from a falling edge.
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k+1))}
.param apb={fast_start+3.5*fast}
.subckt apb_bit out first=0 second=0 third=0 read=0 k=0
vbit out 0 pwl(0 0 {apb} 0 {apb+10p} {vdd*bit(first, k)} {apb+fast} {vdd*bit(first, k)}
+ {apb+fast+10p} {vdd*bit(second, k)} {apb+2*fast} {vdd*bit(second, k)} {apb+2*fast+10p} {vdd*bit(third, k)}
+ {apb+3*fast} {vdd*bit(third, k)} {apb+3*fast+10p} {vdd*bit(read, k)})
.ends apb_bit
xpsel psel_src apb_bit first=1 second=1 third=1 read=1
xpenable penable_src apb_bit first=1 second=1 third=1 read=0
xpwrite pwrite_src apb_bit first=1 second=1 third=1 read=0
xpaddr3 paddr3_src apb_bit first=5 second=6 third=0 read=8 k=3
xpaddr2 paddr2_src apb_bit first=5 second=6 third=0 read=8 k=2
xpaddr1 paddr1_src apb_bit first=5 second=6 third=0 read=8 k=1
xpaddr0 paddr0_src apb_bit first=5 second=6 third=0 read=8 k=0
xpwdata7 pwdata7_src apb_bit first={band} second={tail} third=7 k=7
xpwdata6 pwdata6_src apb_bit first={band} second={tail} third=7 k=6
xpwdata5 pwdata5_src apb_bit first={band} second={tail} third=7 k=5
xpwdata4 pwdata4_src apb_bit first={band} second={tail} third=7 k=4
xpwdata3 pwdata3_src apb_bit first={band} second={tail} third=7 k=3
xpwdata2 pwdata2_src apb_bit first={band} second={tail} third=7 k=2
xpwdata1 pwdata1_src apb_bit first={band} second={tail} third=7 k=1
xpwdata0 pwdata0_src apb_bit first={band} second={tail} third=7 k=0

* bridges into the logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)
aclock_in [fast_src ref] [d_fast d_ref] to_logic
aclock [d_fast d_ref] d_clk_ref or_gate
apins [rst_n_src enable_src standby_src fb amp_high vt_low vt_high near bias_hold_src] [d_rst_n d_enable d_standby d_fb_clk
+ d_amp_high d_vt_low d_vt_high d_near d_bias_hold] to_logic
aapb [psel_src penable_src pwrite_src paddr3_src paddr2_src paddr1_src paddr0_src pwdata7_src pwdata6_src pwdata5_src
+ pwdata4_src pwdata3_src pwdata2_src pwdata1_src pwdata0_src] [d_psel d_penable d_pwrite d_paddr3 d_paddr2 d_paddr1 d_paddr0
+ d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0] to_logic

* the logic, every output after the routed netlist's slowest clock-to-output delay
* The library takes one vector each way, in the order of the ports in its generated header, and
* each bus goes most significant bit first.
.model control d_cosim(simulation="$ROOT/build/loop-logic/dratank_ctrl.so" delay={logic_delay})
alogic [d_clk_ref d_rst_n d_fb_clk d_enable d_standby d_amp_high d_vt_low d_vt_high d_near d_psel d_penable d_pwrite
+ d_paddr3 d_paddr2 d_paddr1 d_paddr0 d_pwdata7 d_pwdata6 d_pwdata5 d_pwdata4 d_pwdata3 d_pwdata2 d_pwdata1 d_pwdata0]
+ [d_band4 d_band3 d_band2 d_band1 d_band0 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0
+ d_setpoint3 d_setpoint2 d_setpoint1 d_setpoint0 d_icp1 d_icp0 d_bias_en d_vco_en d_div_rstb d_cp_en d_vtune_preset
+ d_locked d_relock_ready d_lol d_cal_fail d_prdata7 d_prdata6 d_prdata5 d_prdata4 d_prdata3 d_prdata2 d_prdata1 d_prdata0
+ d_pready] control
abias [d_bias_en d_bias_hold] d_bias_pin or_gate

* outputs to the pins, each through a driver of kit devices with the loop bench's edges
.model to_pin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={edge} t_fall={edge})
apin_codes [d_band4 d_band3 d_band2 d_band1 d_band0 d_tail5 d_tail4 d_tail3 d_tail2 d_tail1 d_tail0
+ d_setpoint3 d_setpoint2 d_setpoint1 d_setpoint0 d_icp1 d_icp0] [band4_src band3_src band2_src band1_src band0_src
+ tail5_src tail4_src tail3_src tail2_src tail1_src tail0_src setpoint3_src setpoint2_src setpoint1_src setpoint0_src
+ icp1_src icp0_src] to_pin
apin_enables [d_bias_pin d_vco_en d_div_rstb d_cp_en d_vtune_preset] [en_bias_src en_vco_src rstb_src en_cp_src
+ preset_src] to_pin
xband4_drive band4_src band4 vdd_drive 0 clock_driver
xband3_drive band3_src band3 vdd_drive 0 clock_driver
xband2_drive band2_src band2 vdd_drive 0 clock_driver
xband1_drive band1_src band1 vdd_drive 0 clock_driver
xband0_drive band0_src band0 vdd_drive 0 clock_driver
xtail5_drive tail5_src tail5 vdd_drive 0 clock_driver
xtail4_drive tail4_src tail4 vdd_drive 0 clock_driver
xtail3_drive tail3_src tail3 vdd_drive 0 clock_driver
xtail2_drive tail2_src tail2 vdd_drive 0 clock_driver
xtail1_drive tail1_src tail1 vdd_drive 0 clock_driver
xtail0_drive tail0_src tail0 vdd_drive 0 clock_driver
xsetpoint3_drive setpoint3_src setpoint3 vdd_drive 0 clock_driver
xsetpoint2_drive setpoint2_src setpoint2 vdd_drive 0 clock_driver
xsetpoint1_drive setpoint1_src setpoint1 vdd_drive 0 clock_driver
xsetpoint0_drive setpoint0_src setpoint0 vdd_drive 0 clock_driver
xicp1_drive icp1_src icp1 vdd_drive 0 clock_driver
xicp0_drive icp0_src icp0 vdd_drive 0 clock_driver
xen_bias_drive en_bias_src en_bias vdd_drive 0 clock_driver
xen_vco_drive en_vco_src en_vco vdd_drive 0 clock_driver
xrstb_drive rstb_src rstb vdd_drive 0 clock_driver
xen_cp_drive en_cp_src en_cp vdd_drive 0 clock_driver
xpreset_drive preset_src preset vdd_drive 0 clock_driver

* status and state for the record, 0 or 1 V
.model to_probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
aprobe [d_locked d_relock_ready d_lol d_cal_fail d_prdata2 d_prdata1 d_prdata0] [locked relock_ready lol cal_fail
+ state2 state1 state0] to_probe

* the whole loop, with its PHY load
.include $ROOT/spice/dratank.spice
xdut ref clk_out fb vtune outp outn en_bias en_vco en_cp rstb preset band4 band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 setpoint3 setpoint2 setpoint1 setpoint0 icp1 icp0 amp_high vt_low vt_high near vdd 0 dratank
cphy clk_out 0 100f

* tank noise, the start of the oscillator at the wake
* ngspice has no noise in a transient. As in the standby exit deck, this white current stands for
* the tank's thermal noise (4kT/Rp, Rp about 410 Ohm), a value held 50 ps, and runs all the time
* because a kick at the enable dies out before the tail mirror has charged.
itank_noise outn outp dc 0 trrandom(2 {hold} 0 {noise} 0)

* vtune at the preset
.ic v(vtune)={vdd/2} v(xdut.xlf.zero)={vdd/2}
* The same truncation-error control as the loop deck, whose step collapsed at the pump's code change.
.options method=trap trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fb vtune rstb en_cp preset en_vco icp1 icp0 standby_src near relock_ready locked lol cal_fail state2 state1 state0

* run until relock_ready rises, then for the record after it, or to the end of the time-out
stop when v(relock_ready) > 0.5
tran $&step $&tstop 0 $&step
let ready_stop = time[length(time) - 1]
if ready_stop < tstop
  let until = ready_stop + after
  delete all
  stop when time > $&until
  resume
end

wrdata loop_logic.data ref fb vtune rstb en_cp preset en_vco icp1 icp0 standby_src near relock_ready locked lol cal_fail
+ state2 state1 state0
let run_end_ns = time[length(time) - 1] * 1e9
echo run_end_ns = $&run_end_ns
.endc
.end
