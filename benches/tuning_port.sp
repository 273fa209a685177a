* Tuning port of the oscillating core, a small step of vtune
* The script runs the deck twice side by side, with the step and with step=0, and reads the step's
* effect as the difference of the two runs.
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param icp=0
.param vtune=0.875
.param step=0.05
.param tstep=10n
.param tstop=170n
.param tmax=10p
.csparam tstop={tstop}
.csparam tmax={tmax}

* supplies, each centre tap through a 0 V source as in osc.sp
vdd vdd 0 {vdd}
vtail_sense vdd ct 0

* codes, static, pump disabled
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
ven_cp en_cp 0 0
vpreset preset 0 0
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vtail5 tail5 0 {vdd*floor(tail/32)}
vtail4 tail4 0 {vdd*(floor(tail/16)-2*floor(tail/32))}
vtail3 tail3 0 {vdd*(floor(tail/8)-2*floor(tail/16))}
vtail2 tail2 0 {vdd*(floor(tail/4)-2*floor(tail/8))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vsetpoint3 setpoint3 0 {vdd*floor(setpoint/8)}
vsetpoint2 setpoint2 0 {vdd*(floor(setpoint/4)-2*floor(setpoint/8))}
vsetpoint1 setpoint1 0 {vdd*(floor(setpoint/2)-2*floor(setpoint/4))}
vsetpoint0 setpoint0 0 {vdd*(setpoint-2*floor(setpoint/2))}
vicp1 icp1 0 {vdd*floor(icp/2)}
vicp0 icp0 0 {vdd*(icp-2*floor(icp/2))}

* oscillator with every block that loads its tank, its tuning port through a sense source
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xvco outp outn port band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd 0 vco_core
xcoil outp outn ct vdd 0 coil
xdiv2 outp outn en_vco divp divn ibias_cml vdd 0 cml_div2
xdivconv divp divn divclk en_vco vdd 0 cml_to_cmos
xclkconv outp outn clk_out en_vco vdd 0 cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd 0 peak_detector
vsense vtune port 0

* tuning nodes as in the loop, each on its filter and idle pump
* The varactors' second-harmonic current ripples vtune by about 0.1 V across the filter's C2 and the
* pump's output, which raises the tuning gain by about a third, so vtune is never held by a source
* alone. A source holds its level through 1 kOhm, far above C2's reactance at 6.4 GHz.
xlf vtune vdd filter_ground loop_filter
xcp 0 vdd 0 vdd en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd 0 charge_pump
cw_vtune vtune 0 15f

* steps of vtune to vtune + step in 20 ps; with step=0 the same corners hold vtune, so both runs
* take their steps at the same times
* The filter's ground moves with its source, so C1 keeps its charge and vtune steps at once.
vset hold 0 pwl(0 {vtune} {tstep} {vtune} {tstep+20p} {vtune+step})
rset hold vtune 1k
vfilter filter_ground 0 pwl(0 0 {tstep} 0 {tstep+20p} {step})

* loads of the absent blocks, TSPC clock input and PHY
cphy clk_out 0 100f
cdivclk_gate divclk 0 5f

* estimated wire loads, 200 um of tank line at 0.15 fF/um, 50 um of divider and bias lines at 0.1 fF/um
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_divp divp 0 5f
cw_divn divn 0 5f
cw_divclk divclk 0 5f
cw_ibias_vco ibias_vco 0 20f
cw_ibias_cp ibias_cp 0 20f
cw_ibias_cml ibias_cml 0 20f
cw_ibias_pd ibias_pd 0 20f
cw_vmid vmid 0 20f

* start-up kicks of about the settled tank charge, 0.9 pC in 35 ps
ikick outn outp pulse(0 25m 0 5p 5p 30p 1)

* Gmin stepping fails at -40 C with a bank switch on at zero drain-source voltage, so the
* operating point goes straight to source stepping.
.options method=trap gminsteps=0

* Steps of 10 ps, 31 a cycle, are enough because both runs share the trapezoidal rule's slowing, which
* the script removes from the settled frequency. The script fails a run that took over 2 % more time
* points than steps of tmax would give, so nearly every step of both is the largest. At ff against
* 6.25 ps steps the gain moved by 0.7 %, the port capacitance by 0.5 % and the margin by 0.1 degree,
* at 0.62 of the CPU time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vtune vsense#branch
tran $&tmax $&tstop 0 $&tmax
let time_points = length(time)
echo time_points = $&time_points
unlet time_points
linearize
wrdata port.data v(outp)-v(outn) i(vsense) v(vtune)
.endc
.end
