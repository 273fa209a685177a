Dratank datasheet
=================

Dratank is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 32 to a 3.2 GHz clock for a DRAM PHY. The oscillator is an NMOS cross-coupled LC core on a 2 nH centre-tapped coil, tuned by a 5-bit MIM bank and staggered accumulation varactors. Its tail current comes from a 6-bit DAC and is set to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL crosses zero, so tail-current noise barely reaches the phase (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle compares the swing with a 4-bit set point (same work, section 5.11). The feedback divider is a CML divide-by-2, a CML-to-CMOS converter and four TSPC stages. Every block is a SPICE subcircuit on sky130 devices in ``spice/``.

Every figure below says where it comes from. "Schematic" means a simulation of the hand-written netlists with estimated junction areas and wire loads, "model" means the sampled loop model with parameters measured on the schematic at that corner. Nothing is extracted yet, because no block is drawn.

Pins
----

The top level is ``spice/dratank.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``ref``
     - in
     - 100 MHz reference, CMOS
   * - ``clk_out``
     - out
     - 3.2 GHz clock, CMOS, drives 100 fF
   * - ``fb``
     - out
     - divided clock at the PFD, for the logic's counters
   * - ``vtune``
     - analog
     - tuning voltage, for test
   * - ``outp``, ``outn``
     - analog
     - tank nodes, for test
   * - ``en_bias``, ``en_vco``, ``en_cp``
     - in
     - enables of the bias, the oscillator and dividers, the PFD and pump
   * - ``rstb``
     - in
     - divider reset, active low, released on a reference edge
   * - ``preset``
     - in
     - shorts vtune to vmid
   * - ``band4`` to ``band0``
     - in
     - bank code, code up moves the frequency down
   * - ``tail5`` to ``tail0``
     - in
     - tail DAC code, 0.5 mA plus about 0.15 mA a code
   * - ``setpoint3`` to ``setpoint0``
     - in
     - amplitude set point, 0.40 V plus 0.08 V a code (peak differential)
   * - ``icp1``, ``icp0``
     - in
     - pump current 260, 350, 440 or 530 uA for codes 0 to 3
   * - ``amp_high``
     - out
     - swing above the set point, asynchronous
   * - ``vt_low``, ``vt_high``
     - out
     - vtune below vdd/4 or above 3 vdd/4
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %

Operating conditions
--------------------

The corners are the locked ones: tt (1.8 V, 27 C), ss (1.71 V, 105 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors).

Results
-------

The figures come from one ``signoff run signoff/dratank.toml`` of the schematics (called "the sign-off run" below).

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - tt
     - ss
     - ff
     - Bench and source
   * - band_low_edge: lowest frequency, GHz
     - at most 3.12
     - 2.919
     - 2.748
     - 3.106
     - vco, schematic
   * - band_high_edge: highest frequency, GHz
     - at least 3.28
     - 3.503
     - 3.314
     - 3.704
     - vco, schematic
   * - band_overlap: least overlap of adjacent bands, %
     - at least 30
     - 64.2
     - 47.2
     - 73.8
     - vco, schematic
   * - static_phase_error, ps
     - -40 to 40
     - 1.4
     - 2.3
     - -1.7
     - pump, schematic
   * - static_phase_error_mismatch, mean and 3 sigma of 15 samples, ps
     - -40 to 40
     - -25.6 to 27.0
     - -32.2 to 34.8
     - -24.6 to 20.5
     - pump, schematic
   * - bandwidth, MHz
     - 2.5 to 5
     - 3.66
     - 3.11
     - 4.24
     - model
   * - phase_margin, degrees
     - at least 50
     - 60.0
     - 61.5
     - 57.9
     - model
   * - reference_spur, dBc
     - at most -40
     - -85.9
     - -83.5
     - -82.3
     - model, ripple from schematic
   * - lock_error: largest phase error over the last ten cycles, ps
     - at most 40
     - 14.1
     - 21.7
     - 10.8
     - loop, schematic
   * - model_error: model against transistors, % of the step
     - at most 20
     - 14.3
     - 12.7
     - 12.4
     - loop, schematic and model
   * - power of the locked loop, mW
     - at most 36 (tt)
     - 11.3
     - 11.4
     - 11.2
     - loop, schematic
   * - jitter, 10 kHz to 50 MHz, ps rms
     - at most 1.5 (ss)
     - not estimated yet
     - 
     - 
     - model
   * - relock, us
     - at most 1
     - not built yet
     - 
     - 
     - model
   * - cold_start, us
     - at most 40
     - not built yet
     - 
     - 
     - model

Oscillator
----------

The tail sweep runs the core at band 16 with vtune at vdd/2 over all 64 tail codes (``make tail-sweep``, results in ``results/tail_sweep_*.csv`` and ``.png``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Least abs(K_TAIL), code
     - Tail current
     - Swing, peak differential
     - Codes to spare above it
   * - tt
     - code 18
     - 3.28 mA
     - 0.80 V
     - 71 %
   * - ss
     - code 19
     - 3.44 mA
     - 0.65 V
     - 70 %
   * - ff
     - code 15
     - 2.84 mA
     - 0.83 V
     - 76 %

The set-point register default is code 5 (0.80 V), the swing of the typical-corner null. The loop bench trims the tail at each corner to the first code whose swing reaches 0.80 V, as the amplitude trim does, and prints the code and its margin to full scale (``tail_code``, ``tail_margin_pct``).

The vco bench, with the core loaded by cml_div2 and its converter, the clk_out converter with 100 fF and the peak detector, gives the band table at both ends of the tuning window (0.4 V and vdd - 0.4 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest, GHz
     - Highest, GHz
     - Least overlap
     - Band step
     - Least band span
   * - tt
     - 2.919
     - 3.503
     - 64 %
     - 0.53 %
     - 3.0 steps
   * - ss
     - 2.748
     - 3.314
     - 47 %
     - 0.57 %
     - 2.1 steps
   * - ff
     - 3.106
     - 3.704
     - 74 %
     - 0.50 %
     - 4.0 steps

The band span at ss is under the 2.5 steps that the band plan asks for. Note that the overlap row is met at every corner.

Loop
----

The model bench measures the pump current against vout, fits R, C1 and C2 to the impedance at vtune with the pump and the oscillator on it, finds the lock band and K_VCO there, and runs the sampled model (sign-off run, model from schematic figures).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Pump current at vmid, uA
     - 345
     - 280
     - 430
   * - R, kOhm
     - 26.5
     - 31.3
     - 22.0
   * - C1, pF
     - 8.83
     - 9.89
     - 7.83
   * - C2 with pump and tuning input, pF
     - 0.658
     - 0.669
     - 0.654
   * - Lock band
     - 14
     - 4
     - 26
   * - vtune at lock, V
     - 0.89
     - 0.72
     - 0.87
   * - K_VCO at lock, MHz/V
     - 54.5
     - 49.0
     - 59.9
   * - Crossover, MHz
     - 2.35
     - 2.01
     - 2.70
   * - Bandwidth, MHz
     - 3.66
     - 3.11
     - 4.24
   * - Phase margin, degrees
     - 60.0
     - 61.5
     - 57.9
   * - Reference spur, dBc
     - -85.9
     - -83.5
     - -82.3

The spur is the 100 MHz component of the tuning ripple of the PFD, pump and filter on transistors with aligned inputs, times K_VCO at lock.

The loop bench runs the whole loop on transistors: every analog block of ``spice/dratank.spice``, the reference through a 50 Ohm source and an inverter pair with 50 ps edges, clk_out into 100 fF. It presets the trimmed tail code, the lock band and vtune at the lock voltage, releases the divider and enables the pump together, and starts the first reference edge 1 ns before the first feedback edge. It runs 120 reference cycles (1.2 us) with a 6 ps step. The model starts from the same measured error and preset, with the measured tuning curve and pump currents against vout.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Phase error at the first edge, ps
     - 977
     - 960
     - 989
   * - Settled phase error (fb minus ref at the PFD pins), ps
     - -14.1
     - -21.7
     - -10.8
   * - Largest difference from the model, % of the step
     - 14.3
     - 12.7
     - 12.4
   * - Supply power, locked, mW
     - 11.3
     - 11.4
     - 11.2
   * - CPU of the transistor run, minutes
     - 16.7
     - 16.4
     - 19.7

The settled error on transistors is larger than the pump bench's static phase error (1.4 ps at tt). In the pump bench both PFD inputs come from equal drivers, while in the loop the feedback comes from the TSPC divider's buffer and the pump sees the oscillator's supply current. Which of these sets the difference has not been isolated yet. The figure at ss is 21.7 ps against the 40 ps row.

.. image:: ../results/lock_tt.png

.. image:: ../results/tuning_tt.png

.. image:: ../results/tail_sweep_tt.png

Block figures
-------------

These come from the block benches (``make blocks``, outputs in ``results/``, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Divider ratio (3.2 GHz in)
     - 32
     - 32
     - 32
     - divider
   * - Delay, input crossing to fb edge, ps
     - 679
     - 931
     - 508
     - divider
   * - First fb edge after rstb, beyond eight clock periods, ps
     - 458
     - 646
     - 344
     - divider
   * - Least input swing that divides, V peak differential
     - 0.15
     - 0.15
     - 0.15
     - divider
   * - clk_out duty cycle, %
     - 51.5
     - 50.6
     - 50.3
     - divider
   * - clk_out swing into 100 fF, V
     - 1.83
     - 1.60
     - 1.96
     - divider
   * - cml_div2 power, mW
     - 1.04
     - 1.01
     - 1.08
     - divider
   * - Two cml_to_cmos with the PHY load, mW
     - 3.08
     - 2.68
     - 3.53
     - divider
   * - tspc_div16 power, mW
     - 0.18
     - 0.16
     - 0.19
     - divider
   * - ibias_vco and ibias_cml, uA
     - 49.9
     - 50.5
     - 49.9
     - bias
   * - ibias_cp and ibias_pd, uA
     - 20.0
     - 20.2
     - 20.0
     - bias
   * - vmid, V (source impedance, kOhm)
     - 0.900 (7.7)
     - 0.855 (9.0)
     - 0.945 (6.4)
     - bias
   * - Bias start-up, ns
     - 471
     - 510
     - 409
     - bias
   * - Bias power, mW
     - 0.41
     - 0.38
     - 0.46
     - bias
   * - Detector threshold, code 0, V
     - 0.400
     - 0.438
     - 0.380
     - peak
   * - Detector threshold, code 4, V
     - 0.721
     - 0.758
     - 0.711
     - peak
   * - Detector threshold, code 8, V
     - 1.040
     - 1.073
     - 1.045
     - peak
   * - Detector hysteresis at code 8, mV
     - 21.3
     - 22.2
     - 22.6
     - peak
   * - Detector response, ns
     - 13.4
     - 20.8
     - 10.9
     - peak
   * - Detector power, mW
     - 0.38
     - 0.36
     - 0.41
     - peak
   * - Pump up and down at vmid, code 1, uA
     - 344 / 347
     - 280 / 281
     - 427 / 432
     - pump_dc
   * - Up and down mismatch, %
     - -0.80
     - -0.57
     - -1.18
     - pump_dc
   * - Up at vdd - 0.4 V, down at 0.4 V, change from vmid, %
     - -3.7 / -3.5
     - -4.2 / -4.2
     - -3.9 / -3.4
     - pump_dc
   * - vt_low and vt_high thresholds, V
     - 0.451 / 1.355
     - 0.427 / 1.285
     - 0.473 / 1.423
     - pump_dc
   * - PFD reset delay, ps
     - 181
     - 243
     - 140
     - pump_dc
   * - Pump and PFD power, enabled and in standby, mW
     - 0.89 / 0.75
     - 0.71 / 0.58
     - 1.13 / 0.98
     - pump_dc

Known limits
------------

- The PFD reset delay is 140 ps at ff, under the 150 ps that the plan asks for (pump_dc bench). The static phase error rows are met with it.
- The band span at ss is 2.1 steps against the 2.5 of the band plan.
- Jitter and phase noise are not estimated yet, so their rows stand in ``signoff/pending``.
- Relock and cold start need the logic, which is not built yet.
