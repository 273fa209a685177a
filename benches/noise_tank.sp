* Noise of the loaded tank at bias points along the oscillation cycle
.param vdd=1.8
.param band=16
.param tail=18
.param setpoint=5
.param vtune=0.9
.param common=1.8
.param amplitude=0.8
.param phases=12
.param carrier=3.2g
.csparam common={common}
.csparam amplitude={amplitude}
.csparam phases={phases}
.csparam carrier={carrier}

* supplies
vdd vdd 0 {vdd}

* codes, static
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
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
vforce vtune 0 {vtune}

* tank nodes held at one point of the cycle, the outp current read through hsense
vholdp holdp 0 {common}
vsensep holdp outp 0
vholdn outn 0 {common}
hsense sense 0 vsensep 1

* oscillator with every block that loads its tank
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd 0 vco_core
xcoil outp outn vdd vdd 0 coil
xdiv2 outp outn en_vco divp divn ibias_cml vdd 0 cml_div2
xdivconv divp divn divclk en_vco vdd 0 cml_to_cmos
xclkconv outp outn clk_out en_vco vdd 0 cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd 0 peak_detector

* loads of the absent blocks, TSPC clock input, PHY and pump bias
cphy clk_out 0 100f
cdivclk_gate divclk 0 5f
rcp_bias ibias_cp 0 20k

* estimated wire loads, 200 um of tank line at 0.15 fF/um, 50 um of divider line and 200 um of bias line at 0.1 fF/um
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_divp divp 0 5f
cw_divn divn 0 5f
cw_divclk divclk 0 5f
cw_ibias_vco ibias_vco 0 20f
cw_ibias_cml ibias_cml 0 20f
cw_ibias_pd ibias_pd 0 20f

* noise input, apart from the circuit
vinput input 0 0 ac 1
rinput input 0 1k

* Gmin stepping fails at -40 C with a bank switch on at zero drain-source voltage.
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step through the cycle, the differential voltage amplitude*sin(theta) from the rising zero crossing
let k = 0
let runs = 0
while k < phases
  let theta = 2*pi*k/phases
  let held_p = common + amplitude/2*sin(theta)
  let held_n = common - amplitude/2*sin(theta)
  alter vholdp dc = $&held_p
  alter vholdn dc = $&held_n

  * white part at the carrier, two points so that the run makes its summary plot as the others do
  let carrier_high = carrier*1.01
  noise v(sense) vinput lin 2 $&carrier $&carrier_high 1
  let runs = runs + 2
  let spectra = runs - 1
  setplot noise{$&spectra}
  set file = noise_tank_{$&k}_carrier.data
  wrdata $file all
  setplot const

  * flicker part
  noise v(sense) vinput dec 2 10k 10meg 1
  let runs = runs + 2
  let spectra = runs - 1
  setplot noise{$&spectra}
  set file = noise_tank_{$&k}_low.data
  wrdata $file all
  setplot const
  let k = k + 1
end
.endc
.end
