* LC oscillator band table
.param vdd=1.8
.param tail_code=22
.csparam vdd_now={vdd}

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
vtune hold 0 {vdd/2}

* tuning input on the loop filter, held by the source through a large resistor
* The filter's ripple capacitor sees the tank's second harmonic through the varactors, as in the
* loop, which moves the frequency by about 0.1 % against a source on vtune itself.
rhold hold vtune 1meg
xlf vtune vdd_load vss loop_filter
cw_vtune vtune 0 15f  $ 150 um at 0.1 fF/um

* band code, set for each run by the control section
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* tail code of the 0.80 V set point at tt, static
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

* start-up kick of about the settled tank charge, 0.9 pC in 35 ps
* A short kick moves every capacitor of the tank together, so the AC-coupled varactor gates
* start at their settled bias and each run settles within 0.8 ns.
ikick outn outp pulse(0 25m 0 5p 5p 30p 1)

* Skip gmin stepping and go to source stepping at once. At -40 C the bank switches, on at zero
* drain-source voltage, defeat both gmin methods, which cost about a second a run.
.options method=trap gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* window of the pump's comparators, vdd/4 to 3 vdd/4
let window_low = vdd_now / 4
let window_mid = vdd_now / 2
let window_high = 3 * vdd_now / 4
let kvco_low = window_mid - 0.1
let kvco_high = window_mid + 0.1
let target = 3.2e9
let f_lo = vector(32)
let f_hi = vector(32)
let f_mid = vector(32)

* Each run starts from the kick and lasts 2.4 ns at 50 steps a cycle. The post measures the
* whole cycles after 0.8 ns and removes the trapezoidal rule's known frequency error. The
* rough frequencies kept here only choose the bands of the later runs.

* run every band at both window ends
let band = 0
while band < 32
  let bit4 = vdd_now * floor(band / 16)
  let bit3 = vdd_now * (floor(band / 8) - 2 * floor(band / 16))
  let bit2 = vdd_now * (floor(band / 4) - 2 * floor(band / 8))
  let bit1 = vdd_now * (floor(band / 2) - 2 * floor(band / 4))
  let bit0 = vdd_now * (band - 2 * floor(band / 2))
  alter vb4 dc = $&bit4
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  set band_name = "$&band"
  alter vtune dc = $&window_low
  tran 6.25p 2.4n 0 6.25p
  wrdata vco_{$band_name}_lo.data v(outp)-v(outn)
  let vd = v(outp) - v(outn)
  meas tran edge_first when vd=0 rise=1 td=0.8n
  meas tran edge_last when vd=0 rise=3 td=0.8n
  let f_lo[band] = 2 / (edge_last - edge_first)
  destroy all
  alter vtune dc = $&window_high
  tran 6.25p 2.4n 0 6.25p
  wrdata vco_{$band_name}_hi.data v(outp)-v(outn)
  let vd = v(outp) - v(outn)
  meas tran edge_first when vd=0 rise=1 td=0.8n
  meas tran edge_last when vd=0 rise=3 td=0.8n
  let f_hi[band] = 2 / (edge_last - edge_first)
  destroy all
  echo band $band_name done at the window ends
  let band = band + 1
end

* bands whose window holds the target, and three either side
let first = 31
let band = 31
while band >= 0
  if f_lo[band] <= target
    let first = band
  end
  let band = band - 1
end
let last = 0
let band = 0
while band < 32
  if f_hi[band] >= target
    let last = band
  end
  let band = band + 1
end
if last < first
  let swap = first
  let first = last
  let last = swap
end
let first = first - 3
let last = last + 3
if first < 0
  let first = 0
end
if last > 31
  let last = 31
end

* run those bands at vmid
let band = first
while band <= last
  let bit4 = vdd_now * floor(band / 16)
  let bit3 = vdd_now * (floor(band / 8) - 2 * floor(band / 16))
  let bit2 = vdd_now * (floor(band / 4) - 2 * floor(band / 8))
  let bit1 = vdd_now * (floor(band / 2) - 2 * floor(band / 4))
  let bit0 = vdd_now * (band - 2 * floor(band / 2))
  alter vb4 dc = $&bit4
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  set band_name = "$&band"
  alter vtune dc = $&window_mid
  tran 6.25p 2.4n 0 6.25p
  wrdata vco_{$band_name}_mid.data v(outp)-v(outn)
  let vd = v(outp) - v(outn)
  meas tran edge_first when vd=0 rise=1 td=0.8n
  meas tran edge_last when vd=0 rise=3 td=0.8n
  let f_mid[band] = 2 / (edge_last - edge_first)
  destroy all
  echo band $band_name done at vmid
  let band = band + 1
end

* tuning gain at vmid on the two bands either side of the target
* The post takes the nearer one from its own measurement, so it must find both here.
let above = first
let band = first
while band <= last
  if f_mid[band] >= target
    let above = band
  end
  let band = band + 1
end
let band = above
while band <= above + 1
  if band <= last
    let bit4 = vdd_now * floor(band / 16)
    let bit3 = vdd_now * (floor(band / 8) - 2 * floor(band / 16))
    let bit2 = vdd_now * (floor(band / 4) - 2 * floor(band / 8))
    let bit1 = vdd_now * (floor(band / 2) - 2 * floor(band / 4))
    let bit0 = vdd_now * (band - 2 * floor(band / 2))
    alter vb4 dc = $&bit4
    alter vb3 dc = $&bit3
    alter vb2 dc = $&bit2
    alter vb1 dc = $&bit1
    alter vb0 dc = $&bit0
    set band_name = "$&band"
    alter vtune dc = $&kvco_low
    tran 6.25p 2.4n 0 6.25p
    wrdata vco_kvco_{$band_name}_m.data v(outp)-v(outn)
    destroy all
    alter vtune dc = $&kvco_high
    tran 6.25p 2.4n 0 6.25p
    wrdata vco_kvco_{$band_name}_p.data v(outp)-v(outn)
    destroy all
    echo tuning gain on band $band_name done
  end
  let band = band + 1
end
.endc
.end
