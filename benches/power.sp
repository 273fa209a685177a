* Supply power of each block, active and in standby
.param vdd=1.8
.param setpoint=5
.param icp=0
.param active=1
.param edge=50p
.param from=20n
.param tstop=40n

* time steps of the active and standby runs
* With a 10 ps step every run stopped with 'Timestep too small' at its last point. The 20 ps step
* gives the active total of the 10 ps step within 0.1 % at tt.
.param step=20p
.param standby_step=50p

* trimmed tail code, lock band and lock voltage of the corner
* A deck is told no corner name, so the corner is told by its supply. The codes are the trim and
* band search of the loop bench at tt, ss and ff (clean-clone run of af8806b), and vlock is the
* voltage that its relock starts from, which the held standby keeps on the filter. A temperature
* set with --at keeps the codes, as the logic holds them through a standby.
.param band={vdd > 1.85 ? 21 : vdd < 1.75 ? 6 : 13}
.param tail={vdd > 1.85 ? 18 : vdd < 1.75 ? 27 : 22}
.param vlock={vdd > 1.85 ? 0.977 : vdd < 1.75 ? 0.806 : 1.007}
.param preset=0
.param vstart={preset ? vdd/2 : vlock}
.csparam active={active}
.csparam tstop={tstop}
.csparam step={step}
.csparam standby_step={standby_step}
.csparam from={from}
.csparam vdd_now={vdd}
.csparam half={vdd/2}

* supplies, a meter for each block, the reference driver on its own
vdd vdd 0 {vdd}
vdd_drive vdd_drive 0 {vdd}
vgnd vss 0 0
vm_vco vdd vdd_vco 0
vm_div2 vdd vdd_div2 0
vm_divconv vdd vdd_divconv 0
vm_clkconv vdd vdd_clkconv 0
vm_div16 vdd vdd_div16 0
vm_pfd vdd vdd_pfd 0
vm_pump vdd vdd_pump 0
vm_bias vdd vdd_bias 0
vm_peak vdd vdd_peak 0
vm_lock vdd vdd_lock 0
vm_retime vdd vdd_retime 0

* held codes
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

* enables as the logic drives them
* Bias stays on in both states. In standby the oscillator, pump and divider are off and vtune is
* held on the filter (preset=0) or preset to vmid (preset=1). Active, the oscillator runs from
* the start, the reference edge at 1 ns clears the retiming flop, div_rstb rises before the edge
* at 11 ns, which releases the divider, and the PFD and pump wake just after that edge at the
* default code, as in a relock. The PFD's first pair is then the edge at 21 ns and the divider's
* first edge, a few hundred ps apart, so the pump runs near its locked duty cycle in the window.
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd*active}
vrstb rstb 0 pwl(0 0 4n 0 {4n+edge} {vdd*active})
ven_cp en_cp 0 pwl(0 0 11.2n 0 {11.2n+edge} {vdd*active})
vpreset preset 0 {vdd*preset*(1-active)}

* reference, 100 MHz with rising edges at 1, 11, 21 and 31 ns, through the reference driver
.include $ROOT/benches/clock_driver.spice
vrefsrc refsrc 0 pulse(0 {vdd} {1n-edge/2} {edge} {edge} {5n-edge} 10n)
rrefsrc refsrc refin 50
xrefdrive refin ref vdd_drive 0 clock_driver

* bias
xbias en_bias ibias_vco ibias_cp ibias_cml ibias_pd vmid vdd_bias vss bias_gen

* phase detector, pump and filter
xpfd ref fb en_cp up upb dn dnb vdd_pfd vss pfd
xcp up upb dn dnb en_cp preset icp1 icp0 vmid ibias_cp vtune vt_low vt_high vdd_pump vss charge_pump
xlf vtune vdd_pump vss loop_filter
xlock ref up dn en_cp near vdd_lock vss lock_detect

* oscillator and coil
xvco outp outn vtune band4 band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 en_vco ibias_vco vdd_vco vss vco_core
xcoil outp outn vdd_vco vdd_vco vss coil

* feedback divider
xdiv2 outp outn en_vco divp divn ibias_cml vdd_div2 vss cml_div2
xdivconv divp divn divclk en_vco vdd_divconv vss cml_to_cmos
xretime ref rstb rstb_ref vdd_retime vss ref_retime
xdiv16 divclk rstb_ref fb vdd_div16 vss tspc_div16

* clock output and amplitude detector
xclkconv outp outn clk_out en_vco vdd_clkconv vss cml_to_cmos
xpeak outp outn setpoint3 setpoint2 setpoint1 setpoint0 en_vco ibias_pd amp_high vdd_peak vss peak_detector

* PHY load
cphy clk_out 0 100f

* wire loads of spice/dratank.spice
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_divp divp vss 5f
cw_divn divn vss 5f
cw_divclk divclk vss 5f
cw_fb fb vss 15f
cw_ref ref vss 15f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vtune vtune vss 15f
cw_ibias_vco ibias_vco vss 20f
cw_ibias_cp ibias_cp vss 20f
cw_ibias_cml ibias_cml vss 20f
cw_ibias_pd ibias_pd vss 20f
cw_vmid vmid vss 20f
cw_amp_high amp_high vss 10f
cw_vt_low vt_low vss 10f
cw_vt_high vt_high vss 10f
cw_near near vss 10f
cw_en_cp en_cp vss 10f
cw_icp1 icp1 vss 10f
cw_icp0 icp0 vss 10f
cw_rstb rstb vss 10f
cw_rstb_ref rstb_ref vss 10f
cw_preset preset vss 10f

* start-up kick of the enabled oscillator, about its settled tank charge
ikick outn outp pulse(0 {25m*active} 0.1n 5p 5p 30p 1)

* varactor bias taps and gates near their values, as in benches/hold.sp
* At -40 C the first Newton steps take a varactor out of the range of cosh without them.
.nodeset v(xvco.vb1)={0.36*vdd} v(xvco.vb2)={0.64*vdd} v(xvco.vb3)={0.92*vdd}
.nodeset v(xvco.vgp1)={0.36*vdd} v(xvco.vgn1)={0.36*vdd} v(xvco.vgp2)={0.64*vdd} v(xvco.vgn2)={0.64*vdd}
.nodeset v(xvco.vgp3)={0.92*vdd} v(xvco.vgn3)={0.92*vdd} v(xvco.vgp4)={0.92*vdd} v(xvco.vgn4)={0.92*vdd}

* vtune and C1 as the state leaves them
.ic v(vtune)={vstart} v(xlf.zero)={vstart}
.options method=trap

* shunt every node by 1 TOhm, which holds the decoder's series midpoints that only leakage holds in
* standby, so the operating point at -40 C no longer meets a singular matrix; it draws under 10 nA
.options rshunt=1e12

.control
set num_threads=1
set run_active = $&active
save vdd#branch vm_vco#branch vm_div2#branch vm_divconv#branch vm_clkconv#branch vm_div16#branch vm_pfd#branch
+ vm_pump#branch vm_bias#branch vm_peak#branch vm_lock#branch vm_retime#branch fb

* standby with vtune held on the filter, the whole supply
* Each run averages two reference periods, because the reference keeps running in standby.
* Both standby runs skip gmin stepping at tt alone. At -40 C gmin stepping took a varactor out of
* the range of cosh at tt, which voids the run, and source stepping failed at ss and ff. The active
* run keeps gmin stepping, because source stepping fails there with the oscillator enabled.
set standby_gmin = 1
if vdd_now > 1.75 & vdd_now < 1.85
  set standby_gmin = 0
end
alterparam active=0
alterparam preset=0
reset
option gminsteps=$standby_gmin
destroy all
tran $&standby_step $&tstop 0 $&standby_step
let current = 1e3
meas tran current avg i(vdd) from=$&from to=$&tstop

* fail if the run did not finish
* A failed operating point leaves no run, so the placeholder current of 1 kA stays.
if abs(current) > 1
  echo error: the standby run with vtune held did not run
  quit 1
end
let power = -current * vdd_now * 1e6
echo standby_hold_uw = $&power
set hold_uw = $&power

* standby with vtune preset to vmid, block by block
alterparam preset=1
reset
destroy all
tran $&standby_step $&tstop 0 $&standby_step
let current = 1e3
meas tran current avg i(vdd) from=$&from to=$&tstop
if abs(current) > 1
  echo error: the standby run with vtune preset did not run
  quit 1
end
set suffix = _standby_uw
let total = 0
foreach block vco div2 divconv clkconv div16 pfd pump bias peak lock retime
  let current = 1e3
  meas tran current avg i(vm_$block) from=$&from to=$&tstop
  if abs(current) > 1
    echo error: no standby current read for $block
    quit 1
  end
  let power = current * vdd_now * 1e6
  let total = total + power
  echo $block$suffix = $&power
end
echo standby_preset_uw = $&total

* take the larger standby as the row's figure
let standby_total_uw = total
if $hold_uw > total
  let standby_total_uw = $hold_uw
end
echo standby_total_uw = $&standby_total_uw

* active, block by block, skipped where the run asks for standby alone
if $run_active > 0
  alterparam active=1
  alterparam preset=0
  reset
  option gminsteps=1
  destroy all
  tran $&step $&tstop 0 $&step

  * check that the divider chain runs through the window
  let fb_second = -1
  meas tran fb_second when v(fb)=$&half rise=2 from=$&from
  if fb_second < 0
    echo error: the feedback clock does not run in the active state
    quit 1
  end

  set suffix = _active_mw
  let total = 0
  foreach block vco div2 divconv clkconv div16 pfd pump bias peak lock retime
    let current = 1e3
    meas tran current avg i(vm_$block) from=$&from to=$&tstop
    if abs(current) > 1
      echo error: no running current read for $block
      quit 1
    end
    let power = current * vdd_now * 1e3
    let total = total + power
    echo $block$suffix = $&power
  end
  echo active_total_mw = $&total
end
quit 0
.endc
.end
