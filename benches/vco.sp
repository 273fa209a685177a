* LC oscillator band table
.param vdd=1.8
.param tail_code=18
.param band=16
.param band_bits={band}
.param vtune={vdd/2}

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
vtune vtune 0 {vtune}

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

* estimated load of the TSPC divider clock input
cfb fbclk 0 5f

* start-up kick of about the settled tank charge
ikick outn outp pulse(0 8m 0 10p 10p 130p 1)

.options method=trap
.tran 5p 9.5n 2n 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* run every band at both ends of the tuning window
let band_now = 0
while band_now < 32
  alterparam band_bits = $&band_now
  set band_name = "$&band_now"
  alterparam vtune = 0.4
  reset
  run
  wrdata vco_{$band_name}_lo.data v(outp)-v(outn)
  destroy all
  alterparam vtune = {vdd - 0.4}
  reset
  run
  wrdata vco_{$band_name}_hi.data v(outp)-v(outn)
  destroy all
  echo band $band_name done
  let band_now = band_now + 1
end

* tuning gain around vdd/2
alterparam band_bits = {band}
alterparam vtune = {vdd/2 - 0.3}
reset
run
wrdata vco_kvco_m.data v(outp)-v(outn)
destroy all
alterparam vtune = {vdd/2}
reset
run
wrdata vco_kvco_0.data v(outp)-v(outn)
destroy all
alterparam vtune = {vdd/2 + 0.3}
reset
run
wrdata vco_kvco_p.data v(outp)-v(outn)
.endc
.end
