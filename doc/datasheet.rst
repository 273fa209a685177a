Dratank datasheet
=================

Dratank is an integer-N charge-pump PLL that multiplies a 100 MHz reference by 32 to a 3.2 GHz clock for a DRAM PHY. The oscillator is an NMOS cross-coupled LC core on a 2 nH centre-tapped coil, tuned by a 5-bit MIM bank and staggered accumulation varactors. Its tail current comes from a 6-bit DAC and is trimmed to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL is smallest, so tail-current noise barely reaches the phase (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle compares the swing with a 4-bit set point (same work, section 5.11). The feedback divider is a CML divide-by-2, a CML-to-CMOS converter and four TSPC stages. A control block in SystemVerilog calibrates the loop, qualifies lock and relock, and holds the registers.

The IP is delivered as two parts that you connect as shown under Pins: the analog top level ``spice/dratank.spice`` (every block a hand-written SPICE subcircuit on sky130 devices, the oscillator core drawn and extracted) and the control logic ``rtl/dratank_ctrl.sv``, which is placed and routed on sky130hd by the kit's stock OpenROAD flow.

.. code-block:: text

               +-----+ up/dn +-------------+ vtune +----------+ outp/outn +-----------+
   clk_ref --->| pfd |------>| charge_pump |--+--->| vco_core |<----------| coil (pi) |
               +-----+       +-------------+  |    +----------+           +-----------+
                  ^          vt_low, vt_high loop_filter |
                  | fb                                   +--> cml_to_cmos --> clk_out, 3.2 GHz
             +------------+  +-------------+  +----------+--> peak_detector --> amp_high
             | tspc_div16 |<-| cml_to_cmos |<-| cml_div2 |
             +------------+  +-------------+  +----------+
   ref_retime releases the divider, lock_detect reports near, bias_gen feeds every block

   dratank_ctrl (clk_ref domain): bias wait, tail trim, band search, lock, tracking,
   standby and relock, APB registers; drives every code and enable above

Sources of the figures
----------------------

Each figure names its source. "Extraction" means a simulation in which the oscillator core, the one drawn block, is its extracted layout (capacitance only) and every other block is its hand-written netlist with estimated junction areas and wire loads. "Schematic" means the hand-written netlists alone. "Model" means the sampled loop model with parameters measured at that corner, in the same run, on the netlists that the run simulates. Phase noise, jitter and the spur are estimates from simulated sensitivities and device noise (``.noise``), because ngspice has no periodic noise analysis and its devices are silent in transient.

Unless a table names another run, its figures come from the sign-off run: ``signoff run signoff/dratank.toml --release`` and ``signoff run signoff/vco_core.toml --release`` on a clean clone of commit 30abd40 with an empty HOME, on 8 cores (called "the sign-off run" here). Its circuits, benches and configuration are those of this release, except that the power bench's standby runs at the temperature ends were mended after it (section Release verdicts).

The locked corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high resistors and capacitors) and ff (1.89 V, -40 °C, low resistors and capacitors). The model bench also runs each corner's plant at the other end of the temperature range, where a relock after a long standby can find it.

Pins
----

The PHY connects to the pins below. ``clk_ref`` feeds both parts: the logic's clock pin and the analog top level's ``ref``.

.. list-table::
   :header-rows: 1
   :widths: 14 7 10 18 20 31

   * - Pin
     - Dir
     - Domain
     - Level
     - Load or drive
     - Timing against ``clk_ref``
   * - ``clk_ref``
     - in
     - reference
     - CMOS, 0 to vdd
     - the logic's clock tree, and the analog ``ref`` pin: the PFD's input buffer and the retiming flop (2.9 fF, retime bench)
     - 100 MHz; requirements in the next table
   * - ``rst_n``
     - in
     - async
     - CMOS, active low
     - one sky130hd input
     - asserted asynchronously, released through two flops on the rising edge; at most 2 ns of wire to them
   * - ``enable``
     - in
     - async
     - CMOS, active high
     - one sky130hd input
     - sampled by two flops on the rising edge (10 to 20 ns); a rise starts a cold start, a fall turns the PLL off
   * - ``standby``
     - in
     - async
     - CMOS, active high
     - one sky130hd input
     - sampled by two flops on the rising edge; the exit is counted from the first rising edge that sees it low
   * - ``clk_out``
     - out
     - 3.2 GHz
     - CMOS, 0 to vdd
     - 100 fF (the PHY's clock input and wiring, simulated)
     - no defined phase to ``clk_ref``; runs whenever the oscillator is on, so gate it until ``locked`` or ``relock_ready``
   * - ``locked``
     - out
     - ``clk_ref``
     - CMOS
     - 60 fF of wire and one input, as constrained
     - registered on the rising edge, settled within 5 ns
   * - ``relock_ready``
     - out
     - ``clk_ref``
     - CMOS
     - as ``locked``
     - registered on the rising edge, settled within 5 ns
   * - ``lol``, ``cal_fail``
     - out
     - ``clk_ref``
     - CMOS
     - as ``locked``
     - registered on the rising edge, settled within 5 ns
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[7:0]``
     - in
     - ``clk_ref``
     - CMOS
     - one sky130hd input each
     - APB, launched on a rising edge, settled within 3 ns of it and held until 1 ns after the next one
   * - ``prdata[7:0]``, ``pready``
     - out
     - ``clk_ref``
     - CMOS
     - 70 fF, as constrained
     - APB, zero wait states, valid within 7 ns of the rising edge, leaving 3 ns before the next one
   * - ``vdd``, ``vss``
     - supply
     - analog
     - 1.8 V ±5 %
     - 13.1 mW locked at tt (section Power)
     - see Supplies and decoupling
   * - logic supply
     - supply
     - digital
     - 1.8 V ±5 % (the slow and fast timing corners are 1.60 V and 1.95 V)
     - 3.9 to 5.6 mW at 100 MHz (flow's estimate)
     - sky130hd rails of the routed block
   * - ``vtune``, ``outp``, ``outn``
     - analog
     - test
     - n/a
     - leave unconnected in the product
     - observation only; any load on them moves the frequency and the loop

The reference must meet the conditions below, which are the ones under which the figures of this datasheet were simulated.

.. list-table::
   :header-rows: 1

   * - Reference condition
     - Value
   * - Frequency
     - 100 MHz (N = 32 gives 3.2 GHz)
   * - Level
     - CMOS, full swing from vss to vdd
   * - Duty cycle
     - 45 to 55 %. The divider is released on a rising edge and first compared a period later, so the duty cycle does not enter a relock; the relock sweep runs at both ends
   * - Edges
     - as from an inverter of 2 um PMOS and 1 um NMOS, then one of 4 um and 2 um, all 0.15 um long, fed through 50 Ohm with 50 ps edges (``benches/clock_driver.spice``); slower edges were not simulated
   * - Phase noise profile that the jitter figure assumes
     - -120 dBc/Hz at 1 kHz, -135 at 10 kHz, -142 at 100 kHz, -145 from 1 MHz on
   * - Spurs
     - none assumed

The logic and the analog top level are connected inside the IP as below. These wires were not drawn. The logic's timing assumes 60 fF of wire on each (300 um at 0.2 fF/um) plus the gates it drives, and the benches drive the analog pins through kit-device inverters after the routed logic's slow delay.

.. list-table::
   :header-rows: 1

   * - Logic port
     - Analog pin
     - What it does
   * - ``band[4:0]``
     - ``band4`` to ``band0``
     - bank code; a higher code lowers the frequency by about 0.5 to 0.66 % a step
   * - ``tail[5:0]``
     - ``tail5`` to ``tail0``
     - tail DAC code, 0.5 mA plus about 0.15 mA a code
   * - ``setpoint[3:0]``
     - ``setpoint3`` to ``setpoint0``
     - detector threshold, 0.40 V plus 0.08 V a code, peak differential
   * - ``icp[1:0]``
     - ``icp1``, ``icp0``
     - pump current 260, 350, 440 or 530 uA at tt for codes 0 to 3
   * - ``bias_en``, ``vco_en``, ``cp_en``
     - ``en_bias``, ``en_vco``, ``en_cp``
     - enables of the bias, of the oscillator with its dividers and detector, of the PFD and pump
   * - ``div_rstb``
     - ``rstb``
     - divider reset, passed on by the retiming flop on the next rising ``ref`` edge
   * - ``vtune_preset``
     - ``preset``
     - shorts vtune to vmid
   * - ``fb_clk``
     - ``fb``
     - divided clock, counted by the logic
   * - ``amp_high``, ``vt_low``, ``vt_high``, ``near``
     - same names
     - detector, tuning window comparators (vtune below vdd/4 or above 3 vdd/4) and phase-lock window; asynchronous, synchronised in the logic

Sequences
---------

The logic runs every sequence on the rising edge of ``clk_ref``. The PHY waits for ``locked`` after a cold start and for ``relock_ready`` after a standby.

Power-up and cold start
~~~~~~~~~~~~~~~~~~~~~~~

Hold ``rst_n`` low until both supplies and ``clk_ref`` are stable, then release it and raise ``enable``. The logic turns on the bias, waits for it, wakes the oscillator, trims the tail at band 16, searches the band, refines the trim at the chosen band and closes the loop. ``locked`` rises once the accumulated difference of feedback and reference edges has stayed within ±1 for the qualification count (LOCK_COUNT, 256 cycles) with ``near`` in every cycle and both window comparators clear.

.. code-block:: text

   cycles      0    200  208      496           2152     2368              2660
   enable    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   bias_en   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   vco_en    __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   state       BIAS_WAIT | AMP_TRIM | BAND_SEARCH    | trim refine | SETTLE  | LOCKED
   cp_en     __________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾
   locked    _____________________________________________________________________/‾‾

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
   * - bias wait
     - 200
   * - oscillator wake
     - 8
   * - tail trim, six steps of 48
     - 288
   * - band search, six windows of 16 + 256 + 4
     - 1656
   * - tail refinement, three steps of 48 + 24
     - 216
   * - acquisition and lock qualification (LOCK_COUNT)
     - about 290

.. list-table::
   :header-rows: 1

   * - Cold start, model with the logic under cocotb, extraction
     - tt
     - ss
     - ff
   * - ``enable`` to ``locked``, worst of eight target positions across a band step, us (row ``cold_start``, at most 40)
     - 27.005
     - 27.045
     - 26.955
   * - the same, best position, us
     - 26.865
     - 26.675
     - 26.925

If the trim or the search ends at a code limit without a crossing, the logic enters CAL_FAIL: ``cal_fail`` rises and the codes are parked at band 16 and tail 32. Drop ``enable`` (or write recal) to try again.

Standby entry and exit
~~~~~~~~~~~~~~~~~~~~~~

While ``standby`` is high the band and tail codes are held, the oscillator, the dividers and the pump are off, and the bias (with the pump reference and the varactors' bias divider) stays on. ``locked`` and ``relock_ready`` are low. Entering standby, the pump and the divider stop on the next rising edges, and ``vco_en`` falls after them. For the first 20 us (2000 cycles) of a standby the preset stays open and the loop filter holds vtune where the loop left it. After that the logic presets vtune to vmid, because leakage may have moved it.

The exit is counted in reference cycles from the first rising edge at which the synchronised ``standby`` is low, two edges after the pin falls:

.. code-block:: text

   cycle          0    1          9    10                      60   63 or later
   standby_s  ‾‾‾‾\_____________________________________________________________________
   vco_en     _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   div_rstb   ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   divider    _________________________/‾ runs from the retimed rising edge ‾‾‾‾‾‾‾‾‾‾‾
   cp_en      _________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   icp        ________________________ 1 (boost, held exits) __ | 0 (default) _________
   near       ___________________________ counted ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   relock_ready ____________________________________________________________/‾‾‾‾‾‾‾‾

``vco_en`` rises at cycle 1 and the oscillator has 8 cycles to wake; it settles within 35 to 55 ns over the corners and both temperatures (standby-exit deck, extraction). ``div_rstb`` rises at cycle 9, and on the rising edge at 10 the retiming flop beside the divider starts it and ``cp_en`` rises. The divider's output is high in reset and first rises a whole period later, so the first pair that the PFD compares is the reference edge at cycle 11 and the divider's first rising edge. After a standby of up to 20 us the pump runs at the boost code for BOOST cycles (50) and then at the default code. ``relock_ready`` rises once ``near`` has held for READY_COUNT consecutive cycles (8) with both window comparators clear and no edge difference, counted through the boost, and not before three cycles after the boost. After a longer standby the pump runs at the default code from the start. If ``relock_ready`` has not risen 98 cycles after cycle 0, ``lol`` rises, the loop goes on settling, and ``relock_ready`` stays low until the next standby. If the rail flag was set during the last lock, the exit is a recalibration: the band search runs with no time-out and no ``lol``, and ``relock_ready`` rises with ``locked``.

The model bench measures each corner over 40 exits: a 2 us standby that holds vtune and a 21 us one that presets it, each at the calibration temperature and at the far end of the range, at 45 and 55 % reference duty cycle and five synchroniser waits from 0 to 625 ps. A held exit starts with vtune moved by the leakage of a whole 20 us hold. Times count from the falling edge of the ``standby`` pin. The relock is the time until the phase error stays within 20 ps of its final value.

.. list-table::
   :header-rows: 1

   * - Standby exit, model with the logic under cocotb, extraction
     - Limit
     - tt
     - ss
     - ff
   * - Relock, every exit, us (row ``relock``)
     - at most 1
     - 0.7055
     - 0.9355
     - 0.5655
   * - Relock after a standby of up to 20 us, us (row ``relock_hold``)
     - at most 0.6
     - 0.5955
     - 0.5755
     - 0.5355
   * - Relock after a longer standby, us
     -
     - 0.7055
     - 0.9355
     - 0.5655
   * - Relock at the far temperature, us
     -
     - 0.6855
     - 0.9255
     - 0.5555
   * - ``relock_ready``, latest, us (row ``relock_ready_time``)
     - at most 0.8
     - 0.6655
     - 0.6955
     - 0.6655
   * - ``relock_ready``, earliest, us
     -
     - 0.2345
     - 0.5645
     - 0.3245
   * - ``relock_ready`` less the settle, held exits, largest, us (row ``relock_ready_settled_hold``)
     - at most 0
     - -0.07
     - -0.09
     - -0.13
   * - ``relock_ready`` less the settle, every exit, largest, us (row ``relock_ready_settled``, open)
     - at most 0
     - +0.27
     - +0.24
     - +0.13
   * - vtune's drift over the 20 us hold at the hotter end, mV (row ``hold_drift``)
     - at most 5
     - 3.79
     - 3.38
     - 4.28
   * - Largest frequency offset before the release, calibration and far temperature, % (rows ``standby_frequency``, ``standby_frequency_far``)
     - at most 0.05
     - 0.0040, 0.0068
     - 0.0018, 0.0025
     - 0.0067, 0.0151

After a standby longer than 20 us, ``relock_ready`` can rise up to 0.27 us before the phase error is within 20 ps. If your PHY needs the 20 ps settle after such a standby, wait 0.3 us more after ``relock_ready``, or for ``locked``.

Enable low, reset and loss of lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the synchronised ``enable`` falls, the logic goes to OFF from any state: the pump and the divider stop on the next rising edges, then ``vco_en`` and ``bias_en`` fall, and every status output falls. ``rst_n`` low drops every enable at once and resets the registers. A later rise of ``enable`` is a cold start.

The logic keeps the difference of feedback and reference edges from the moment the pump is enabled and never clears it. A difference of ±2 is a loss of lock: ``lol`` rises (sticky), ``locked`` falls and the band search restarts when recal_en is set. A window comparator alone never drops a locked clock. While locked, a comparator held for 256 cycles sets the rail flag, and the next standby exit recalibrates.

Registers
---------

The registers sit on an APB slave with zero wait states. Addresses are word addresses on ``paddr[3:0]``.

.. list-table::
   :header-rows: 1
   :widths: 7 13 22 7 51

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
     - detector code of the amplitude set point, 0.40 V plus 0.08 V a code (code 5 is 0.80 V peak differential). The default comes from the typical-corner tail sweep (section Oscillator)
   * - 0x2
     - LOCK_COUNT
     - [7:0]
     - 0x40
     - lock qualification in units of four cycles (256 cycles), with ``near`` in every one of them; 0 and 1 give the floor of 8 cycles
   * - 0x3
     - ICP
     - [1:0] default code, [3:2] boost code
     - 0x04
     - pump codes: 0 (260 uA) in lock, 1 (350 uA) for the boost. Code 1 keeps 50 degrees of phase margin at tt and ss but not at ff (row ``phase_margin_boost``, open, section Limits of this release), and a higher boost code is not covered by the sign-off
   * - 0x4
     - BOOST
     - [7:0], 0 to 50
     - 0x32
     - boost after a standby of up to 20 us, in reference cycles, always run whole; a write above 50 keeps 50. A longer standby runs no boost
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
     - lol and rail are sticky and are cleared by writing 1 to their bit; a cold start clears both. The others follow their state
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
     - consecutive ``near`` cycles that raise ``relock_ready`` once the boost is over; a write below 8 keeps 8 and one above 16 keeps 16

BOOST and READY_COUNT are limited when written so that, with ``near`` held off through the whole boost, ``relock_ready`` still rises within 0.9 us of the standby pin and 8 cycles ahead of the 98-cycle relock time-out, so no legal value raises ``lol`` on a relock that works (logic case ``register_limits_relock``: ``relock_ready`` at 0.825 us, no ``lol``).

Performance
-----------

The specification's rows at each corner, with the margin to each limit. A row held at one corner shows the other corners' figures for information.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 14

   * - Row and figure
     - Limit
     - tt
     - ss
     - ff
     - Least margin
     - Source
   * - band_low_edge: lowest frequency, GHz
     - at most 3.12
     - 2.869
     - 2.736
     - 3.014
     - 0.106 GHz (ff)
     - vco, extraction
   * - band_high_edge: highest frequency, GHz
     - at least 3.28
     - 3.523
     - 3.389
     - 3.665
     - 0.109 GHz (ss)
     - vco, extraction
   * - band_overlap: least overlap of adjacent bands, %
     - at least 30
     - 68.4
     - 57.6
     - 74.7
     - 27.6 points (ss)
     - vco, extraction
   * - static_phase_error: worst of vmid, vdd/4 and 3 vdd/4, ps
     - -40 to 40
     - -4.8
     - -4.8
     - -13.4
     - 26.6 ps (ff)
     - pump, schematic
   * - static_phase_error_mismatch: mean minus and plus 3 sigma of 15 samples, ps
     - -40 to 40
     - -26.3 to 17.2
     - -28.7 to 24.2
     - -27.9 to 0.4
     - 11.3 ps (ss)
     - pump, schematic
   * - bandwidth_low and bandwidth_high, MHz
     - 2.5 to 5
     - 4.03
     - 3.51
     - 4.28
     - 0.72 MHz (ff)
     - gain, model, tuning port read on the oscillating core (clean-clone run of c9baa67, section Loop)
   * - phase_margin, degrees
     - at least 50
     - 54.5
     - 56.8
     - 50.3
     - 0.3 degrees (ff)
     - gain, model, tuning port read on the oscillating core (clean-clone run of c9baa67, section Loop)
   * - jitter, 10 kHz to 50 MHz, ps rms (estimated)
     - at most 1.5 at ss
     - 0.61
     - 0.62
     - 0.69
     - 0.88 ps (ss)
     - model, estimated
   * - reference_spur, dBc (estimated)
     - at most -40
     - -72.5
     - -82.2
     - -67.0
     - 27.0 dB (ff)
     - model, estimated
   * - lock_typical and lock_corners: largest phase error over the last ten cycles, ps
     - at most 40
     - 15.2
     - 18.0
     - 14.6
     - 22.0 ps (ss)
     - loop, transistor run started in lock, extraction (clean-clone CI run of 9a23170)
   * - model_agreement: model against the settling run, % of the first error
     - at most 20
     - 13.3
     - 7.6
     - 16.3
     - 3.7 points (ff)
     - loop, settling run against model (clean-clone CI run of 9a23170)
   * - power of the locked loop, mW
     - at most 36 at tt
     - 13.1
     - 13.4
     - 13.3
     - 22.9 mW (tt)
     - loop, transistor run started in lock, extraction (clean-clone CI run of 9a23170)
   * - relock, us
     - at most 1
     - 0.7055
     - 0.9355
     - 0.5655
     - 0.0645 us (ss)
     - model
   * - cold_start, us
     - at most 40
     - 27.005
     - 27.045
     - 26.955
     - 12.96 us (ss)
     - model
   * - logic_bench, logic_cases, logic_reset: failed cases, cases, unknown outputs after reset
     - 0, at least 6, 0
     - 0, 52, 0
     -
     -
     - one run
     - RTL under cocotb
   * - flow_routing, flow_slack_slow, flow_slack_fast: violations, worst slack at slow and fast, ns
     - 0, at least 0, at least 0
     - 0, 0.238, 0.110
     -
     -
     - one run
     - routed logic

The stretch rows gate nothing. Jitter (at most 1.2 ps at ss) is met with 0.62 ps. The oscillator's phase noise at 1 MHz (at most -115 dBc/Hz) is -114.9, -114.3 and -109.9 dBc/Hz at tt, ss and ff, so it misses by 0.1, 0.7 and 5.1 dB. At tt and ss the varactors set it, and at ff the tail (section Phase noise and jitter).

The project's own rows, which the sign-off run holds beside the specification's:

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - phase_margin_boost: phase margin at the boost code 1, degrees
     - at least 50
     - 53.2
     - 55.1
     - 49.6
     - gain, model, tuning port read on the oscillating core (clean-clone run of c9baa67, section Loop); open at ff
   * - phase_margin_fast_hot: phase margin at ff with 105 °C and 1.89 V, degrees
     - at least 50
     -
     -
     - 49.6
     - gain, model, tuning port read on the oscillating core (clean-clone run of c9baa67); open
   * - tail_step_swing: least swing across a tail-code step, % of settled
     - at least 90
     - 98.9
     - 99.0
     - 98.9
     - tail_step, extraction
   * - tail_step_edges: divider edges missing across the steps
     - 0
     - 0
     - 0
     - 0
     - tail_step, extraction
   * - tail_step_phase: largest change of the divider period, ps
     - at most 10
     - 1.3
     - 1.1
     - 2.6
     - tail_step, extraction
   * - lock_window_lead and lock_window_lag: phase-lock window each side, ps
     - 40 to 120
     - 69.7, 70.7
     - 90.7, 90.7
     - 59.7, 60.9
     - lock_detect, schematic
   * - retime_delay: retiming flop, rising ``ref`` to the divider's release, ps
     - 50 to 250
     - 109.6
     - 144.6
     - 85.5
     - retime, schematic
   * - loop_near_qualified: cycles of ``near`` after the boost in the settling run, lock detector on transistors
     - at least 8
     - 26
     - 26
     - 26
     - loop, settling run (clean-clone CI run of 9a23170)
   * - lock_cycles_count_low and lock_cycles_count_high: oscillator cycles in each feedback period, transistor run started in lock
     - 32
     - 32 to 32
     - 32 to 32
     - 32 to 32
     - loop, extraction (clean-clone CI run of 9a23170)
   * - lock_cycles_correction: sign of vtune's move over the first cycle times that of the first error, transistor run started in lock
     - at least 1
     - 1 (+7.7 mV for +19.9 ps)
     - 1 (+3.8 mV for +19.9 ps)
     - 1 (+9.0 mV for +20.0 ps)
     - loop, extraction (clean-clone CI run of 9a23170)
   * - relock_hold, relock_ready_time, relock_ready_settled, relock_ready_settled_hold, hold_drift, standby_frequency
     - see Standby entry and exit
     -
     -
     -
     - model
   * - standby_power: every block in its standby state, uW
     - at most 2000
     - 1218
     - 1012
     - 1492
     - power bench, extraction

Estimated figures
~~~~~~~~~~~~~~~~~

The model bench estimates the phase noise of each source and shapes it by the sampled loop. The tank's share comes from its impulse sensitivity function, read from 20 small charge kicks in one transient at the lock point, times the tank's loss noise from ``.noise`` at eight points of the cycle. The tail's share is K_TAIL at the trimmed code times the tail DAC's noise current from ``.noise``, flicker included. The varactor, filter and pump shares are K_VCO times their noise on vtune, the pump gated by its on-time in each cycle. The dividers, PFD and output buffer add white edge noise from ``.noise`` at their switching points over the edge's slope. The reference follows the profile under Pins. The jitter is integrated from 10 kHz to 50 MHz. The spur is the 100 MHz component of the tuning ripple of the PFD, pump and filter on transistors with aligned inputs, times K_VCO at lock.

.. list-table::
   :header-rows: 1

   * - Estimate, model bench, extraction
     - tt
     - ss
     - ff
   * - Integrated jitter, ps rms
     - 0.608
     - 0.620
     - 0.688
   * - of it: tank
     - 0.062
     - 0.060
     - 0.066
   * - tail
     - 0.023
     - 0.032
     - 0.111
   * - varactor
     - 0.081
     - 0.092
     - 0.071
   * - filter resistor
     - 0.067
     - 0.080
     - 0.053
   * - pump and bias
     - 0.284
     - 0.336
     - 0.239
   * - dividers and PFD
     - 0.418
     - 0.407
     - 0.530
   * - output buffer
     - 0.014
     - 0.016
     - 0.012
   * - reference profile
     - 0.314
     - 0.293
     - 0.332
   * - Free-running oscillator at 1 MHz, dBc/Hz
     - -114.9
     - -114.3
     - -109.9
   * - of it: tank
     - -120.7
     - -121.2
     - -120.1
   * - tail (K_TAIL at the trimmed code)
     - -125.0
     - -122.9
     - -111.2
   * - varactor
     - -116.9
     - -116.2
     - -118.0
   * - K_TAIL at the trimmed code, MHz/mA
     - +0.34
     - -0.38
     - +1.89
   * - Pump on-time a cycle, ps
     - 306
     - 383
     - 249
   * - Jitter of 1 mV rms of white supply noise through the pushing, ps rms (not random jitter, not added)
     - 0.42
     - 0.38
     - 0.37

At ff the trim settles at code 18 with 0.825 V of swing, where K_TAIL is still +1.89 MHz/mA, so the tail's noise reaches -111.2 dBc/Hz at 1 MHz and sets the oscillator's figure. The ff tail sweep (section Oscillator) puts the null at a larger swing than the set point. At tt and ss the varactors' noise through K_VCO sets it, 2 to 4 dB above the tank.

.. figure:: ../results/phase_noise_ss.png

   Estimated phase noise by source at ss, the corner of the jitter row (model bench of the sign-off run, extraction)

.. figure:: ../results/phase_noise_ff.png

   Estimated phase noise by source at ff, where the tail sets the oscillator's share (model bench of the sign-off run, extraction)

Power
-----

The ``power_split`` bench runs every block of the top level on its own supply meter, with the same wire loads, the PHY's 100 fF and the reference through the clock driver: 40 ns of the running loop at the corner's trimmed codes, just after a release, and two standby runs with the bias on, the oscillator and the dividers off and the pump disabled, one with vtune held on the filter and one with it preset. The coil draws through the oscillator's meter and the loop filter through the pump's. The running total agrees with the loop bench's locked power (row ``power``) within 1.4 %.

.. list-table::
   :header-rows: 1

   * - Running, mW
     - tt
     - ss
     - ff
   * - vco_core with the coil
     - 7.061
     - 8.071
     - 6.292
   * - cml_div2
     - 1.038
     - 1.006
     - 1.076
   * - cml_to_cmos of the divider
     - 0.811
     - 0.725
     - 0.984
   * - cml_to_cmos of clk_out, with the 100 fF load
     - 2.268
     - 1.964
     - 2.567
   * - tspc_div16
     - 0.184
     - 0.169
     - 0.198
   * - pfd
     - 0.141
     - 0.128
     - 0.156
   * - charge_pump with the loop filter
     - 0.735
     - 0.586
     - 0.932
   * - bias_gen
     - 0.415
     - 0.377
     - 0.465
   * - peak_detector
     - 0.389
     - 0.365
     - 0.423
   * - lock_detect
     - 0.017
     - 0.023
     - 0.018
   * - ref_retime
     - 0.002
     - 0.002
     - 0.002
   * - Total, mW
     - **13.063**
     - **13.415**
     - **13.112**

In standby the pump's reference, its op-amp and its current sources stay on, the sources running into the dummy branch so that the first pulse after the exit is full, and the bias generator keeps every reference up. Together they take over 90 % of the standby power. The oscillator's share is its varactor bias divider.

.. list-table::
   :header-rows: 1

   * - Standby, uW
     - tt
     - ss
     - ff
   * - vco_core with the coil
     - 50.4
     - 39.6
     - 64.7
   * - cml_div2
     - < 0.1
     - < 0.1
     - < 0.1
   * - cml_to_cmos of the divider
     - < 0.1
     - < 0.1
     - < 0.1
   * - cml_to_cmos of clk_out, with the 100 fF load
     - < 0.1
     - < 0.1
     - < 0.1
   * - tspc_div16
     - < 0.1
     - 0.2
     - < 0.1
   * - pfd
     - 5.6
     - 5.5
     - 5.9
   * - charge_pump with the loop filter
     - 741.3
     - 584.8
     - 951.3
   * - bias_gen
     - 414.6
     - 377.1
     - 464.7
   * - peak_detector
     - < 0.1
     - < 0.1
     - < 0.1
   * - lock_detect
     - 2.3
     - 2.2
     - 2.6
   * - ref_retime
     - 2.3
     - 2.1
     - 2.5
   * - Total, uW (vtune preset)
     - **1216.5**
     - **1011.6**
     - **1491.6**

.. list-table::
   :header-rows: 1

   * - Standby total, the larger of held and preset, uW (rows ``standby_power`` and ``standby_power_ends``, at most 2000)
     - tt
     - ss
     - ff
   * - at the corner's own temperature (27, 105 and -40 °C), sign-off run
     - 1218
     - 1012
     - 1492
   * - at -40 °C
     - 1161
     - 928
     - 1492
   * - at 105 °C
     - 1271
     - 1012
     - 1667

The temperature ends come from ``signoff sim signoff/dratank.toml power_split`` at each corner on the tree of a4bcf8c (extraction), because the sign-off run's deck failed to converge at tt and ss at -40 °C (section Release verdicts). The 2 mW bound is the project's own, since the specification sets no standby figure. It sits 20 % above the worst case (ff at 105 °C), and an oscillator or clock converter left running in standby would exceed it at every corner.

The control logic adds 3.9 to 5.6 mW at 100 MHz on its own supply (flow's estimate with its default switching activity, slow and fast corners). The flow gives no standby figure for it.

Physical
--------

Drawn oscillator core
~~~~~~~~~~~~~~~~~~~~~

``layout/vco_core.py`` draws the core with klayout.db (``make layout`` writes ``build/layout/vco_core.gds``). Every bench of ``signoff/dratank.toml`` simulates its extraction, capacitance only, and the coil stays a pi model outside the cell. The tank axis runs up the middle of the cell, with the coil joining at the top edge on met5. From the top down come the fixed capacitors, the bank with each switch on the axis between its two halves, the varactor groups under their coupling capacitors, the pair, the tail array and, farthest from the tank, the bias resistors and the logic row.

.. figure:: vco_core_layout.png
   :width: 300

   Drawn oscillator core (``make layout-png`` from the GDS of ``make layout``)

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Cell size
     - 112.4 x 330.6 um
     - ``make layout``
   * - Area (``vco_core.area_um2``, reported, no limit)
     - 37,609 um2
     - lvs check of ``signoff/vco_core.toml``, sign-off run
   * - LVS
     - match, 18 ports
     - lvs check, sign-off run
   * - DRC
     - no error in the kit's KLayout deck; Magic's full rules mark 48 varactor channels as uncontacted taps (licon.16), a fault of the kit's Magic technology file (Limits of this release)
     - drc check, sign-off run
   * - Band edges of the core alone with its loads, fmin and fmax, GHz
     - 2.868 and 3.516 at tt, 2.736 and 3.385 at ss, 3.010 and 3.657 at ff
     - core bench of ``signoff/vco_core.toml``, extraction, sign-off run

The extraction holds more wiring than the schematic's estimates, mostly as capacitance between the tank and the nets beside it (``python3 -m dratank.wiring`` on the extracted core). The tank nodes carry about 124 fF each, the bank's switch nodes 237 fF in all, and the tail and the DAC's sum node 88 and 153 fF. Four attempts at the band edges with this wiring are recorded in ``doc/attempts/band_edges_extracted.rst``.

Routed control logic
~~~~~~~~~~~~~~~~~~~~

The logic is synthesised onto the slow Liberty and placed and routed on sky130hd by the stock OpenROAD flow (``flow/config.mk``, ``flow/dratank_ctrl.sdc``, ``flow/run``) at 40 % core utilisation. The picture shows its routing layers, li1 to met5 (``make flow-png``).

.. figure:: dratank_ctrl_layout.png
   :width: 300

   Routed control logic, li1 to met5 (``make flow-png`` after ``make flow``)

.. list-table::
   :header-rows: 1

   * - Figure, flow bench of the sign-off run (routed netlist with its extracted wiring)
     - Value
   * - Die
     - 221.5 x 221.5 um (49,069 um2), core 47,646 um2
   * - Standard cells (taps left out), of them registers
     - 2429, 303
   * - Cell area and utilisation
     - 22,655 um2, 47.5 %
   * - Routing violations
     - 0
   * - Worst slack at slow (1.60 V, 100 °C) and fast (1.95 V, -40 °C), 5 % derate, ns
     - 0.238 and 0.110
   * - Power at 100 MHz with the flow's default switching activity, slow and fast, mW
     - 3.85 and 5.57

Blocks on schematic
~~~~~~~~~~~~~~~~~~~

Every block but the oscillator core is a schematic in this release, simulated with junction areas and the estimated wire loads below. The coil is a pi model (2.0 nH differential, Q of 10 at 3.2 GHz), placed outside the core with its centre tap on vdd.

.. list-table::
   :header-rows: 1

   * - Net or block
     - Estimated wire load in the benches
   * - Tank lines from the core to the divider, the converters and the detector
     - 30 fF each (200 um of 4 um upper metal)
   * - vtune between the filter, the pump and the core
     - 15 fF (150 um)
   * - Divider outputs to the converter, converter to the TSPC input
     - 5 fF each (50 um)
   * - Logic outputs to the analog pins
     - 60 fF each plus the gates driven (timing constraint of the logic)
   * - Inside each block
     - junction areas of every device, and the wire estimates marked in each ``spice/`` file

Supplies and decoupling
~~~~~~~~~~~~~~~~~~~~~~~

Every bench feeds vdd from an ideal source, so no supply network, package or decoupling was simulated. The oscillator's supply pushing at the lock point is -63, -55 and -56 MHz/V at tt, ss and ff (model bench), and 1 mV rms of white supply noise from 10 kHz to 50 MHz would add about 0.4 ps rms of jitter through it. Keep the noise on the analog vdd well under that, with on-chip decoupling beside the core and the pump, and keep the logic's switching supply apart from the analog vdd. The loop's supply current is 7.3 mA at tt, most of it steady (the tail and the CML stages), and the largest transient comes from the clk_out converter charging the PHY's 100 fF at 3.2 GHz.

Limits of this release
----------------------

Every item below is open in this release. The first group are rows of ``signoff/pending``, which the sign-off run prints and which refuse a release run (section Release verdicts).

Rows that are not met:

- ``relock_ready_settled``: after a standby longer than 20 us, ``relock_ready`` can rise up to 0.27 us before the phase error is within 20 ps. Wait 0.3 us more after ``relock_ready`` after such a standby, or for ``locked``. Three tries and the analysis are in ``doc/attempts/relock_target.rst``.
- ``crossing-peak-detector``: at slow and cold the detector's thresholds fall 21 %, and at two hot crossings they rise 16 to 18 %, so the trimmed swing would sit near 0.64 V and 0.95 V there instead of 0.80 V (section Corner crossings). The sign-off corners are not affected.
- ``static-phase-mismatch-25ps``: the 3 sigma of the static phase error over 15 mismatch samples misses the design review's 25 ps at ss (26.5 ps, and 21.8 and 14.1 ps at tt and ff), though the specification's 40 ps is met with margin (section Performance). Three attempts are recorded in ``doc/attempts/static_phase_mismatch.rst``.
- ``phase_margin_boost`` and ``phase_margin_fast_hot``: with the tuning port read on the oscillating core, the phase margin at ff is 49.6 degrees at the boost code and 49.6 degrees at the default code at ff with 105 °C and 1.89 V (clean-clone run of c9baa67, extraction), and 49.87 degrees at 1.71 V (``make gain-crossings`` on the tree of 173b28f), against 50. The locked ``phase_margin`` row holds at every corner. Four attempts are recorded in ``doc/attempts/phase_margin_fast.rst``.
- ``ci-time``: the whole CI run on a clean clone of 9a23170 took 64.2 minutes and 399 CPU-minutes on 8 cores and passed, over the 60 minutes and 240 CPU-minutes that it aims at, and two of its faults took 8.7 and 6.3 minutes against 5. Every bench stayed under 40 % of its time limit in that run. The earlier runs of c9baa67 and before, with the whole transistor relock, took up to 155.6 minutes. This concerns the project's CI, not the IP (``doc/attempts/ci_time.rst``).

A row of the sign-off tool:

- Magic's full rules mark every varactor channel of the drawn core as an uncontacted tap (licon.16). A varactor from Magic's own generator gets the same marker, so it is a fault of the kit's Magic technology file. The kit's KLayout deck, which holds the rule's intent, finds no error in the cell.

Conditions that were not checked:

- Only the oscillator core is drawn. Every other block, the coil and the wiring between blocks are schematics with estimated junction areas and wire loads (section Blocks on schematic), and the logic's routed block has not been joined to the analog blocks.
- The coil is a pi model with a Q of 10. No inductor was drawn or simulated with a field solver.
- No supply network, package, decoupling or substrate coupling was simulated. Every bench feeds vdd from an ideal source.
- Mismatch is simulated only in the pump bench (15 samples a corner). The one 100-sample run at ss (``make pump-mismatch``) predates the pump of this release. The oscillator, the detector, the divider and the lock window ran without mismatch.
- Density and antenna rules were not run on the drawn core.
- The block benches ran at the four corner crossings outside CI (section Corner crossings), and the loop and the model only at the three locked corners and the far temperature.
- Reference edges slower than those of the clock driver, reference spurs, and reference jitter other than the stated profile were not simulated.
- Phase noise, jitter and the spur are estimates from sensitivities and ``.noise``, not periodic noise analyses.
- The hold's 20 us relies on an estimate of the varactor wells' junction leakage (about 1.7 nA at 105 °C, uncertain by several times), which the kit's varactor model leaves out.
- No whole relock runs on transistors in the sign-off: it took over 30 minutes a corner, so the loop bench's settling run has a behavioural oscillator and dividers fitted at the corner, and only twelve cycles started in lock run the whole loop on transistors (section Loop). The last whole transistor relocks, in the clean-clone run of c9baa67, settled to 6.7, 2.2 and 7.9 ps over their last ten edges at tt, ss and ff, with the model within 12.0, 19.4 and 15.9 % of their first error.
- The loop bench replays the logic's exit with sources. The run with the RTL itself under ``d_cosim`` (``make loop-logic``, about 53 CPU-minutes at tt) is outside CI, and its last run (``results/loop-logic-tt.txt``, work tree of aeed996) predates the rising-edge release, the hold of vtune through a standby and the pump change of this release, so it covers none of them.
- ``clk_out`` has no defined phase to ``clk_ref``.
- The ICP register accepts boost codes 2 and 3, but the sign-off run holds the phase margin at the boost code 1 alone (``phase_margin_boost``).
- Ageing, ESD and latch-up beyond the kit's spacing rules were not checked.

Release verdicts
----------------

Both configurations ran with ``--release``, which applies the release bars: nothing may stand open. They ran one after the other on a clean clone of commit 30abd40 with an empty HOME on 8 cores.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - What it passed
     - What it refused
   * - ``signoff/dratank.toml``
     - SIGNOFF FAIL
     - lock, 46 of 48 spec items, 4 of 4 faults (633 s); 73.5 minutes and 437 CPU-minutes
     - ``relock_ready_settled`` (open in ``signoff/pending``), and ``standby_power_ends``, whose standby run at tt and -40 °C met an ngspice error on its way to the operating point (the deck was mended after the run, section Power)
   * - ``signoff/vco_core.toml``
     - SIGNOFF FAIL
     - lock, LVS, PEX, 2 of 2 spec items, 1 of 1 fault; 2.8 minutes
     - ``vco_core/licon.16``, the ``tool:`` row of Magic's varactor markers

``model_agreement``, open before this release, passed in that run at every corner (19.4 % at ss against 20 %), and it has left ``signoff/pending``. The project's own rows of ``signoff/pending`` (``crossing-peak-detector``, ``static-phase-mismatch-25ps``, ``ci-time`` and ``bench-time``, which has since left the list) are not items of a sign-off check, so the release run neither judged nor refused them, but they were open all the same.

No release is cut. A row may stand at a release only where the specification's owner marks it out of reach in the locked table, and no row is marked so. Each candidate carries three or more recorded attempts and its analysis, and ``signoff/pending`` names its record: ``relock_ready_settled`` (``doc/attempts/relock_target.rst``), ``crossing-peak-detector`` (``doc/attempts/crossing_peak_detector.rst``), ``static-phase-mismatch-25ps`` (``doc/attempts/static_phase_mismatch.rst``), and ``ci-time`` (``doc/attempts/ci_time.rst``). The ``tool:`` row stays open until the kit's Magic technology file is corrected.

Oscillator
----------

The core has a 5-bit bank of 33.6 fF MIM units, three groups of accumulation varactors on vtune at staggered bias (seven, six and seven a side), a fourth group of four on fixed taps that brings the K_TAIL null back near 0.8 V, and 0.70 pF of fixed MIM. Each tank line carries 30 fF of estimated wiring to the blocks outside it.

The vco bench, with the core loaded by cml_div2 and its converter, the clk_out converter with 100 fF and the peak detector, gives the band table at both ends of the tuning window, the window comparators' thresholds vdd/4 and 3 vdd/4. vtune is held through 1 MOhm on the loop filter, as in the loop, because the filter's ripple capacitor takes part of the tank's second harmonic through the varactors. The reach is the least number of band steps from vmid to each window end over the bands that can hold 3.2 GHz, and it must be at least 1.13: 0.77 step of band-search error and 0.36 step of held-band drift over temperature.

.. list-table::
   :header-rows: 1

   * - vco bench, extraction
     - tt
     - ss
     - ff
   * - fmin and fmax margin to the 3.12 to 3.28 GHz range, %
     - 8.0, 7.4
     - 12.3, 3.3
     - 3.4, 11.7
   * - Band step, % (MHz)
     - 0.59 (18.8)
     - 0.66 (21.3)
     - 0.49 (15.8)
   * - Reach low and high, steps
     - 1.86, 1.91
     - 1.37, 1.33
     - 2.52, 2.57
   * - K_VCO at vmid, MHz/V
     - 81.9
     - 80.3
     - 89.0
   * - Band that holds 3.2 GHz, and its frequency at vmid, GHz
     - 13, 3.193
     - 6, 3.209
     - 21, 3.195

.. figure:: ../results/tuning_tt.png

   Band tuning lines at tt between the window ends (vco bench of the sign-off run, extraction)

Tail DAC
~~~~~~~~

The tail current comes from a floor of 0.5 mA and 63 units of 150 uA (18/1 um nfets, long for low flicker noise), all on one bias line that a 6/1 um diode takes from the bias generator's 50 uA. The three low bits switch groups of 1, 2 and 4 units, and a static decoder in the core turns the three high bits into seven segments of 8 units. Each group has a series switch between its drain and the pair's tail, whose driver turns it on fast and off slowly, so arriving units reach the tail before leaving ones let go and the tail current never dips. A unit that leaves the tail draws nothing. A 0.5 pF MIM on the tail node keeps the K_TAIL null near the set point. In standby, ``en`` opens a series switch in the tail, and the bias line and the varactor bias divider stay biased, so the oscillator comes back at its settled frequency.

The tail_step bench runs the core with the coil, the divider chain and the detector at band 16, and steps the tail code from 15 to 16, 23 to 24, 31 to 32 and from the trimmed code to one above and one below, each step and back 20 ns apart.

.. list-table::
   :header-rows: 1

   * - tail_step bench, extraction
     - tt
     - ss
     - ff
   * - Trimmed code
     - 22
     - 27
     - 18
   * - Least swing across a step, % of settled
     - 98.9
     - 99.0
     - 98.9
   * - Largest divider period change, ps
     - 1.3
     - 1.1
     - 2.6
   * - Missing divider edges
     - 0
     - 0
     - 0
   * - Largest bias-line kick, mV
     - 14.9
     - 15.1
     - 21.3
   * - Largest rise of the tail current during a carry, mA
     - 1.16
     - 1.37
     - 1.05
   * - Core supply at the trimmed code, mW
     - 7.0
     - 8.0
     - 6.2

The largest kick comes at a carry, a spike of about 0.3 ns while the arriving segment is on and the leaving units are not yet off, and it only raises the swing. With gate switching of the three low bits (the planted fault ``tail_dac_gate_switching``) the swing drops below 81 % at a carry.

K_TAIL null and the set point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail sweep runs the core at band 16, where the amplitude trim runs, over all 64 tail codes, with vtune held at vdd/2 through 1 MOhm on the loop filter as in the vco bench, and reads the frequency and the swing of each code. K_TAIL is taken across four codes, code - 2 to code + 2, because one code moves the frequency by less than the run resolves. The figures come from ``make tail-sweep CORNER=...`` on the tree of commit cede3cc (extraction of the same core as the sign-off run), written to ``results/tail_sweep_CORNER.csv``, ``.txt`` and ``.png`` by ``python3 -m dratank.sweep``.

.. list-table::
   :header-rows: 1

   * - Tail sweep, extraction
     - tt
     - ss
     - ff
   * - K_TAIL null: code, tail current (mA), swing (V peak differential)
     - 20, 3.60, 0.753
     - 32, 5.47, 0.942
     - 13, 2.50, 0.625
   * - K_TAIL at the null, MHz/mA
     - 0.00
     - +0.02
     - +0.26
   * - Trim at the 0.80 V set point: code, tail current (mA), swing (V)
     - 22, 3.91, 0.820
     - 27, 4.70, 0.801
     - 18, 3.27, 0.824
   * - K_TAIL at the trimmed code, MHz/mA
     - +0.28
     - -0.44
     - +1.86
   * - Codes above the null, %
     - 68
     - 49
     - 79
   * - Lowest code that oscillates
     - 5
     - 7
     - 3

At every corner the null is a dip of the frequency: below it the frequency falls as the tail current grows, and above it the frequency rises. The trimmed codes are those of the sign-off run's benches (22, 27 and 18), and K_TAIL there agrees with the model bench's one-code slope (+0.34, -0.38 and +1.89 MHz/mA). The null moves from 0.63 V at ff to 0.94 V at ss, so no single set point sits on it at every corner, and the tracking trim holds the swing, not K_TAIL.

.. figure:: ../results/tail_sweep_tt.png

   Tail sweep at tt, band 16 (``make tail-sweep`` on the tree of cede3cc, extraction)

The set-point default stays at detector code 5 (0.80 V). The typical null, 0.753 V, lies between code 4 (0.72 V) and code 5. Code 4 would put the trim at the typical null, but the null only removes the tail's share, which at tt is already 8 dB under the varactors' (-125.0 against -116.9 dBc/Hz at 1 MHz, model bench), while the lower swing raises the tank's and the varactors' share against the carrier by about 0.7 to 1.2 dB. Scaled from the sign-off run's figures by each source's K_TAIL or swing (a calculation, not a run), code 4 would give about -114.7, -113.2 and -111.6 dBc/Hz at tt, ss and ff against -114.9, -114.3 and -109.9 with code 5. It would lose about 1 dB at ss, where the jitter row is held, and gain 1.7 dB at ff. Code 5 is therefore kept, the code just above the typical null.

Loop
----

The gain bench measures the pump current against vout at the default and the boost code, fits R, C1 and C2 to the impedance at vtune of the filter with the idle pump on it, finds the lock band and its tuning curve at seven points, and reads the tuning port on the oscillating core at the lock point (``benches/tuning_port.sp``). There one oscillator, loaded as the top level loads the core and with its vtune on the filter and idle pump, runs twice side by side, once with its vtune stepped by 50 mV and once held, both on one grid of 10 ps steps; the frequency difference from the tanks' zero crossings gives K_VCO, and the charge into each port, sampled at the tanks' rising crossings, gives the port's capacitance, over 160 ns after the step. Part of both comes late, because the varactors' gates are AC-coupled and biased through high-value taps, so each is fitted with one lag. The sampled model carries the gain as K_VCO ((1 - a) + a/(1 + s tau)) and the port's capacitance as its share at once beside the filter's C2, with the rest through its own lag. The tuning curve's short runs end before the gates settle under the swing, so the reading at the curve's lock voltage shifts the curve to the settled frequency, and a lock point that moves by over 40 mV is read again. The bandwidth and phase margin are those of the sampled model at that lock point.

.. list-table::
   :header-rows: 1

   * - gain bench, model on extraction figures (clean-clone run of c9baa67)
     - tt
     - ss
     - ff
   * - Tail code, swing (V peak differential)
     - 22, 0.820
     - 27, 0.802
     - 18, 0.825
   * - Lock band, settled vtune at lock (V)
     - 13, 1.009
     - 6, 0.776
     - 21, 1.020
   * - K_VCO at lock on the oscillating core, settled and at once, MHz/V
     - 82.0, 70.6
     - 75.9, 67.5
     - 82.3, 66.8
   * - Tuning curve of short runs: lock voltage (V), slope there (MHz/V)
     - 0.988, 84.0
     - 0.754, 78.6
     - 1.006, 84.9
   * - Pump current at code 0 and 1, uA
     - 258, 346
     - 209, 281
     - 321, 431
   * - R, kOhm; C1, pF; C2 of the filter with the idle pump, pF
     - 27.1; 8.81; 0.149
     - 31.8; 9.88; 0.166
     - 22.9; 7.79; 0.133
   * - Tuning port at once and settled, pF; lag of its charge, ns
     - 0.56, 0.65; 30.0
     - 0.55, 0.61; 37.2
     - 0.63, 0.77; 25.1
   * - Icp R K_VCO against the plan (350 uA, 27 kOhm, 50 MHz/V)
     - 1.21
     - 1.07
     - 1.28
   * - Crossover, MHz
     - 2.49
     - 2.19
     - 2.61
   * - Bandwidth at code 0 and code 1, MHz
     - 4.03, 5.20
     - 3.51, 4.56
     - 4.28, 5.46
   * - Phase margin at code 0 and code 1, degrees
     - 54.5, 53.2
     - 56.8, 55.1
     - 50.3, 49.6
   * - Late share a of the gain, its time constant tau (ns)
     - 0.139, 36.7
     - 0.110, 47.8
     - 0.189, 31.2
   * - Phase margin without the lag, degrees
     - 58.0
     - 59.6
     - 54.8

At ff the margin at the boost code is under 50 degrees (row ``phase_margin_boost``, open). The same bench at ff with 105 °C and 1.89 V in that run (row ``phase_margin_fast_hot``, open) gave 49.6 degrees (48.7 at the boost code) with a bandwidth of 4.26 MHz, and ``make gain-crossings`` on the tree of 173b28f, with the port deck's earlier 6.25 ps steps and 190 ns record (``results/gain-*.txt``), gave 49.75 and 49.87 degrees at ff with 105 °C at 1.89 and 1.71 V and 57.4 degrees at ss with -40 °C. ``doc/attempts/phase_margin_fast.rst`` records four attempts at a mend.

A whole relock on transistors took 4299 to 5253 CPU-s a corner on one thread (clean-clone run of c9baa67), over 30 minutes, so the loop bench runs the specification's two runs in its place. Both start from the logic's exit, replayed with sources through the clock driver: ``vco_en`` rises first, ``div_rstb`` one cycle before the release, the retiming flop passes it on the next rising reference edge, and on that edge the PFD and pump are enabled. A first short run of the whole loop on transistors, with vtune at the slowed tuning curve's lock voltage, gives the divider clock edges from which the synchroniser's shortest wait follows (the enable moved by less than a divider clock period, which with the counter's preload gives the largest start error) and the deck's free-running frequency before the release. A second short run at the shortest wait, with vtune and C1 where that oscillator runs at N times the reference, goes past the first reference edge that the PFD compares and reads the first phase error.

- The settling run (``benches/loop_settle.sp``) has the bias generator, PFD, pump, filter and lock detector on transistors with the estimated wire loads, and a behavioural oscillator and dividers fitted at the corner: the lock band's tuning curve of seven oscillator runs, the varactor bias lag of ``benches/vtune_step.sp``, and the tuning input's capacitance at the operating point (the AC fit of ``benches/filter_loop.sp`` less that of ``benches/filter_pump.sp``). Its feedback edges reach the PFD through the divider's own last stage (``benches/tspc_output.spice``). It starts from the second short run's first error, the feedback path's offset read in an 11.5 ns settling run taken off, with vtune and C1 at the curve's lock voltage, the pump at code 1 through the exit's boost and then at code 0, and runs until the model has held within 25 ps of lock and the rows' last ten edges and ``near`` count fall at the default code. The model starts from the same first error, filter state, tuning curve and lag, and ``model_agreement`` compares the two.
- The transistor run started in lock (``benches/loop.sp``) runs every analog block of ``spice/dratank.spice`` with clk_out into 100 fF, repeating the second short run's start, with the pump at code 0. The reference edges after the release are moved so that the first compared feedback edge comes about 20 ps late. Over twelve compared cycles it shows the divider's count in every feedback period, the sign of vtune's move over the first cycle, the lock error of the last ten edges and the loop's power.

.. list-table::
   :header-rows: 1

   * - loop bench (clean-clone CI run of 9a23170): the run started in lock holds the extracted core, the settling run no core
     - tt
     - ss
     - ff
   * - Settling run: first phase error, ps; the feedback path's offset taken off, ps
     - -545; 199
     - +288; 279
     - -662; 147
   * - Settling run: relock to within 20 ps of the final error after the release, settling run and model, us
     - 0.390, 0.370
     - 0.300, 0.300
     - 0.370, 0.340
   * - Settling run: largest difference of the model, % of the first error
     - 13.3
     - 7.6
     - 16.3
   * - Settling run: cycles of ``near`` after the boost
     - 26
     - 26
     - 26
   * - Transistors, started in lock: vtune and C1 at the start, V; first phase error, ps
     - 1.053; +19.9
     - 0.824; +19.9
     - 1.066; +20.0
   * - Transistors, started in lock: largest error over the last ten edges, ps
     - 15.2
     - 18.0
     - 14.6
   * - Transistors, started in lock: oscillator cycles in each feedback period
     - 32 to 32
     - 32 to 32
     - 32 to 32
   * - Transistors, started in lock: vtune's move over the first cycle, mV
     - +7.7
     - +3.8
     - +9.0
   * - Transistors, started in lock: loop power, mW
     - 13.1
     - 13.4
     - 13.3
   * - CPU time of the settling run, the run started in lock and the whole bench, s
     - 141, 734, 2052
     - 135, 688, 1934
     - 142, 918, 2671

The settling run's settled error is that of its behavioural feedback edge and the PFD and pump at that corner; the pump bench's static phase error and the run started in lock hold the transistor divider's.

.. figure:: ../results/lock_tt.png

   Relock at tt after a short standby, the settling run (PFD, pump and filter on transistors, behavioural oscillator and dividers) against the model (loop bench of the clean-clone CI run of 9a23170)

Control logic
-------------

``rtl/dratank_ctrl.sv`` runs on the reference clock. Every code, enable and status output is registered on the rising edge. The feedback clock's rising and falling edges are counted in their own domain and cross into the reference domain in Gray code, sampled first on the falling reference edge, half a period away from locked feedback edges. ``div_rstb`` rises one cycle before ``cp_en``, because the retiming flop beside the divider passes it on the next rising edge, the one on which ``cp_en`` rises. The divider's start therefore depends on the flop's delay alone (86 to 145 ps, ``retime`` bench), not on the routed logic's. ``bias_en`` and ``vco_en`` stay high until ``cp_en``, ``div_rstb`` and the logic's copy of the divider's retimed reset have fallen, so every path that stops the oscillator stops the pump and the divider first.

While locked, every 1024 cycles the logic reads ``amp_high`` at the set point and, for 24 cycles, at the set point plus one. It steps the tail code up when the swing is below both, down when it is above both, and holds between them.

``lock_detect`` qualifies both status outputs on the phase. Each of the PFD's pulses, delayed by three minimum inverters, clocks a flip-flop that samples the other pulse, so the two flags say that the feedback edge lagged or led the reference edge by less than the delay. Their AND is registered on the next rising reference edge and held for the cycle.

The logic bench (``signoff sim signoff/dratank.toml logic``) runs 52 cases under cocotb and Icarus against the plant models of the three corners in ``tests/cases/``: cold start, trial bands on both sides of seven codes, a set point and a target out of reach, a railed loop, loss of lock and recovery, standby and relock with the enable order and the boost, the register floors and limits, a slip before and after ``relock_ready``, a relock that never qualifies, a relock at the far temperature, a standby exit with the rail flag set, standbys shorter and longer than the hold, ``enable`` dropped in each state, a temperature ramp in lock, a swing drift, registers and the reset test. All 52 pass in the sign-off run. The plant models were written by ``make plant-cases`` on the tree of 3e206ab, before the boost became 50 cycles and before the pump change of 1d68627, and have not been written again. The model bench of every sign-off run builds its own plant at each corner for the relock and cold-start rows.

.. list-table:: Delay from the ``clk_ref`` edge at its pin to the port, clock tree included, flow bench of the sign-off run
   :header-rows: 1

   * - Port
     - Slow, ns
     - Fast, ns
   * - ``div_rstb``
     - 2.647
     - 0.977
   * - ``cp_en``
     - 2.458
     - 0.905
   * - ``icp``
     - 2.253
     - 0.806

These delays are committed in ``tests/cases/logic_delays.json`` by ``make logic-delays``, and the relock model reads them. The ``flow`` bench fails its ``flow_enable_delay`` row when a routed delay grows past the committed figure. The routed netlist with the kit's cell models passes the reset test and the typical cold start in Icarus under cocotb.

Block figures
-------------

These come from the block benches, ``make blocks``, whose ``name = value`` lines are committed in ``results/BENCH-CORNER.txt`` (schematic). Each file was written after the last change to its block and its bench.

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
     - 676
     - 929
     - 500
     - divider
   * - TSPC first edge after its fourteenth clock edge, ps
     - 455
     - 644
     - 336
     - divider
   * - Least input swing that divides, V peak differential
     - 0.15
     - 0.15
     - 0.15
     - divider
   * - First TSPC stage at 2.0 GHz in, output MHz
     - 125
     - 125
     - 125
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
   * - clk_out converter with the PHY load, and the divider's converter, mW
     - 2.30, 0.79
     - 1.98, 0.70
     - 2.57, 0.96
     - divider
   * - tspc_div16 power, mW
     - 0.18
     - 0.17
     - 0.20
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
   * - Bias start-up from en and from the supply ramp, ns
     - 471, 319
     - 510, 356
     - 409, 264
     - bias
   * - Bias power, mW
     - 0.41
     - 0.38
     - 0.46
     - bias
   * - Detector threshold, codes 0, 4 and 8, V
     - 0.401, 0.721, 1.042
     - 0.446, 0.763, 1.081
     - 0.374, 0.706, 1.040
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
   * - Detector power, enabled, mW, and disabled, uW
     - 0.38, 1.7
     - 0.36, 2.7
     - 0.41, 1.0
     - peak
   * - Pump up and down at vmid, code 0, uA
     - 258 / 258
     - 209 / 209
     - 321 / 322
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
     - 0.451 / 1.353
     - 0.427 / 1.285
     - 0.473 / 1.419
     - pump_dc
   * - PFD reset delay, ps
     - 110
     - 142
     - 86
     - pump_dc
   * - Pump and PFD power, enabled and in standby, mW
     - 0.92 / 0.71
     - 0.75 / 0.56
     - 1.14 / 0.92
     - pump_dc

There is no dead zone: the pump bench's charge gain at 15 ps of skew either way stays within 10 % of the gain at the end of the sweep at every corner (97 to 108 %, sign-off run), and the reset delay is at most 142 ps. The pump's reference and its dummy buffer stay on through a standby, which is most of the standby power (section Power).

Corner crossings
----------------

Each block's shortest bench ran once, outside CI, at the crossings that the specification's ranges allow: ss transistors at -40 °C, ff transistors at 105 °C and 1.71 V, and ss and ff transistors with the other passive corner (``corners/crossings.toml``, ``make crossings``, ``results/crossings.md``, schematic). The bias generator, the divider chain and the oscillator work at every crossing, the oscillator with its edge margins down to 1.3 % (fmin at ss with low passives) and 1.9 % (fmax at ff with high passives). The bias currents move from 0.63 to 1.67 times typical there, because the constant-gm core's mobility and resistance errors add instead of cancelling.

The pump bench at slow and cold (ss with -40 °C) gave 41.6 ps of static phase error, a vt_high threshold of 1.443 V and no charge in the first cycle after enable. Three circuits ran out of headroom with slow PMOS devices at -40 °C: the PFD's pull-down keepers fought the flip-flops' precharge, the dummy buffer's standard-threshold output device held its node 65 mV below vout, and the high comparator's diode loads left its input pair in triode. The keepers are now half as wide and those devices low-threshold, and the bench gives 19.3 ps, a mismatch range of -0.6 to 38.5 ps, a first cycle within 0.4 % and vt_high at 1.285 V there (``signoff sim signoff/dratank.toml pump --corner ss --at temp=-40`` and ``signoff sim corners/crossings.toml pump_dc --corner ss_cold`` on the tree of 1d68627, schematic; ``doc/attempts/crossing_pump_ss_cold.rst``).

The peak detector's code 8 threshold falls 21 % at slow and cold and rises 18 and 16 % at fast and hot with 1.71 V and at slow with low passives, because the follower's tail follows the constant-gm current and the ladder step follows vdd - Vsg. The trim would then hold the swing near 0.64 V at ss_cold and near 0.95 V at the hot crossings. That costs about 2 dB of the tank's share of phase noise at ss_cold and leaves the divider at least 2.4 times its least input (estimates scaled from other runs). Three attempts inside the detector are recorded in ``doc/attempts/crossing_peak_detector.rst``, and holding every crossing needs a bandgap-referenced ladder and tail current, which the architecture has no block for.
