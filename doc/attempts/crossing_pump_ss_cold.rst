Pump at slow and cold
=====================

The PFD and charge pump are judged by the pump bench (``benches/pump.sp``) at tt, ss and ff. The ss_cold crossing of ``corners/crossings.toml`` is the ss corner of ``signoff/dratank.toml`` (ss transistors, 1.71 V, high resistors and capacitors) at -40 °C instead of 105 °C. The configuration of the crossings holds only the ``pump_dc`` bench, so you run the full pump bench there with a temperature override on the sign-off configuration::

   signoff sim signoff/dratank.toml pump --corner ss --at temp=-40 -j 1 --out build/signoff/x-cold

That run holds the same 15 mismatch samples as the sign-off run. Every figure on this page is from the schematic.

Symptoms
--------

On the tree of 2bcda91 the pump missed at ss_cold in three ways.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - Run
   * - Static phase error at vmid, vdd/4 and 3 vdd/4, ps
     - 12.8, 21.2, 41.6
     - pump, ``--at temp=-40``
   * - First cycle's charge after enable against the third, up and down, %
     - -99.9, -100.0
     - pump, ``--at temp=-40``
   * - Mismatch samples with a balance point inside the sweep
     - 12 of 15
     - pump, ``--at temp=-40``
   * - vt_high threshold, V
     - 1.443 (3 vdd/4 is 1.283)
     - pump_dc, ``make crossings``

Causes
------

Slow PMOS devices at -40 °C need a Vsg of 1.2 to 1.35 V at the pump's bias currents, which leaves about 0.4 V of a 1.71 V supply. Three circuits ran out of that headroom, each in its own way. An operating point of the pump at 1.71 V and -40 °C with the ss models (``ngspice -b`` in ``build/hand``, bench bias of 20 uA) shows them.

- **PFD precharge.** After a reset, ux (and dx) must rise through two series PMOS devices against the NMOS keeper xukfn (xdkfn), which is 0.84/1 um with its gate at vdd. At ss_cold the node stalled at 0.78 V and crossed the keeper's inverter only 2.7 ns after the reference fell. After enable the flip-flop has about 2 ns before the first reference edge, so that edge found ux low and neither flip-flop fired. In steady state the write succeeded 2.4 ns before the next edge, so only the first cycle lost its charge, and the contention drew 75 uW.
- **Dummy buffer.** The output device xbout was a standard PMOS, while the loads of its first stage are LVT. Its gate bo1 cannot fall below the input pair's tail (vout less an LVT Vgs), and at ss_cold with vout at 3 vdd/4 it sat at 0.555 V against a tail of 0.540 V. The dummy node fell 65 mV below vout, and every pulse dumped the difference from the source node's capacitance into vout. The mismatch of the Vth types also left a systematic offset of -6.5 mV at vmid and -15 mV at vdd/4.
- **High comparator.** The first stage has an NMOS pair with its gates near 3 vdd/4 and standard PMOS diode loads. The loads took 1.23 V, so the pair's drains (0.476 V) sat 26 mV above its common source (0.450 V), and both devices were in triode. The stage had almost no gain, and the flag rose only once vout reached 1.443 V.

The reference amplifier holds pg at 0.369 V with its tail at 0.222 V. That is low, but nref stays within 2 mV of vmid, and the up and down currents match within 0.2 % (pump_dc), so the reference is not a cause. The low comparator, biased from pg, trips at 0.427 V as it should.

Attempt 1: narrower pull-down keepers
--------------------------------------

xukfn and xdkfn in ``spice/pfd.spice`` went from 0.84/1 um to the minimum 0.42/1 um, so the precharge overcomes the keeper sooner. The PMOS keepers (xukfp, xdkfp) and the keepers of uy and dy stay as they were.

The pump deck of the run above, rerun by hand with the changed PFD (``build/hand/fa``, ``ngspice -b``, ss at -40 °C), gave the following. ux now crosses 1 V 0.38 ns after enable and 0.56 ns after the reference falls.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Attempt 1
   * - First cycle's charge, up and down, %
     - -99.9, -100.0
     - -1.1, -2.0
   * - Static phase error at vmid, vdd/4 and 3 vdd/4, ps
     - 12.8, 21.2, 41.6
     - 12.8, 21.6, 43.9

Verdict: it removes the charge lost in the first cycle, and the static phase error stays. The keeper change is kept.

Attempt 2: LVT output device in the dummy buffer and LVT loads in the high comparator
--------------------------------------------------------------------------------------

In ``spice/charge_pump.spice`` xbout became a pfet_01v8_lvt of the same size, which matches the Vth type of the loads xbl1 and xbl2, so bo1 sits near bload and has the input pair's whole range. The loads xhl1 and xhl2 of the high comparator and its second-stage device xhg became pfet_01v8_lvt of the same sizes. xhg must stay the same type as the loads, because it compares hout with the load's own Vsg. Attempt 1 stays in.

The operating point at ss_cold with vout at 3 vdd/4 then put the dummy node 2.3 mV above vout and the comparator's drains at 0.894 V. At tt it moved the dummy node from -14 mV to +3 mV against vout at 3 vdd/4.

The run at ss_cold (``signoff sim signoff/dratank.toml pump --corner ss --at temp=-40 -j 1 --out build/signoff/x-cold-fix``, commit 1d68627) and the pump_dc bench at ss_cold (``signoff sim corners/crossings.toml pump_dc --corner ss_cold -j 1 --out build/signoff/xdc-ss_cold``, same commit) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (2bcda91)
     - Attempt 2 (1d68627)
   * - Static phase error at vmid, vdd/4 and 3 vdd/4, ps
     - 12.8, 21.2, 41.6
     - 11.7, 14.7, 19.3
   * - static_phase_error row, ps
     - 41.6 (missed)
     - 19.3 (met)
   * - static_phase_error_mismatch row, mean and 3 sigma of 15 samples, ps
     - not measured (3 of 15 samples without a balance point)
     - -0.6 to 38.5 (met)
   * - First cycle's charge, up and down, %
     - -99.9, -100.0
     - +0.36, +0.31
   * - Charge gain either side of balance, %
     - 102.4, 100.8
     - 102.4, 101.6
   * - vt_high, V
     - 1.443
     - 1.285
   * - vt_low, V
     - 0.427
     - 0.427
   * - Up current at vdd - 0.4 V and down current at 0.4 V against vmid, %
     - -1.56, -2.38
     - -1.56, -2.38
   * - Pump and PFD power, mW
     - 0.850
     - 0.775

Verdict: the three symptoms are gone at ss_cold, and both rows of the pump bench are met there.

Checks at the sign-off corners
------------------------------

The pump bench ran at each sign-off corner on commit 1d68627 (``signoff sim signoff/dratank.toml pump --corner C -j 1 --out build/signoff/x-C``, with its 15 mismatch samples), and so did the pump_dc bench (``--out build/signoff/xdc-C``). The pump_dc result files in ``results/`` now hold these runs. The figures before the change are those of the datasheet's tables, except the tt charge gain, which comes from the tt pump deck of 2bcda91 run by hand (``build/hand/f0_tt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before / after
     - ss before / after
     - ff before / after
   * - static_phase_error row, ps
     - 6.9 / -4.8
     - 8.0 / -4.8
     - -5.2 / -13.4
   * - Static phase error at vmid, vdd/4 and 3 vdd/4, ps (after)
     - -4.8, 0.1, -4.8
     - -1.5, -4.8, -0.3
     - -7.2, -0.5, -13.4
   * - static_phase_error_mismatch row, mean and 3 sigma, ps
     - -21.2 to 28.8 / -26.3 to 17.2
     - -20.9 to 32.9 / -28.7 to 24.2
     - -24.0 to 26.8 / -27.9 to 0.4
   * - 3 sigma of the worst case over 15 samples, ps (after)
     - 21.8
     - 26.5
     - 14.1
   * - Charge gain at -15 / +15 ps, %
     - 103.6 / 104.1 and 107.9 / 97.4
     - 104 / 103 and 103.8 / 102.4
     - 104 / 107 and 104.2 / 106.8
   * - First cycle's charge after enable, up and down, % (after)
     - -1.2, -1.5
     - +0.5, +0.5
     - +0.3, -0.1
   * - Up at vdd - 0.4 V, down at 0.4 V, change from vmid, %
     - -2.5 / -3.3 and -2.5 / -3.3
     - -2.7 / -3.7 and -2.7 / -3.7
     - -2.7 / -3.3 and -2.7 / -3.3
   * - vt_low and vt_high, V
     - 0.451 / 1.355 and 0.451 / 1.353
     - 0.427 / 1.285 and 0.427 / 1.285
     - 0.473 / 1.423 and 0.473 / 1.419
   * - Pump and PFD power, enabled and in standby, mW
     - 0.93 / 0.71 and 0.917 / 0.713
     - 0.75 / 0.56 and 0.747 / 0.559
     - 1.16 / 0.91 and 1.141 / 0.916

Every row of the pump bench stays met, and the pump currents, compliance and thresholds do not move. The worst systematic error at ff grows from -5.2 to -13.4 ps at 3 vdd/4. There the LVT output device gives more current than the buffer needs at bo1 equal to bload, so the dummy node now sits slightly above vout. The mean and 3 sigma stays inside -27.9 ps at ff and narrows at tt and ss. The charge gain at tt moves to 107.9 and 97.4 %, inside the 10 % that the datasheet takes as no dead zone.

The reference spur comes from the model bench, which was not rerun. As a proxy, the ripple deck (``benches/ripple.sp``, vtune starting at 0.9 V, code 0) was run by hand at tt, ss and ff with the PFD and pump of 2bcda91 and of 1d68627 (``build/hand/rip``, same bias generator and filter). Its 100 MHz component rose by 4.0, 3.6 and 2.4 dB, which follows the larger static error at vmid. Applied to the datasheet's spurs of -76.8, -83.3 and -68.7 dBc, that gives about -72.8, -79.7 and -66.3 dBc against the -40 dBc row.

Not rerun
---------

The change alters the pump and the PFD, which the loop, gain and model benches also simulate, and the reference spur comes from the model bench. None of the loop, gain and model benches was rerun with this change, so their figures for the loop's settled error, bandwidth, phase margin, model agreement, relock and spur predate it. The 100-sample mismatch run (``make pump-mismatch``) and the pump bench at the other three crossings were not rerun either. The fast project tests pass (``python3 -m pytest -q tests``, 342 tests).
