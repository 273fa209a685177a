* Tail-code step and back on the loaded oscillator, with the divider chain running
.param vdd=1.8
.param band=16
.param c0=23
.param c1=24
.param setpoint=5
.param vtune=0.9
.param t0=25n
.param seg=20n
.param edge=50p
.param step=10p
.param tstop={t0+2*seg}
.csparam tstop={tstop}
.csparam step={step}
.csparam t0={t0}
.csparam seg={seg}
.csparam tsettle={t0-10n}

* supplies, the centre tap through its own source so the tail current can be read
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vtail_sense vdd ct 0

* codes, static
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vsetpoint3 setpoint3 0 {vdd*floor(setpoint/8)}
vsetpoint2 setpoint2 0 {vdd*(floor(setpoint/4)-2*floor(setpoint/8))}
vsetpoint1 setpoint1 0 {vdd*(floor(setpoint/2)-2*floor(setpoint/4))}
vsetpoint0 setpoint0 0 {vdd*(setpoint-2*floor(setpoint/2))}

* tail code steps, from c0 to c1 at t0 and back at t0+seg
* Each bit reaches its pin through a driver of kit devices, as the logic's outputs will.
.func bit(code,k) {vdd*(floor(code/2**k)-2*floor(code/2**(k+1)))}
.include $ROOT/benches/clock_driver.spice
vtail5_src tail5_src 0 pwl(0 {bit(c0,5)} {t0} {bit(c0,5)} {t0+edge} {bit(c1,5)}
+ {t0+seg} {bit(c1,5)} {t0+seg+edge} {bit(c0,5)})
vtail4_src tail4_src 0 pwl(0 {bit(c0,4)} {t0} {bit(c0,4)} {t0+edge} {bit(c1,4)}
+ {t0+seg} {bit(c1,4)} {t0+seg+edge} {bit(c0,4)})
vtail3_src tail3_src 0 pwl(0 {bit(c0,3)} {t0} {bit(c0,3)} {t0+edge} {bit(c1,3)}
+ {t0+seg} {bit(c1,3)} {t0+seg+edge} {bit(c0,3)})
vtail2_src tail2_src 0 pwl(0 {bit(c0,2)} {t0} {bit(c0,2)} {t0+edge} {bit(c1,2)}
+ {t0+seg} {bit(c1,2)} {t0+seg+edge} {bit(c0,2)})
vtail1_src tail1_src 0 pwl(0 {bit(c0,1)} {t0} {bit(c0,1)} {t0+edge} {bit(c1,1)}
+ {t0+seg} {bit(c1,1)} {t0+seg+edge} {bit(c0,1)})
vtail0_src tail0_src 0 pwl(0 {bit(c0,0)} {t0} {bit(c0,0)} {t0+edge} {bit(c1,0)}
+ {t0+seg} {bit(c1,0)} {t0+seg+edge} {bit(c0,0)})
xtail5_drive tail5_src tail5 vdd_drive 0 clock_driver
xtail4_drive tail4_src tail4 vdd_drive 0 clock_driver
xtail3_drive tail3_src tail3 vdd_drive 0 clock_driver
xtail2_drive tail2_src tail2 vdd_drive 0 clock_driver
xtail1_drive tail1_src tail1 vdd_drive 0 clock_driver
xtail0_drive tail0_src tail0 vdd_drive 0 clock_driver

* divider restarts at 2 ns, so two of its periods end before t0
vrstb_src rstb_src 0 pwl(0 0 2n 0 {2n+edge} {vdd})
xrstb_drive rstb_src rstb vdd_drive 0 clock_driver

* oscillator with every block that loads its tank, and the divider chain to the feedback clock
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd 0 bias_gen
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd 0 vco_core
xcoil outp outn ct vdd 0 coil
xdiv2 outp outn en_vco divp divn ibias_cml vdd 0 cml_div2
xdivconv divp divn divclk en_vco vdd 0 cml_to_cmos
xclkconv outp outn clk_out en_vco vdd 0 cml_to_cmos
xdiv16 divclk rstb fb vdd 0 tspc_div16
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd 0 peak_detector

* tuning input on the loop filter, held at vtune by a source through a large resistor
vhold hold 0 {vtune}
rhold hold vtune 1meg
xlf vtune vdd 0 loop_filter
cw_vtune vtune 0 15f

* loads of the absent blocks, PFD input, PHY and pump bias
cphy clk_out 0 100f
cfb_gate fb 0 5f
rcp_bias ibias_cp 0 20k

* estimated wire loads, as in osc.sp
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_divp divp 0 5f
cw_divn divn 0 5f
cw_divclk divclk 0 5f
cw_fb fb 0 10f
cw_ibias_vco ibias_vco 0 20f
cw_ibias_cml ibias_cml 0 20f
cw_ibias_pd ibias_pd 0 20f

* start-up kick of about the settled tank charge, 0.9 pC in 35 ps
ikick outn outp pulse(0 25m 0 5p 5p 30p 1)

* Gmin stepping fails at -40 C with a bank switch on at zero drain-source voltage, so the
* operating point goes straight to source stepping.
.options method=trap gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn fb ibias_vco vtail_sense#branch
tran $&step $&tstop 0 $&step
wrdata tail_step.data v(outp)-v(outn) v(fb) i(vtail_sense) v(ibias_vco)

* print the settled swing before the first step, for a run by hand
let swing = v(outp) - v(outn)
meas tran swing_max max swing from=$&tsettle to=$&t0
meas tran swing_min min swing from=$&tsettle to=$&t0
let amplitude_v = (swing_max - swing_min) / 2
echo amplitude_v = $&amplitude_v

* bias-line kick, the largest excursion of ibias after the first step from its mean before it
meas tran ibias_before avg v(ibias_vco) from=$&tsettle to=$&t0
meas tran ibias_ripple_high max v(ibias_vco) from=$&tsettle to=$&t0
meas tran ibias_ripple_low min v(ibias_vco) from=$&tsettle to=$&t0
meas tran ibias_high max v(ibias_vco) from=$&t0 to=$&tstop
meas tran ibias_low min v(ibias_vco) from=$&t0 to=$&tstop
let ibias_ripple_mv = 1000 * (ibias_ripple_high - ibias_ripple_low)
let ibias_rise_mv = 1000 * (ibias_high - ibias_before)
let ibias_fall_mv = 1000 * (ibias_before - ibias_low)
echo ibias_ripple_mv = $&ibias_ripple_mv
echo ibias_rise_mv = $&ibias_rise_mv
echo ibias_fall_mv = $&ibias_fall_mv

* Average the tail current over whole oscillator cycles, so its second-harmonic ripple drops out.
* Windows of four cycles slide a cycle at a time through each step, and the settled means take 24 cycles
* before the step and before the next one.
meas tran cycles trig swing val=0 rise=1 td=$&tsettle targ swing val=0 rise=17 td=$&tsettle
let period = cycles / 16
let window = 4 * period
let settled = 24 * period
let tail_dip_ua = -1e9
let tail_rise_ua = -1e9
let edges = vector(2)
let edges[0] = $&t0
let edges[1] = $&t0 + $&seg
let side = 0
while side < 2
  let start = edges[side]
  let ta = start - settled
  meas tran tail_before avg i(vtail_sense) from=$&ta to=$&start
  let tb = start + $&seg
  let ta = tb - settled
  meas tran tail_after avg i(vtail_sense) from=$&ta to=$&tb
  if side = 0
    let tail_settled_ua = 1e6 * tail_before
    let tail_change_ua = 1e6 * (tail_after - tail_before)
  end
  let low = tail_before
  let high = tail_after
  if tail_after < tail_before
    let low = tail_after
    let high = tail_before
  end
  let ta = start - period
  let tb = ta + window
  while tb < start + $&seg
    meas tran tail_window avg i(vtail_sense) from=$&ta to=$&tb
    if 1e6 * (low - tail_window) > tail_dip_ua
      let tail_dip_ua = 1e6 * (low - tail_window)
    end
    if 1e6 * (tail_window - high) > tail_rise_ua
      let tail_rise_ua = 1e6 * (tail_window - high)
    end
    let ta = ta + period
    let tb = tb + period
  end
  let side = side + 1
end
echo tail_settled_ua = $&tail_settled_ua
echo tail_change_ua = $&tail_change_ua
echo tail_dip_ua = $&tail_dip_ua
echo tail_rise_ua = $&tail_rise_ua
.endc
