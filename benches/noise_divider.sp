* Noise of the feedback and output edges at their switching points
.param vdd=1.8
.param latch_common={vdd-0.25}
.param latch_steer=0.3
.csparam half={vdd/2}
.csparam sweep_low={0.3*vdd}
.csparam sweep_high={0.7*vdd}

* supplies
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}

* static inputs, the tank's DC level on the AC-coupled clock inputs
ven en 0 {vdd}
vrstb_run rstb_run 0 pwl(0 0 1n 0 1.05n {vdd})
vtank tank 0 {vdd}

* converter, self-biased at its switching point through its feedback resistors
xconv tank tank clk_out en vdd 0 cml_to_cmos
cphy clk_out 0 100f

* divider latch in its sampling phase, its clock pairs steered about their bias and its data inputs balanced
* The data inputs sit at the divider's output common mode, half its 0.5 V swing below vdd.
xbias en ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xlatch tank tank en divp divn ibias_cml vdd 0 cml_div2
eclockp xlatch.clkp steer_high ibias_cml 0 1
vsteer_high steer_high 0 {latch_steer}
eclockn xlatch.clkn steer_low ibias_cml 0 1
vsteer_low steer_low 0 {-latch_steer}
vdivp divp 0 {latch_common}
vdivn divn 0 {latch_common}
rload_vco ibias_vco 0 10k
rload_cp ibias_cp 0 20k
rload_pd ibias_pd 0 20k

* TSPC output inverter with its input held, swept to its switching point
* The divider is held in reset, so that every dynamic node has a DC path.
xhold tank 0 fb_hold vdd 0 tspc_div16
vx4 xhold.x4 0 {vdd/2}
cfb_hold fb_hold 0 8f

* TSPC dividing a 1.6 GHz clock, for the slope of the same inverter
vclock clock 0 pulse(0 {vdd} 0 50p 50p 262.5p 625p)
rclock clock clockin 50
xclockdrive clockin divclk vdd_drive 0 clock_driver
xrun divclk rstb_run fb vdd 0 tspc_div16

* PFD input gate
cpfd_gate fb 0 3f

* estimated wire loads at 0.1 fF/um, 50 um of divider and feedback line and 200 um of bias line
cw_divclk divclk 0 5f
cw_fb fb 0 5f
cw_ibias_cml ibias_cml 0 20f

* noise input, apart from the circuit
vinput input 0 0 ac 1
rinput input 0 1k

.include $ROOT/benches/clock_driver.spice
.options method=trap gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* converter input inverter
noise v(xconv.ap) vinput dec 5 10meg 100g
setplot noise1
wrdata noise_converter.data onoise_spectrum
setplot const

* divider latch, differential
noise v(xlatch.mp,xlatch.mn) vinput dec 5 10meg 100g
setplot noise3
wrdata noise_latch.data onoise_spectrum
setplot const

* TSPC output inverter
dc vx4 $&sweep_low $&sweep_high 5m
meas dc trip when v(xhold.xb)=half
print trip
alter vx4 dc = $&trip
noise v(xhold.xb) vinput dec 5 10meg 100g
setplot noise5
wrdata noise_gate.data onoise_spectrum
setplot const

* first output edge, about six nanoseconds after the release
tran 5p 8n 0 5p
wrdata noise_divider_edges.data v(xrun.xb)
.endc
.end
