* Feedback divider and clock output converters
.param vdd=1.8
.param fin=3.2e9
.param amp=1.0

* block supplies, one each for power
vdiv vdd_div 0 {vdd}
vclk vdd_clk 0 {vdd}
vc2c vdd_c2c 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vchk vdd_chk 0 {vdd}
vdrv vdd_drv 0 {vdd}
vss vss 0 0

* tank emulation, sine around vdd through 150 Ohm a side
vtank tank 0 {vdd}
vsp srcp tank sin(0 {amp/2} {fin})
vsn srcn tank sin(0 {-amp/2} {fin})
rsp srcp inp 150
rsn srcn inn 150

* bias generator, with its other outputs on estimated diode loads
vbias vdd_bias 0 {vdd}
xbias en ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd_bias vss bias_gen
vibias ibias_cml ibias_div 0
xlvco ibias_vco ibias_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcp ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpd ibias_pd ibias_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* digital driver of kit devices
.subckt drv in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv

* enables and reset release, 50 ps edges
ven en_src 0 {vdd}
xen en_src en vdd_drv vss drv
vrst rst_src 0 pulse(0 {vdd} 2n 50p 50p 1u 2u)
xrst rst_src rstb vdd_drv vss drv

* divider chain
xdiv inp inn en divp divn ibias_div vdd_div vss cml_div2
xc2c divp divn ck en vdd_c2c vss cml_to_cmos
xtspc ck rstb fb vdd_tspc vss tspc_div16

* clock output
xclk inp inn clk_out en vdd_clk vss cml_to_cmos

* estimated loads, PFD fb input and PHY clock input
cfb fb 0 5f
cphy clk_out 0 100f

* TSPC alone at 2.0 GHz
vck2 ck2_src 0 pulse(0 {vdd} 0 50p 50p 200p 500p)
xck2 ck2_src ck2 vdd_drv vss drv
xtspc2 ck2 rstb fb2 vdd_chk vss tspc_div16
cfb2 fb2 0 5f

.options method=trap
.control
set num_threads=1

* run the chain to the third rising output edge
tran 6p 33n 0 6p
meas tran vsup avg v(vdd_div) from=1n to=2n
let vh = vsup / 2
set vhalf = "$&vh"
let vin = v(inp) - v(inn)
let vdiv = v(divp) - v(divn)
meas tran in10_t when vin=0 rise=10
meas tran in20_t when vin=0 rise=20
let tin = (in20_t - in10_t) / 10
set tin_s = "$&tin"
meas tran ibias_cml_v avg v(ibias_div) from=20n to=28n
meas tran ibias_cml_a avg i(vibias) from=20n to=28n
let ibias_cml_ua = 1e6 * ibias_cml_a
print ibias_cml_v ibias_cml_ua

* output frequency, third output period after reset
meas tran fb2_t when v(fb)=$vhalf rise=2
meas tran fb3_t when v(fb)=$vhalf rise=3
let div_out_mhz = 1e-6 / (fb3_t - fb2_t)
let div_ratio = (fb3_t - fb2_t) / tin
print div_out_mhz div_ratio

* reset release and first rising output edge
* The sampling edge is the last clk edge before the reset synchronizer sets. The output
* starts high, and its first rising edge is timed from the fourteenth clk edge after the
* sampling edge, because stage 2 starts preset.
meas tran rstb_t when v(rstb)=$vhalf rise=1
meas tran sync_t when v(xtspc.sync)=$vhalf rise=1
let win = sync_t - 2 * tin
meas tran ck0_t when v(ck)=$vhalf rise=last from=$&win to=$&sync_t
let win = ck0_t - 10e-12
let ck14_t = -1
let fb1_t = -1
meas tran ck14_t when v(ck)=$vhalf rise=15 from=$&win
meas tran ck46_t when v(ck)=$vhalf rise=47 from=$&win
meas tran fb1_t when v(fb)=$vhalf rise=1

* stop if the output starts low or does not rise after clk edge 14
let fb_reset = -1
meas tran fb_reset find v(fb) at=$&rstb_t > meas.log
if fb_reset < $vhalf or ck14_t < 0 or fb1_t < ck14_t
  echo error: fb is not high in reset or does not rise after clk edge 14
  quit 1
end

let rstb_setup_ps = 1e12 * (ck0_t - rstb_t)
let tspc_first_edge_delay_ps = 1e12 * (fb1_t - ck14_t)
let tspc_delay_ps = 1e12 * (fb3_t - ck46_t)
print rstb_setup_ps tspc_first_edge_delay_ps tspc_delay_ps

* chain delay from the input crossing that clocks the slave latch
let win = ck46_t - 2 * tin
meas tran div2_t when vdiv=0 rise=last from=$&win to=$&ck46_t
let win = div2_t - tin
meas tran in_t when vin=0 fall=last from=$&win to=$&div2_t
let div2_delay_ps = 1e12 * (div2_t - in_t)
let c2c_delay_ps = 1e12 * (ck46_t - div2_t)
let div_delay_ps = 1e12 * (fb3_t - in_t)
print div2_delay_ps c2c_delay_ps div_delay_ps

* clock output duty cycle and swing over ten periods
meas tran clkr1_t when v(clk_out)=$vhalf rise=1 from=20n
meas tran clkf1_t when v(clk_out)=$vhalf fall=1 from=$&clkr1_t
meas tran clkr11_t when v(clk_out)=$vhalf rise=11 from=20n
meas tran clkf11_t when v(clk_out)=$vhalf fall=1 from=$&clkr11_t
let clk_out_duty_pct = 100 * ((clkf1_t - clkr1_t) + (clkf11_t - clkr11_t)) / 2 / ((clkr11_t - clkr1_t) / 10)
meas tran clk_max max v(clk_out) from=$&clkr1_t to=$&clkr11_t
meas tran clk_min min v(clk_out) from=$&clkr1_t to=$&clkr11_t
let clk_out_swing_v = clk_max - clk_min
print clk_out_duty_pct clk_out_swing_v

* power over one output period
meas tran idiv avg i(vdiv) from=$&fb2_t to=$&fb3_t
meas tran iclk avg i(vclk) from=$&fb2_t to=$&fb3_t
meas tran ic2c avg i(vc2c) from=$&fb2_t to=$&fb3_t
meas tran itspc avg i(vtspc) from=$&fb2_t to=$&fb3_t
let cml_div2_power_mw = -1e3 * vsup * idiv
let cml_to_cmos_clk_power_mw = -1e3 * vsup * iclk
let cml_to_cmos_div_power_mw = -1e3 * vsup * ic2c
let tspc_power_mw = -1e3 * vsup * itspc
let cml_to_cmos_power_mw = cml_to_cmos_clk_power_mw + cml_to_cmos_div_power_mw
print cml_div2_power_mw cml_to_cmos_clk_power_mw cml_to_cmos_div_power_mw cml_to_cmos_power_mw tspc_power_mw

* TSPC alone at 2.0 GHz
meas tran chk2_t when v(fb2)=$vhalf rise=2
meas tran chk3_t when v(fb2)=$vhalf rise=3
let tspc_2g_out_mhz = 1e-6 / (chk3_t - chk2_t)
print tspc_2g_out_mhz

* search the least amplitude that divides, six steps down from 0.5 V
* A step passes when six output periods of the converter span exactly twelve input periods.
set min_amp = 0
set searching = 1
foreach amp_now 0.5 0.4 0.3 0.2 0.15 0.1
  if $searching = 1
    alterparam amp = $amp_now
    reset
    tran 6p 10n 0 6p
    let sa_t = -1
    let sb_t = -1
    meas tran sa_t when v(ck)=$vhalf rise=1 from=4n
    meas tran sb_t when v(ck)=$vhalf rise=7 from=4n
    let lock_err = abs(sb_t - sa_t - 12 * $tin_s)
    if sa_t < 0 | sb_t < 0 | lock_err > 3e-12
      echo amplitude $amp_now V does not divide
      set searching = 0
    else
      echo amplitude $amp_now V divides
      set min_amp = $amp_now
    end
  end
end
echo div_min_amp_v = $min_amp

* band edges at 0.5 V
set band_ok = 1
foreach f_edge 2.9e9 3.5e9
  alterparam amp = 0.5
  alterparam fin = $f_edge
  reset
  tran 6p 10n 0 6p
  let ea_t = -1
  let eb_t = -1
  meas tran ea_t when v(ck)=$vhalf rise=1 from=4n
  meas tran eb_t when v(ck)=$vhalf rise=7 from=4n
  let lock_err = abs(eb_t - ea_t - 12 / $f_edge)
  if ea_t < 0 | eb_t < 0 | lock_err > 3e-12
    echo input $f_edge Hz does not divide
    set band_ok = 0
  else
    echo input $f_edge Hz divides
  end
end
echo div_band_ok = $band_ok
.endc
.end
