* Low-frequency noise of the tail current and the varactor bias
.param vdd=1.8
.param band=16
.param tail=18
.param vtune=0.9
.param common=1.8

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
vforce vtune 0 {vtune}

* both tank nodes held at the centre-tap voltage, the pair carrying the whole tail current into hsense
* The coil is left out, because its resistance would short the tail noise at these frequencies.
vhold hold 0 {common}
vsensep hold outp 0
vsensen hold outn 0
hsense sense 0 vhold -1

* bias generator and core
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd 0 vco_core

* loads of the absent blocks on the bias lines
rload_cp ibias_cp 0 20k
rload_cml ibias_cml 0 10k
rload_pd ibias_pd 0 20k

* estimated wire loads, 200 um of bias line at 0.1 fF/um
cw_ibias_vco ibias_vco 0 20f

* noise input, apart from the circuit
vinput input 0 0 ac 1
rinput input 0 1k

* Gmin stepping fails at -40 C with a bank switch on at zero drain-source voltage.
.options gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tail current
noise v(sense) vinput dec 5 1k 100meg
setplot noise1
wrdata noise_tail.data onoise_spectrum
setplot const

* varactor gate nodes, each group on its own bias tap
noise v(xvco.vgp1) vinput dec 5 1k 100meg
setplot noise3
wrdata noise_varactor_1.data onoise_spectrum
setplot const
noise v(xvco.vgp2) vinput dec 5 1k 100meg
setplot noise5
wrdata noise_varactor_2.data onoise_spectrum
setplot const
noise v(xvco.vgp3) vinput dec 5 1k 100meg
setplot noise7
wrdata noise_varactor_3.data onoise_spectrum
.endc
.end
