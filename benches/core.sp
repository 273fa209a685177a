* Oscillator core band table
.param vdd=1.8
.param tail_code=22
.csparam vdd_now={vdd}

* supplies
vcore vdd_core 0 {vdd}
vss vss 0 0
vct vdd_core ct 0
ven en 0 {vdd}

* tail reference, the bias generator's 50 uA
ibias vdd_core ibias 50u

* coil model, kept outside the drawn cell
.include $ROOT/spice/coil.spice

* tank and core
xcoil outp outn ct vdd_core vss coil
xcore outp outn vtune b4 b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 en ibias vdd_core vss vco_core
vtune hold 0 {vdd/2}

* tuning input on an estimate of the loop filter and pump output, held through a large resistor
* The filter's ripple capacitor sees the tank's second harmonic through the varactors, as in the
* loop, which moves the frequency by about 0.1 % against a source on vtune itself.
rhold hold vtune 1meg
rfilter vtune zero 27k
cfilter_c1 zero 0 8.8p
cfilter_c2 vtune 0 0.42p  $ 385 fF of ripple capacitor, 20 fF of pump output, 15 fF of wire

* band code, set for each run by the control section
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* tail code of the 0.80 V set point at tt
vt5 t5 0 {vdd*floor(tail_code/32)}
vt4 t4 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
vt3 t3 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
vt2 t2 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
vt1 t1 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
vt0 t0 0 {vdd*(tail_code-2*floor(tail_code/2))}

* next stages: divider, two converters and peak detector
* An AC run of those four blocks at tt, driven differentially at 3.2 GHz, gave 30.2 fF and
* 86 uS a side.
cnext_p outp 0 30f
cnext_n outn 0 30f
rnext_p outp 0 11.6k
rnext_n outn 0 11.6k

* wiring from the core to its neighbours
cw_outp outp 0 30f  $ 200 um of 4 um upper metal at 0.15 fF/um
cw_outn outn 0 30f  $ 200 um of 4 um upper metal at 0.15 fF/um

* start-up kick of about the settled tank charge, 0.9 pC in 35 ps
ikick outn outp pulse(0 25m 0 5p 5p 30p 1)

* Skip gmin stepping, because the bank switches at -40 C defeat it
.options method=trap gminsteps=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* every band at both ends of the pump's window, vdd/4 and 3 vdd/4
let window_low = vdd_now / 4
let window_high = 3 * vdd_now / 4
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
  wrdata core_{$band_name}_lo.data v(outp)-v(outn)
  destroy all
  alter vtune dc = $&window_high
  tran 6.25p 2.4n 0 6.25p
  wrdata core_{$band_name}_hi.data v(outp)-v(outn)
  destroy all
  echo band $band_name done at the window ends
  let band = band + 1
end
.endc
.end
