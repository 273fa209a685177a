Dratank datasheet
=================

Dratank is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 32 to a 3.2 GHz clock for a DRAM PHY. The oscillator is an NMOS cross-coupled LC core on a 2 nH centre-tapped coil, tuned by a 5-bit MIM bank and staggered accumulation varactors. Its tail current comes from a 6-bit DAC and is set to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL crosses zero, so tail-current noise barely reaches the phase (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle compares the swing with a 4-bit set point (same work, section 5.11). The feedback divider is a CML divide-by-2, a CML-to-CMOS converter and four TSPC stages. Every block is a SPICE subcircuit on sky130 devices in ``spice/``.

Every figure below says where it comes from. "Extraction" means a simulation in which the oscillator core, the one drawn block, is its extracted layout (capacitance only) and every other block is its hand-written netlist with estimated junction areas and wire loads. "Schematic" means the hand-written netlists alone, and "model" means the sampled loop model with parameters measured at that corner on the netlists that the same run simulates. Figures from before the core was drawn say "schematic". Phase noise and jitter are estimates from simulated sensitivities and device noise (``.noise``), because ngspice has no periodic noise analysis and its devices are silent in transient.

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
     - 100 MHz reference, CMOS, duty cycle 45 to 55 %; the divider is released on a rising edge and first compared a period later, so the duty cycle does not enter a relock, and the model's relock sweep runs at both ends of this range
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
     - divider reset, active low; a flip-flop beside the divider passes it on the next rising ``ref`` edge, 86 to 145 ps after that edge over the corners (``retime`` bench, schematic); ``fb`` is high in reset, falls 6 and first rises 14 divider-clock periods after the synchroniser's sampling edge, because the TSPC counter starts at 2 of its 16 counts, which brings the first rising edge 1.25 ns early
   * - ``preset``
     - in
     - shorts vtune to vmid; open through a standby of up to 20 us, so the filter holds vtune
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
     - pump current 260, 350, 440 or 530 uA for codes 0 to 3 (at tt); code 0 is the default and code 1 runs after a short standby until the boost ends
   * - ``amp_high``
     - out
     - swing above the set point, asynchronous
   * - ``vt_low``, ``vt_high``
     - out
     - vtune below vdd/4 or above 3 vdd/4, held low while ``en_cp`` is low
   * - ``near``
     - out
     - the PFD's up and down pulses of the last reference edge both lay inside the phase-lock window (60 to 91 ps each side over the corners), held for the cycle
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V +-5 %

Operating conditions
--------------------

The corners are the locked ones: tt (1.8 V, 27 C), ss (1.71 V, 105 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors).

Results
-------

The figures come from one ``signoff run signoff/dratank.toml`` made by ``.ci/run`` on a clean clone of commit 8b6125a (the logic rows from that of fa4efb4), with the oscillator core as its extraction and the other blocks as schematics (called "the sign-off run on the extraction" below). The pump rows hold no core and are schematic. The jitter row is held at ss only, and the model bench prints it at every corner.

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - tt
     - ss
     - ff
   * - band_low_edge: lowest frequency, GHz
     - at most 3.12
     - 2.870
     - 2.736
     - 3.014
   * - band_high_edge: highest frequency, GHz
     - at least 3.28
     - 3.523
     - 3.389
     - 3.665
   * - band_overlap: least overlap of adjacent bands, %
     - at least 30
     - 68.2
     - 57.5
     - 74.5
   * - static_phase_error: worst of vmid, vdd/4 and 3 vdd/4, ps (pump, schematic)
     - -40 to 40
     - 6.9
     - 8.0
     - -5.2
   * - static_phase_error_mismatch: mean and 3 sigma of 15 samples, ps (pump, schematic)
     - -40 to 40
     - -21.2 to 28.8
     - -20.9 to 32.9
     - -24.0 to 26.8
   * - bandwidth, MHz
     - 2.5 to 5
     - 4.00
     - 3.55
     - 4.26
   * - phase_margin, degrees
     - at least 50
     - 55.8
     - 58.6
     - 51.2
   * - jitter, 10 kHz to 50 MHz, ps rms (estimated)
     - at most 1.5 at ss
     - 0.45
     - 0.48
     - 0.45
   * - oscillator phase noise at 1 MHz, dBc/Hz (stretch, estimated)
     - -115
     - -115.3
     - -114.5
     - -110.0
   * - reference_spur, dBc
     - at most -40
     - -76.8
     - -83.3
     - -68.7
   * - lock_error: largest phase error over the last ten cycles, ps
     - at most 40
     - 14.8
     - 12.1
     - 19.0
   * - model_error: model against transistors, % of the first error
     - at most 20
     - 13.7
     - 17.5
     - 17.1
   * - power of the locked loop, mW
     - at most 36 at tt
     - 13.1
     - 13.4
     - 13.3
   * - relock, us (``make plant-cases``)
     - at most 1
     - 0.775
     - 0.875
     - 0.665
   * - cold_start, us
     - at most 40
     - 26.98
     - 26.91
     - 26.93
   * - tail_step_swing (project's own): least swing across a tail-code step, % of settled
     - at least 90
     - 99.4
     - 99.6
     - 99.5
   * - tail_step_edges (project's own): divider edges missing across the steps
     - 0
     - 0
     - 0
     - 0
   * - tail_step_phase (project's own): largest change of the divider period, ps
     - at most 10
     - 2.3
     - 1.3
     - 2.6
   * - logic bench: failed cases, cases, unknown outputs after reset
     - 0, at least 6, 0
     - 0, 26, 0 (one run, no corner)
     -
     -

The stretch row of oscillator phase noise is met at tt and missed at ss and ff, by 1.6 and 3.1 dB. A stretch row gates nothing. The bandwidth and phase margin rows come from the gain bench, the pump current, filter and tuning curve measured at the lock point of each corner, with the same sampled model.

Oscillator
----------

The core has a 5-bit bank of 33.6 fF MIM units, three groups of accumulation varactors on vtune at staggered bias (seven, six and seven a side), a fourth group of four on fixed taps that brings the K_TAIL null back near 0.8 V, and 0.70 pF of fixed MIM. Its wiring comes from the extraction of the drawn cell (section Drawn core), and each tank line carries 30 fF of estimated wiring to the blocks outside it. The fixed MIM was sized on the extraction so that the lowest edge at ff and the highest at ss keep about equal margins.

The vco bench, with the core loaded by cml_div2 and its converter, the clk_out converter with 100 fF and the peak detector, gives the band table at both ends of the tuning window, which are the window comparators' thresholds vdd/4 and 3 vdd/4 (``signoff sim signoff/dratank.toml vco`` at each corner, extraction). vtune is held through 1 MOhm on the loop filter, as in the loop, because the filter's ripple capacitor takes part of the tank's second harmonic through the varactors, which moves the frequency by about 0.1 % against a source on vtune. The reach is the least number of band steps from vmid to each window end over the bands that can hold 3.2 GHz, and it must be at least 1.13: 0.77 step of band-search error and 0.36 step of held-band drift over temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin margin, %
     - fmax margin, %
     - Band step
     - Reach low / high, steps
     - K_VCO at vmid, MHz/V
   * - tt
     - 8.0
     - 7.5
     - 0.59 % (18.9 MHz)
     - 1.84 / 1.86
     - 81.2
   * - ss
     - 12.2
     - 3.4
     - 0.73 % (23.3 MHz)
     - 1.35 / 1.32
     - 78.1
   * - ff
     - 3.4
     - 11.9
     - 0.50 % (15.9 MHz)
     - 2.51 / 2.51
     - 86.5

The tail current comes from a floor of 0.5 mA and 63 units of 150 uA (18/1 um nfets, long for low flicker noise), all on one bias line that a 6/1 um diode takes from the bias generator's 50 uA. The three low bits switch groups of 1, 2 and 4 units, and a static decoder in the core turns the three high bits into seven segments of 8 units, so a carry that the tracking trim meets (15 to 16, 23 to 24, 31 to 32) moves 7 units out and 8 in. Each group has a series switch between its drain and the pair's tail, whose driver turns it on fast and off slowly, so arriving units reach the tail before leaving ones let go and the tail current never dips. A unit that leaves the tail draws nothing, so the DAC takes only the tail's own current. Its gate stays on the bias line, and the kick of its channel charge on that line is measured by the tail_step bench (table below). A 0.5 pF MIM on the tail node keeps the K_TAIL null near the set point. In standby, ``en`` opens a series switch in the tail, and the bias line and the varactor bias divider stay biased, so the varactors' gates hold their bias and the oscillator comes back at its settled frequency. The divider's switches take their gate from the bias line, so the divider draws its 30 uA while the bias generator runs and nothing when it is off.

The tail_step bench runs the core with the coil, the divider chain and the detector at band 16, and steps the tail code from 15 to 16, 23 to 24, 31 to 32 and from the trimmed code to one above and one below, each step and back 20 ns apart. It prints the least swing across the steps as a share of the settled swing, the largest change of the divider output's period against the period before the step, and the divider edges that went missing. The rows are the project's own (``signoff/dratank.toml``).

The figures come from ``signoff sim signoff/dratank.toml tail_step --corner CORNER`` of the segmented DAC, one corner at a time (extraction). The kick is the bias line's largest excursion against its mean before the step, and the tail current is averaged over four oscillator cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed code
     - Least swing across a step, % of settled
     - Largest divider period change, ps
     - Missing divider edges
     - Bias-line kick, one unit, mV
     - Bias-line kick, carry, mV
     - Core supply at the trimmed code, mW
   * - tt
     - 22
     - 99.1
     - 1.8
     - 0
     - 1.95
     - 13.0
     - 7.0
   * - ss
     - 28
     - 99.5
     - 1.0
     - 0
     - 1.94
     - 13.4
     - 8.3
   * - ff
     - 19
     - 99.4
     - 2.4
     - 0
     - 1.89
     - 18.4
     - 6.5

The carry's kick is a spike of about 0.3 ns, while the arriving segment is on and the leaving units are not yet off. After it 1.5 to 4 mV remain, which the diode restores slowly. A step of one code moves the settled tail current by 168 to 185 uA, and the overlap at a carry raises the tail current by up to 1.26 mA over four cycles, which only raises the swing. With gate switching of the three low bits (the planted fault ``tail_dac_gate_switching``) the bias line falls by about 60 mV at a carry and the swing drops to 74.8 % at tt.

The tail sweep runs the core at band 16 with vtune at vdd/2 over all 64 tail codes (``make tail-sweep``, results in ``results/tail_sweep_*``). Its deck still holds vtune on a source, and the sweeps have not been rerun since the oscillator deck moved vtune onto the loop filter, which raised the swing at a given code by about 12 % at tt. On the extraction at tt the smallest K_TAIL is 0.87 MHz/mA at code 22 (3.91 mA, 0.772 V peak differential), from the sweep of the steering DAC with its 0.5 pF tail capacitor. Without that capacitor the null fell to code 10 (0.375 V). The sweeps at ss and ff ran on the schematic of the earlier core, before the drawing added varactors, and have not been rerun. There the null was at code 16 (0.733 V) at ff, and at ss the frequency only fell with the swing above 0.3 V.

The set-point register default is detector code 5 (0.80 V). It was chosen on the schematic as the detector code just below the typical null, and on the extraction the smallest K_TAIL at tt lies at 0.77 V, just below it. The loop and model benches trim the tail at each corner to the first code whose swing reaches 0.80 V, as the amplitude trim does. The table comes from the model bench at each corner on the extraction in the clean-clone sign-off run of fa4efb4, which gave the same figures as the runs that wrote ``tests/cases/plant_*.json``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed tail code
     - Tail current, mA
     - Swing, V peak differential
     - K_TAIL at the code, MHz/mA
     - Codes to spare, %
   * - tt
     - 22
     - 3.88
     - 0.80
     - -0.10
     - 65
   * - ss
     - 28
     - 4.85
     - 0.82
     - -0.62
     - 56
   * - ff
     - 19
     - 3.41
     - 0.84
     - +1.35
     - 70

Drawn core
----------

The oscillator core is the one drawn block. ``layout/vco_core.py`` draws it with klayout.db (``make layout`` writes ``build/layout/vco_core.gds``, and ``make layout-png`` draws ``doc/vco_core_layout.png`` from it with ``layout/plot.py``). Every bench of ``signoff/dratank.toml`` simulates its extraction, capacitance only, and the coil stays a pi model outside the cell.

.. image:: vco_core_layout.png
   :width: 300

The tank axis runs up the middle of the cell, with the coil joining at the top edge on met5. From the top down come the fixed capacitors, the bank with each switch on the axis between its two halves, the varactor groups under their coupling capacitors, the pair, the tail array and, farthest from the tank, the bias resistors and the logic row. Each side's tank net is a met4 spine under a met5 strip, 6 um from the other side's, and met4 strips over the via3 rows join the top plates to it. The pair is an interdigitated array of two-finger units with dummies. The tail DAC's units are 18/1 um fingers in two rows of two-finger slots around their own drain strips, dealt to the bits in pairs mirrored through the array's centre, with the floor and the diode beside the rows. The units are dealt to the three low bits and the seven segments in pairs mirrored through the array's centre, with ten drain buses a row and an li-only ptap under each row. Above them a row holds the floor cascode, the ten drain switches and the enable switch, with the switch drivers and the decoder gates in two rows beside it, all in one ptap ring, and the 0.5 pF tail MIM sits beside the strap from the enable switch to the pair. Each varactor group's gate resistor sits under its own coupling capacitor, so the gate node stays inside its group.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Cell size
     - 112.4 x 330.6 um
     - ``make layout``
   * - Area (``vco_core.area_um2``, reported, no limit)
     - 37,159 um2
     - signoff lvs check
   * - Devices matched by LVS
     - 224 after merging, 18 ports
     - signoff lvs check
   * - Wiring capacitance (``vco_core.wiring_fF``), whole cell
     - 2,450 fF
     - signoff pex check

Before drawing, the floor plan gave an estimate of about 25 fF a side of tank wiring (150 um of spine and the straps to the pair, at about 0.15 fF/um), against the 40 fF a side that the schematic kept for it (15 fF of estimated tank wiring and an allowance of 25 fF). The nets inside the core kept the schematic's estimates. The extraction holds far more, mostly as capacitance between the tank and the nets beside it rather than to ground (``python3 -m dratank.wiring`` on the extracted core in the netlist of the clean-clone run of fa4efb4).

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated, fF
     - Extracted, fF
     - Largest parts of the extraction
   * - outp, outn
     - 25 each
     - 124 and 124
     - 26 between them, 28 to vss, the rest to the switch and gate nodes under the spines
   * - Switch nodes sp0..sp4, sn0..sn4
     - 1.6 to 10.6 each, 47 in all
     - 9 to 53 each, 237 in all
     - the tank's met4 strips over the bottom plates, and 18 fF across the bit-4 switch
   * - Varactor gate nodes vgp1..vgp4, vgn1..vgn4
     - 2 each
     - 16 to 22 each
     - the tank's strips over the coupling capacitors' bottom plates, vss
   * - tail, and the DAC's sum node tsum
     - 10, and none
     - 88 and 153
     - not broken down for the steering DAC

The first drawing lowered fmax at ss from 3.421 GHz (schematic, no wire loads inside the core) to 3.190 GHz. Four attempts, recorded in ``doc/attempts/band_edges_extracted.rst``, brought it back: less wiring on the gate nodes and between the spines, the fixed MIM trimmed from 9.65 to 9.1 um squares, and one varactor more in each tuning group.

The core bench gives the band edges of the extracted core. It runs the core with the coil model, a 50 uA bench bias and the estimated loads of its next stages (30 fF and 11.6 kOhm a side, from an AC run of the divider, both converters and the detector at 3.2 GHz), with 30 fF of wiring to them, and holds vtune through 1 MOhm on an estimate of the loop filter and pump output (27 kOhm, 8.8 pF and 0.42 pF). The figures below come from ``signoff run signoff/vco_core.toml`` on this layout in the clean-clone run of fa4efb4 (extraction), which ended ``SIGNOFF OPEN`` with only Magic's licon.16 markers open.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, GHz
     - fmax, GHz (row: at least 3.28)
     - Overlap, %
   * - tt
     - 2.868
     - 3.520
     - 67.7
   * - ss
     - 2.736
     - 3.388
     - 57.3
   * - ff
     - 3.010
     - 3.663
     - 73.9

Loop
----

The gain bench measures the pump current against vout at the default and the highest code, fits R, C1 and C2 to the impedance at vtune with the pump and the oscillator on it, finds the lock band and its tuning curve at seven points, and gives the bandwidth and phase margin of the sampled model at the lock point. The model bench measures the same and goes on to the noise, the plant and the logic. The tables of this section come from the sign-off run before the core was drawn (model from schematic figures, and the loop on schematics). The README gives the same rows and the loop figures from the sign-off run on the extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Pump current at vmid, code 0, uA
     - 258
     - 209
     - 321
   * - Pump current at vmid, code 3, uA
     - 523
     - 424
     - 652
   * - R, kOhm
     - 26.3
     - 31.2
     - 21.7
   * - C1, pF
     - 8.85
     - 9.90
     - 7.86
   * - C2 with pump and tuning input, pF
     - 0.792
     - 0.778
     - 0.811
   * - Lock band
     - 13
     - 6
     - 22
   * - vtune at lock, V
     - 0.906
     - 0.795
     - 1.028
   * - K_VCO at lock, MHz/V
     - 78.2
     - 70.8
     - 76.1
   * - Icp R K_VCO against the plan (350 uA, 27 kOhm, 50 MHz/V)
     - 1.12
     - 0.98
     - 1.12
   * - Crossover, MHz
     - 2.42
     - 2.11
     - 2.49
   * - Bandwidth at code 0 / code 3, MHz
     - 3.89 / 7.46
     - 3.36 / 6.44
     - 4.00 / 7.71
   * - Phase margin at code 0 / code 3, degrees
     - 57.7 / 52.6
     - 59.4 / 53.4
     - 55.1 / 53.2
   * - Reference spur, dBc
     - -78.8
     - -85.7
     - -69.9
   * - Supply pushing at the lock point, MHz/V
     - -52.6
     - -48.0
     - -48.2

The spur is the 100 MHz component of the tuning ripple of the PFD, pump and filter on transistors with aligned inputs, times K_VCO at lock.

About a tenth of the tuning gain reaches the tank late. The varactors' gates are AC-coupled and biased through high-value taps, so a step of vtune moves the frequency by most of its step at once and by the rest with a time constant of tens of nanoseconds. ``benches/vtune_step.sp`` measures it at each corner's lock band, trimmed tail code and lock voltage on two loaded oscillators, one stepped by 50 mV and one held at the end voltage, and the model carries it as K_VCO ((1 - a) + a/(1 + s tau)), in the gain, model and loop benches alike. In the clean-clone run of 8b6125a (gain bench, extraction) a is 0.108, 0.095 and 0.183 and tau 48.5, 63.4 and 32.9 ns at tt, ss and ff. The lag costs 3.1, 2.7 and 4.6 degrees of phase margin (55.8, 58.6 and 51.2 degrees against 58.9, 61.3 and 55.8 without it) and 0.06 to 0.11 MHz of bandwidth (4.00, 3.55 and 4.26 MHz). To keep the ff margin above the row's 50 degrees, the filter's ripple capacitor went from 385 to 100 fF. With the pump output, the tuning input and the wiring, the benches fit C2 at 0.72, 0.67 and 0.78 pF and the filter's pole at 9.2, 8.3 and 10.5 MHz at tt, ss and ff (``tests/cases/plant_*.json``, model bench on the extraction before the varactor divider was kept on through standby). The tables of this section predate that change.

The loop bench runs the whole loop on transistors, every analog block of ``spice/dratank.spice`` with the estimated wire loads between blocks, clk_out into 100 fF, as a relock after a short standby. The band and tail codes are held, the oscillator is off, and vtune and C1 start at the deck's own lock voltage, where the logic holds them on the filter through a short standby. That voltage comes from the measured tuning curve slowed by the trapezoidal rule's error at the deck's step. The oscillator is enabled at the logic's own lead on the release, 95 ns less the routed logic's delay, and starts from a kick at its enable. On one falling reference edge the divider is released and the PFD and pump are enabled, the pump at code 3 for the boost that the logic's own exit gives and then at code 0. The enable is moved by less than one divider clock period so that the retimed release comes 250 ps before a rising edge of the divider clock, so the synchroniser samples at once, which with the counter's preload is the largest start error (the feedback edge early). Sources drive the enables through kit-device drivers, and the reference comes through a 50 Ohm source and the clock driver. The run lasts until the model, started at the same voltage with the guessed start error of either sign, holds within 25 ps of zero, and 14 cycles more, or until twelve cycles past the end of the boost if that is later, with a 6 ps step, so the lock rows are read at the default code and ``near`` is counted after the boost. The model starts from the same first error and the same voltages on C1 and on vtune (the mean of the nanosecond before the first reference edge, since vtune carries the tank's second harmonic), the measured tuning curve slowed by the trapezoidal rule's error at the loop deck's own steps, the pump currents against vout and the same pump codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - First phase error, ps
     - 1192
     - 1362
     - 1087
   * - Synchroniser wait, ps
     - 491
     - 472
     - 505
   * - Relock to within 20 ps of the final error, transistors, us
     - 0.455
     - 0.645
     - 0.335
   * - Relock, model, us
     - 0.435
     - 0.625
     - 0.315
   * - Settled phase error (fb minus ref at the PFD pins), ps
     - -10.8
     - -12.9
     - -11.3
   * - Largest difference from the model, % of the first error
     - 12.3
     - 12.5
     - 13.8
   * - Supply power, locked, mW
     - 13.4
     - 13.6
     - 13.7
   * - CPU of the transistor run, minutes
     - 20.8
     - 26.3
     - 27.5

The settled error on transistors is larger than the pump bench's static phase error. The pump bench found that the divider's old output stage gave a slow feedback edge (64 ps against 26 ps on ref), which the PFD read 13 ps late, and the stage now matches the reference driver. The loop still settles at the error in the table, and the rest of the difference has not been isolated. The pump bench holds vout at a fixed voltage, while in the loop vtune moves during each pump pulse. The relock row itself needs the logic and the model's relock, which are not built yet.

The lock transient and the tuning curves below are from the loop and vco benches of the clean-clone run of 8b6125a at tt (extraction), drawn by ``python3 -m dratank.plots``; the tail sweep predates the DAC without a dump.

.. image:: ../results/lock_tt.png

.. image:: ../results/tuning_tt.png

.. image:: ../results/tail_sweep_tt.png

Phase noise and jitter
----------------------

The model bench estimates the phase noise of each source and shapes it by the sampled loop. The tables of this section come from the sign-off run before the core was drawn (model with schematic figures, estimated), and the README gives the rows from the run on the extraction. The tank's share comes from its impulse sensitivity function, read from 20 small charge kicks in one transient at the lock point, times the tank's loss noise from ``.noise`` at eight points of the cycle. The tail's share is K_TAIL at the trimmed code times the tail DAC's noise current from ``.noise``, flicker included (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). The varactor, filter and pump shares are K_VCO times their noise on vtune, the pump gated by its on-time in each cycle. The dividers, PFD and output buffer add white edge noise from ``.noise`` at their switching points over the edge's slope. The reference is an assumed profile that the design places on its reference input: -120 dBc/Hz at 1 kHz, -135 at 10 kHz, -142 at 100 kHz and -145 dBc/Hz from 1 MHz on. The jitter is integrated from 10 kHz to 50 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Integrated jitter, ps rms
     - 0.436
     - 0.461
     - 0.409
   * - tank
     - 0.067
     - 0.068
     - 0.066
   * - tail
     - 0.012
     - 0.049
     - 0.012
   * - varactor
     - 0.075
     - 0.086
     - 0.061
   * - filter resistor
     - 0.062
     - 0.074
     - 0.048
   * - pump and bias
     - 0.268
     - 0.314
     - 0.220
   * - dividers and PFD
     - 0.092
     - 0.116
     - 0.079
   * - output buffer
     - 0.014
     - 0.015
     - 0.012
   * - reference profile
     - 0.308
     - 0.285
     - 0.320
   * - Free-running oscillator at 1 MHz, dBc/Hz
     - -115.7
     - -114.1
     - -116.8
   * - Pump on-time a cycle, ps
     - 307
     - 384
     - 249
   * - Jitter of 1 mV rms of white supply noise through the pushing, ps rms (not random jitter, not added)
     - 0.35
     - 0.34
     - 0.32

The supply noise of 1 mV rms, white from 10 kHz to 50 MHz, is a stated assumption, and its jitter covers only the oscillator's pushing, not the dividers or the buffer.

.. image:: ../results/phase_noise_ss.png

Corner crossings
----------------

Each block's shortest bench ran once, outside CI, at the crossings that the ranges allow: ss transistors at -40 C, ff transistors at 105 C and 1.71 V, and ss and ff transistors with the other passive corner (``corners/crossings.toml``, ``make crossings``, ``results/crossings.md``, schematic). The bias generator and the divider chain work at every crossing. The oscillator meets its rows at every crossing, with its edge margins down to 1.3 % (fmin at ss with low passives) and 1.9 % (fmax at ff with high passives). The peak detector's thresholds move by up to 38 % at three crossings, and the pump misses at slow and cold (static phase error 41.6 ps at 3 vdd/4, vt_high at 1.443 V, almost no charge in the first cycle after enable). Both stay open in ``signoff/pending``.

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
     - 688
     - 940
     - 513
     - divider
   * - First fb edge after rstb, beyond eight clock periods, ps
     - 467
     - 655
     - 349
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
     - 0.401
     - 0.446
     - 0.374
     - peak
   * - Detector threshold, code 4, V
     - 0.721
     - 0.763
     - 0.705
     - peak
   * - Detector threshold, code 8, V
     - 1.042
     - 1.081
     - 1.040
     - peak
   * - Detector hysteresis at code 8, mV
     - 21.0
     - 20.9
     - 21.2
     - peak
   * - Detector response, ns
     - 12.4
     - 17.4
     - 9.6
     - peak
   * - Set-point step, worst time to within 1 mV of the settled reference (5 to 6, 7 to 8 and back), ns
     - 30.0
     - 34.0
     - 26.1
     - peak_setpoint
   * - Detector power, mW
     - 0.38
     - 0.36
     - 0.41
     - peak
   * - Pump up and down at vmid, code 0, uA
     - 258 / 258
     - 209 / 209
     - 320 / 322
     - pump_dc
   * - Pump up and down at vmid, code 3, uA
     - 523 / 523
     - 425 / 423
     - 651 / 653
     - pump_dc
   * - Up and down mismatch at code 0, %
     - -0.19
     - 0.12
     - -0.46
     - pump_dc
   * - Up at vdd - 0.4 V, down at 0.4 V, change from vmid, %
     - -2.5 / -3.3
     - -2.7 / -3.7
     - -2.7 / -3.3
     - pump_dc
   * - vt_low and vt_high thresholds, V
     - 0.451 / 1.355
     - 0.427 / 1.285
     - 0.473 / 1.423
     - pump_dc
   * - PFD reset delay, ps
     - 110
     - 142
     - 86
     - pump_dc
   * - Charge gain at -15 / +15 ps of skew, % of the gain at the sweep end
     - 101 / 102
     - 104 / 103
     - 104 / 107
     - pump
   * - Pump and PFD power, enabled and in standby, mW
     - 0.93 / 0.71
     - 0.75 / 0.56
     - 1.16 / 0.91
     - pump_dc

There is no dead zone: the charge gain at 15 ps of skew either way stays within 10 % of the gain at the end of the sweep at every corner, and the reset delay is at most 142 ps. The pump and PFD draw 0.93 mW at tt against the plan's 0.9 mW, because the dummy buffer's sink grew from 10 to 30 uA to hold the dummy branch at the window ends.

Control logic
-------------

``rtl/dratank_ctrl.sv`` runs on the reference clock. The feedback clock's rising and falling edges are counted in their own domain and cross into the reference domain in Gray code, sampled first on the falling reference edge, half a period away from locked feedback edges. The enables ``div_rstb``, ``cp_en``, ``vtune_preset`` and ``icp`` change on the falling reference edge. ``div_rstb`` rises one cycle before ``cp_en``, because the divider's retiming flop passes it on the next falling edge, the one on which ``cp_en`` rises and ``vtune_preset`` falls. The divider's start therefore depends on the flop's delay alone, not on the routed logic's. ``bias_en`` and ``vco_en`` are registered on the rising edge and stay high until ``cp_en``, ``div_rstb`` and the logic's copy of the divider's retimed reset have fallen, so every path that stops the oscillator stops the pump and the divider first. Under ``rst_n`` every enable falls at once.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk_ref``, ``rst_n``
     - in
     - 100 MHz reference; reset, asserted asynchronously and released on the reference
   * - ``fb_clk``
     - in
     - divider output ``fb``
   * - ``enable``, ``standby``
     - in
     - PHY requests, synchronised
   * - ``amp_high``, ``vt_low``, ``vt_high``
     - in
     - detector and tuning window comparators, synchronised
   * - ``near``
     - in
     - phase-lock window of ``lock_detect``, synchronised
   * - ``band[4:0]``, ``tail[5:0]``, ``setpoint[3:0]``, ``icp[1:0]``
     - out
     - analog codes
   * - ``bias_en``, ``vco_en``, ``div_rstb``, ``cp_en``, ``vtune_preset``
     - out
     - enables
   * - ``locked``
     - out
     - the loop is locked; the PHY waits for it after a cold start
   * - ``relock_ready``
     - out
     - after a standby exit, ``near`` for READY_COUNT consecutive cycles, with both window comparators clear and no edge difference, once the boost and its 3-cycle trail are over, and only before the relock time-out; the PHY waits for it after a standby. After a standby with the rail flag set it rises with ``locked``
   * - ``lol``, ``cal_fail``
     - out
     - loss of lock since the last lock; calibration failed with the codes parked at band 16 and tail 32
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[7:0]``, ``prdata[7:0]``, ``pready``
     - APB
     - register block, zero wait states

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Description
   * - 0x0
     - CTRL
     - [0] recal_en, [1] band_override, [2] tail_override, [3] recal (write 1)
     - 0x01
     - a loss of lock restarts the band search when recal_en is set; an override uses the BAND or TAIL register instead of the search or trim; recal restarts the calibration from LOCKED or CAL_FAIL
   * - 0x1
     - SETPOINT
     - [3:0]
     - 0x05
     - detector code of the amplitude set point (0.80 V peak differential at tt), from the typical-corner tail sweep
   * - 0x2
     - LOCK_COUNT
     - [7:0]
     - 0x40
     - lock qualification in units of four reference cycles (256 cycles), with ``near`` in every one of them; values 0 and 1 give the floor of 8 cycles
   * - 0x3
     - ICP
     - [1:0] default code, [3:2] boost code
     - 0x04
     - pump codes: 0 (260 uA) in lock, 1 (350 uA) for the boost after a short standby
   * - 0x4
     - BOOST
     - [7:0], 0 to 50
     - 0x32
     - boost after a short standby, in pump cycles (50), run whole; ``relock_ready`` never rises before it and its trail end. An exit after a longer standby runs no boost. A write above 50 keeps 50
   * - 0x5
     - BAND
     - [4:0]
     - 0x10
     - reads the band code; a write sets the override value
   * - 0x6
     - TAIL
     - [5:0]
     - 0x20
     - reads the tail code; a write sets the override value
   * - 0x7
     - STATUS
     - [0] locked, [1] lol, [2] cal_fail, [3] rail, [4] relock_ready, [5] amp_high, [6] vt_low, [7] vt_high
     - 0x00
     - lol and rail are sticky and are cleared by writing 1; rail is set when a window comparator stays set for 256 cycles while locked
   * - 0x8
     - STATE
     - [2:0]
     - 0x00
     - OFF, BIAS_WAIT, AMP_TRIM, BAND_SEARCH, SETTLE, LOCKED, STANDBY, CAL_FAIL as 0 to 7
   * - 0x9, 0xA
     - COUNT
     - [7:0], [1:0]
     - 0x00
     - feedback edges counted in the last search window (512 at the target)
   * - 0xB
     - READY_COUNT
     - [7:0], 8 to 16
     - 0x08
     - consecutive ``near`` cycles, counted through the boost, that raise ``relock_ready`` once the boost is over. A write below 8 keeps 8 and one above 16 keeps 16

BOOST and READY_COUNT are limited when written so that, with ``near`` held off through the whole boost, ``relock_ready`` still rises within 0.9 us of the standby pin and 8 cycles ahead of the 98-cycle relock time-out. No legal value can therefore raise ``lol`` on a relock that works (logic case ``register_limits_relock``: both registers at their limits and ``near`` held off for the whole boost, ``relock_ready`` at 0.825 us, no ``lol``).

Cold start
~~~~~~~~~~

When ``enable`` rises, the sequencer waits 200 cycles for the bias, then trims the tail code by a 6-step binary search at band 16 with vtune held at vmid (48 cycles a step). The band search follows, a 5-step binary search with vtune at vmid. Each step restarts the divider on a falling reference edge and counts both feedback edges over 256 cycles, and a count of 511 or more (of 512 at the target) raises the code, which lowers the frequency. A sixth window then counts the other band of the last pair and keeps the one nearer the target. Three steps of the two-threshold rule below refine the tail code at the chosen band. Then the divider and pump start on one falling edge at the default pump code, and ``locked`` rises once the accumulated difference of feedback and reference edges has stayed within ±1 for the qualification count with both window comparators clear. If the trim or the search ends at a code limit without a crossing, the logic enters CAL_FAIL with the codes parked.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - bias wait
     - 200
   * - tail trim, six steps of 48
     - 288
   * - band search, six windows of 16 + 256 + 4
     - 1656
   * - tail refinement, three steps of 48 + 24
     - 216
   * - acquisition and lock qualification
     - about 290

The model bench puts the cold start at 26.47 us at every corner (``make plant-cases``, model with the logic under cocotb), the same for each of eight target positions across one band step, because every step has a fixed length and no run slipped a cycle during acquisition.

Lock and tracking
~~~~~~~~~~~~~~~~~

The edge difference is kept from the moment the pump is enabled and is never cleared. A difference of ±2 is a loss of lock: ``lol`` rises, ``locked`` falls and the band search restarts when recal_en is set. A window comparator never drops a locked clock, because a railed loop slips cycles and so reaches ±2 on its own. While locked, every 1024 cycles the logic reads ``amp_high`` at the set point and, for 24 cycles, at the set point plus one. It steps the tail code up when the swing is below both, down when it is above both, and holds between them.

``lock_detect`` qualifies both status outputs on the phase. Each of the PFD's pulses, delayed by three minimum inverters, clocks a flip-flop that samples the other pulse, so the two flags say that the feedback edge lagged or led the reference edge by less than the delay. Their AND is registered on the next rising reference edge and held for the cycle, and ``en_cp`` low clears it. ``locked`` needs ``near`` in every cycle of the qualification count, and the count restarts on any cycle without it.

.. list-table::
   :header-rows: 1

   * - lock_detect bench
     - tt
     - ss
     - ff
   * - window, feedback early, ps
     - 69.7
     - 90.7
     - 59.7
   * - window, feedback late, ps
     - 70.7
     - 90.7
     - 60.9
   * - supply current, uA
     - 10.7
     - 9.8
     - 10.7

These figures come from ``signoff sim signoff/dratank.toml lock_detect`` at each corner (schematic), which sweeps the feedback phase by 5 ps a cycle through the real PFD with the pump's switch-gate load on its outputs. Each input is one minimum inverter, 1.6 fF, which moves the PFD's balance by 0.02 ps.

Standby
~~~~~~~

While ``standby`` is high, the band and tail codes are held, the oscillator, dividers and pump are off, and the bias (with the pump reference and the varactors' bias divider) stays on. For the first 20 us (2000 reference cycles) of a standby the preset stays open and the loop filter holds vtune at the voltage that the loop left. After that the logic presets vtune to vmid, because leakage may have moved it. ``locked`` and ``relock_ready`` are low. Entering standby, the pump and the divider stop on the next rising reference edges, and ``vco_en`` falls after them.

The exit follows a fixed order, counted in reference cycles from the first rising edge at which the synchronised ``standby`` is low (two edges after the pin falls):

.. code-block:: text

   cycle         0    1          9    10                    60   63 (READY_COUNT near cycles held)
   standby_s  ‾‾\____________________________________________________________________________
   vco_en     ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   div_rstb   ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   divider    _____________________/‾‾ runs from the retimed rising edge ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   cp_en      _____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   icp        ___ 1 (boost, held exit) ___________________ | 0 (default) _____________________
   near       ________________ counted ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   relock_ready __________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾

``vco_en`` rises at cycle 1, and the oscillator has 8 cycles to wake (it settles within 45 to 54 ns, standby-exit deck). ``div_rstb`` rises at cycle 9, and on the rising edge at 10 the divider's retiming flop starts the divider and ``cp_en`` rises. The divider's output is high in reset, and its first rising edge comes a whole reference period later, so the first pair that the PFD compares is the reference edge at cycle 11 and the divider's first rising edge, which trails it by the flop's delay, the synchroniser's wait of 0 to 625 ps and the divider's own first-edge delay, less the 1.25 ns preload. The reference's duty cycle does not enter. After a held standby the pump runs at the boost code for BOOST cycles (50) and then at the default code. ``relock_ready`` rises once ``near`` has held for READY_COUNT consecutive cycles (8) with both window comparators clear and no edge difference, counted through the boost, and not before three cycles after the boost, because ``near`` judges the pulses of three edges back. After a standby longer than 20 us the pump runs at the default code from the start, and ``relock_ready`` follows the same count. If ``relock_ready`` has not risen 98 cycles after cycle 0, ``lol`` rises, the loop goes on settling, and ``relock_ready`` stays low until the next standby. A slip restarts the count and raises ``lol``. Every path that turns the oscillator on waits the same 8 cycles before the divider and pump start, the cold start included. If the rail flag was set during the last lock, the exit is a recalibration: the band search runs with no time-out and no ``lol``, and ``relock_ready`` rises with ``locked``. A cold start clears the rail flag.

The relock is measured by the model bench from the falling edge of ``standby`` until the phase error stays within 20 ps of its final value, and ``relock_ready`` from the same edge. Each corner runs 40 exits: a 2 us standby that holds vtune and a 21 us one that presets it, each at the calibration temperature and at the far end of the range (reached during a long standby), at 45 and 55 % reference duty cycle and at five synchroniser waits from 0 to 625 ps. A held exit starts with vtune moved by the leakage of a whole 20 us hold (hold deck with the varactor well estimate), down at 45 % and up at 55 %. At the far temperature the plant takes its band, swing, pump, window and detector thresholds, lock window, wake, divider delay, filter and tuning curve from the model bench's own runs there.

.. list-table::
   :header-rows: 1

   * - Model bench figure
     - tt
     - ss
     - ff
   * - Relock, every exit, us
     - 0.7055
     - 0.9355
     - 0.5655
   * - Relock after a held standby, us
     - 0.5955
     - 0.5755
     - 0.5355
   * - Relock after a preset standby, us
     - 0.7055
     - 0.9355
     - 0.5655
   * - Relock at the far temperature, us
     - 0.6855
     - 0.9255
     - 0.5555
   * - ``relock_ready``, latest, us
     - 0.6655
     - 0.6955
     - 0.6655
   * - ``relock_ready``, earliest, us
     - 0.2345
     - 0.5645
     - 0.3245
   * - ``relock_ready`` less the settle, held exits, largest, us
     - -0.07
     - -0.09
     - -0.13
   * - ``relock_ready`` less the settle, preset exits, largest, us
     - +0.27
     - +0.24
     - +0.13
   * - Start error of the worst relock, ps
     - -641
     - -392
     - -793
   * - vtune's drift over the 20 us hold, mV
     - 3.79
     - 3.38
     - 4.28

These figures come from the model bench of the clean-clone run of af8806b (model with the logic under cocotb, extraction). ``make plant-cases`` on the tree of 3e206ab wrote the committed plant models, with the 63-cycle boost of that tree.

The tail DAC's bias line stays up in standby, with its units at zero drain voltage. When ``vco_en`` rises, their drains come up and return channel charge to the bias line, so the swing overshoots to about 1.2 V peak differential about 10 ns after the enable and falls back to its final value with a time constant of 14 to 21 ns. It is within 5 % of its final value 49.5, 53.4 and 45.9 ns after ``vco_en`` at tt, ss and ff (standby-exit deck, extraction), against 86.5, 132.7 and 61.0 ns with the gate-switched DAC.

Routed logic
~~~~~~~~~~~~

The logic is placed and routed on sky130hd by the kit's stock OpenROAD flow (``flow/config.mk``, ``flow/dratank_ctrl.sdc``, ``flow/run``), synthesised onto the slow Liberty and timed at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) corners with a 5 % derate, early and late. ``make flow`` runs it into ``build/flow`` in about 10 minutes on 2 cores, and the ``flow`` bench of ``signoff/dratank.toml`` runs it again on every sign-off.

.. list-table::
   :header-rows: 1

   * - Clock or port group
     - Constraint
   * - ``clk_ref``
     - 10 ns, both edges used (the enables and the first Gray synchroniser stage are on the falling edge)
   * - ``fb_clk``
     - 8.7 ns, the highest band at ff (3.669 GHz) divided by 32
   * - Gray counts into the reference domain
     - at most one ``fb_clk`` period (8.7 ns) from any ``fb_clk`` register to the first synchroniser stage, no hold check
   * - ``div_running`` to the feedback counters
     - not timed, because ``div_running`` changes on the same falling edge as the divider's retiming flop, so ``fb_clk`` is stopped across its release
   * - ``enable``, ``standby``, ``amp_high``, ``vt_low``, ``vt_high``, ``near``, ``rst_n``
     - asynchronous, at most 2 ns of wire to the first synchroniser stage, no hold check
   * - APB inputs and outputs
     - 3 ns input and 3 ns output budget on the rising edge of ``clk_ref``
   * - Codes, enables and status
     - settled 5 ns after their launching edge, each loaded with 60 fF of estimated wire (300 um at 0.2 fF/um) and the gates it drives (10 fF for an inverter input, up to 380 fF for ``vco_en``)

.. image:: dratank_ctrl_layout.png
   :width: 300

The picture shows the routing layers (li1 to met5) of the routed block, drawn by ``make flow-png``.

Every budget counts from the clock edge at the ``clk_ref`` pin, so the clock tree is part of each path. The figures below come from the ``flow`` bench in the clean-clone sign-off run of aeed996 (routed netlist with its extracted wiring).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations
     - 0
   * - Worst slack at slow (setup binds), ns
     - 0.213
   * - Worst slack at fast (hold binds), ns
     - 0.136
   * - Standard cells (taps left out), of them registers
     - 2435, 298
   * - Core area, um²
     - 47746
   * - Utilisation, %
     - 46.9
   * - Power at 100 MHz, fast corner, with the flow's default switching activity, mW
     - 5.26

.. list-table:: Delay from the ``clk_ref`` edge at its pin to the port, clock tree included, worst of both transitions, 5 % late derate
   :header-rows: 1

   * - Port
     - Slow, ns
     - Fast, ns
   * - ``div_rstb``
     - 2.655
     - 0.982
   * - ``cp_en``
     - 3.418
     - 1.249
   * - ``icp``
     - 2.449
     - 0.907

About 1.2 ns of each slow figure is the clock tree. These delays are committed in ``tests/cases/logic_delays.json`` by ``make logic-delays``. They no longer set a relock's start error, because the divider's retiming flop starts the divider on a falling reference edge whatever the logic's delay, but ``cp_en`` must still reach the pump before the next rising edge, and the loop bench drives its enables after the slow figure. The ``flow`` bench fails its ``flow_enable_delay`` row when a routed delay grows past the committed figure.

The routed netlist with the kit's cell models (``-DFUNCTIONAL``, a 1 ps clock-to-output delay in every flop) passes the reset test, with no unknown output, and the typical cold start in Icarus under cocotb, in the ``flow`` bench.

Known limits
------------

- After a standby longer than the 20 us hold, vtune starts at vmid, the relock takes up to 0.9355 us (ss, clean-clone run of af8806b) and ``relock_ready`` rises up to 0.27 us before the phase error is within 20 ps, because ``near`` allows 60 to 91 ps through the slow tail (``relock_ready_settled`` in ``signoff/pending``). After such a standby a PHY that needs the 20 ps settle should wait 0.3 us more after ``relock_ready``, or for ``locked``.
- The hold's 20 us comes from the leakage of the kit's models plus an estimate of the varactor wells' junction to the substrate, which the kit's varactor model leaves out (about 1.7 nA at 105 C, uncertain by several times). Without the estimate the kit's models would allow several milliseconds.
- The transistor loop bench replays the logic's exit by sources, with the enable's lead and the boost length from the RTL under cocotb. The run with the logic itself under ``d_cosim`` (``make loop-logic``, 53 CPU-minutes at tt) is not part of CI, and its one run predates the rising-edge release and the hold.
- With the release and logic delay of an earlier version, the transistor loop deck at ss stopped at the first reference edge after the pump's code change, and the cause is not found (``doc/failures.rst``).
- The 15-sample 3 sigma of the static phase error is 25.0, 26.9 and 25.4 (mean plus 3 sigma 28.8, 32.9 and 26.8) ps, against the 25 ps that the design review asks for (the row's 40 ps is met). One 100-sample run at ss gives -23.0 to 38.7 ps (``make pump-mismatch``). The window end at 3 vdd/4 dominates it, and vmid alone is 20.5 ps.
- The loop settles at a larger static error than the pump bench gives, and the cause of the rest of that difference is not isolated.
- The peak detector's thresholds move by up to 38 % at three corner crossings, and the pump misses at slow and cold.
- The oscillator phase noise stretch row is met at tt and misses at ss and ff on the extraction, by 1.6 and 3.1 dB.
- The varactors' bias lag (a tenth of the tuning gain, 33 to 63 ns) costs 2.7 to 4.6 degrees of phase margin, and the smaller ripple capacitor that gives it back raises the reference spur at ff from -71.5 to -68.7 dBc and moves the oscillator's phase noise estimate at 1 MHz at ff from -111.9 to -110.0 dBc/Hz (clean-clone runs of fa4efb4 and 8b6125a).
- Magic's full rules mark every varactor's channel as an uncontacted tap (licon.16), a fault of the kit's Magic technology file that Magic's own varactor generator shows too. The kit's KLayout deck finds no error in the drawn core.
- The boost runs at pump code 1 (350 uA), where the sampled loop keeps 50 degrees of phase margin at every corner (``phase_margin_boost``). At code 3 it kept 51.4, 53.3 and 48.4 degrees at tt, ss and ff (gain bench, clean-clone run of 8b6125a).
- The whole sign-off run took 63.9 minutes and 396 CPU-minutes on 8 cores on a clean clone of 073bc5b, inside CI's 120 minutes but over the 60 minutes and 240 CPU-minutes that CI aims at, mostly in the three transistor relocks and the model benches (``doc/attempts/ci_time.rst``).
- The tail DAC's carries of the three binary bits (15 to 16, 23 to 24, 31 to 32) kick the bias line by about 13 mV and raise the tail current by up to 1.04 mA for a few nanoseconds at tt, since the new segment turns on before the binary units turn off; the swing stays above 99.4 % of settled.
