* LC oscillator tail current sweep
.param vdd=1.8
.param tail_code=0
.param band=16
.param band_bits={band}
.param vtune={vdd/2}
.param kick=0

* supplies
vcore vdd_core 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vct vdd_core ct 0

* bias generator, charge pump output on an estimated diode load
vbias vdd_bias 0 {vdd}
ven en 0 {vdd}
xbias en ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd_bias vss bias_gen
xlcp ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tank and core
xcoil outp outn ct vdd_core vss coil
xcore outp outn vtune b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 en ibias_vco vdd_core vss vco_core
vtune hold 0 {vtune}

* tuning input on the loop filter, held at vdd/2 through a large resistor as in the vco bench
rhold hold vtune 1meg
xlf vtune vdd_load vss loop_filter
cw_vtune vtune 0 15f  $ 150 um at 0.1 fF/um

* band and tail codes, static
vb4 b4 0 {vdd*floor(band_bits/16)}
vb3 b3 0 {vdd*(floor(band_bits/8)-2*floor(band_bits/16))}
vb2 b2 0 {vdd*(floor(band_bits/4)-2*floor(band_bits/8))}
vb1 b1 0 {vdd*(floor(band_bits/2)-2*floor(band_bits/4))}
vb0 b0 0 {vdd*(band_bits-2*floor(band_bits/2))}
vt5 t5 0 {vdd*floor(tail_code/32)}
vt4 t4 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
vt3 t3 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
vt2 t2 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
vt1 t1 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
vt0 t0 0 {vdd*(tail_code-2*floor(tail_code/2))}

* tank loads: divider into a converter, clock converter into the PHY, peak detector
xdiv outp outn en divp divn ibias_cml vdd_load vss cml_div2
xfbc divp divn fbclk en vdd_load vss cml_to_cmos
xclk outp outn clk_out en vdd_load vss cml_to_cmos
cphy clk_out 0 100f
xpeak outp outn sp3 sp2 sp1 sp0 en ibias_pd amp_high vdd_load vss peak_detector
vsp3 sp3 0 {vdd}
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0

* TSPC clock input, estimated
cfb fbclk 0 5f

* estimated wire loads between the core and its neighbours
cw_outp outp 0 30f  $ 200 um of 4 um upper metal at 0.15 fF/um
cw_outn outn 0 30f  $ 200 um of 4 um upper metal at 0.15 fF/um
cw_divp divp 0 5f  $ 50 um at 0.1 fF/um
cw_divn divn 0 5f  $ 50 um at 0.1 fF/um
cw_fbclk fbclk 0 5f  $ 50 um at 0.1 fF/um

* start-up kick, scaled to the amplitude expected at the code
ikick outn outp pulse(0 {kick} 0 10p 10p 130p 1)

* Skip gmin stepping and go to source stepping at once. At -40 C the bank switches, on at zero
* drain-source voltage, defeat both gmin methods, which cost about a second a run.
.options method=trap gminsteps=0
.tran 5p 6n 0 5p

.control
set num_threads=1
save outp outn vct#branch
let freq = vector(64)
let tail_ma = vector(64)
let amplitude = vector(64)
let settled = vector(64)
* write freq_ghz as 0 where the tank does not oscillate
echo "code,tail_ma,freq_ghz,amplitude_v" > tail_sweep.csv

* run every tail code
let code = 0
while code < 64
  alterparam tail_code = $&code
  alterparam kick = {0.3m * $&code}
  reset
  run
  let vd = v(outp) - v(outn)
  meas tran early_max max vd from=2n to=4n
  meas tran early_min min vd from=2n to=4n
  meas tran late_max max vd from=4n to=6n
  meas tran late_min min vd from=4n to=6n
  meas tran ict avg vct#branch from=2n to=6n
  let amp_early = (early_max - early_min) / 2
  let amp_late = (late_max - late_min) / 2
  let tail_ma[code] = ict * 1e3
  let amplitude[code] = amp_late
  let freq[code] = 0
  let settled[code] = 0
  if amp_late > 0.1
    meas tran t_first when vd=0 rise=1 td=2n
    meas tran t_last when vd=0 rise=11 td=2n
    let freq[code] = 10 / (t_last - t_first) / 1e9
    if freq[code] > 0 & abs(amp_late - amp_early) < 0.03 * amp_late
      let settled[code] = 1
    end
  end
  let i_now = tail_ma[code]
  let f_now = freq[code]
  let a_now = amplitude[code]
  let s_now = settled[code]
  echo "$&code,$&i_now,$&f_now,$&a_now" >> tail_sweep.csv
  echo code $&code tail $&i_now mA freq $&f_now GHz amplitude $&a_now V settled $&s_now
  destroy all
  let code = code + 1
end

* python3 -m dratank.sweep reads the null and the trim's code from the table
.endc
.end
