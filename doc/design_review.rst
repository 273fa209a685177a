Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and the plan. The table keeps each fault they showed with numbers, its fix and what covers it now. A row whose cover is a part that is not built yet says so, and the part stands in ``signoff/pending``.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search with 64- and 128-cycle windows and "raise while above" ends two bands fast in about 65 % of starts when the target sits at code 17.1.
     - blocks cold start, relock, lock
     - Divider restarted on a reference edge each window, both feedback edges counted over 256 cycles, threshold one count below target, final neighbour comparison, band span of at least 2.5 steps.
     - Logic bench cases ``trial_band_*``: the target a tenth of a step either side of bands 16, 8, 24, 12, 20, 4 and 28, each found and locked. The model bench's ``cold_start_us`` is the worst of eight target positions across one band step at each corner. The loop bench's own band search (``find_band``) uses the same rule on transistors.
   * - 2
     - A railed loop 0.2 % off frequency passes a 64-cycle count, so ``locked`` rises on a false lock.
     - blocks cold start, loss of lock
     - Accumulated edge difference, never cleared, with both window comparators clear. Comparators ``vt_low`` and ``vt_high`` added to the pump.
     - Logic bench case ``railed_loop`` (a band that reaches only 0.2 % below the target, never locked, ``lol`` raised) and ``loss_of_lock``. The planted fault ``lock_counter_cleared`` re-baselines the difference every 256 cycles, and ``railed_loop`` catches it.
   * - 3
     - The -3 dB bandwidth is 1.6 to 1.7 times the crossover, so the old filter gave up to 5.7 MHz.
     - blocks bandwidth high
     - Icp 350 uA with a 2-bit trim, filter unchanged.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of the gain bench, from the pump, filter and oscillator gain measured at the lock point at every corner. The planted fault ``filter_resistor_width`` halves the filter resistor, and ``bandwidth_low`` catches it.
   * - 4
     - A pump current mirrored from the constant-gm core makes Icp R move by about 1.25 to 0.76 times over corners.
     - blocks bandwidth high at ss
     - Pump reference forced from vmid across res_high_po by an op-amp.
     - The gain bench prints ``icp_ua`` at the lock point and the fitted filter resistor at every corner, and the bandwidth rows hold the product.
   * - 5
     - K_VCO at lock anywhere from 30 to 60 MHz/V, because the lock point could lie anywhere in the window.
     - blocks bandwidth low, relock
     - Nearest-band search, staggered varactor bias, span of at least 2.5 steps.
     - The vco bench prints the K_VCO around vmid at band 16, the band span in steps and the overlap row. The model bench prints K_VCO at the lock point.
   * - 6
     - An NMOS-only core gives (2/pi) I Rp, so a 6 mA DAC leaves the set point nearly out of reach.
     - degrades margin, may block cold start at ss
     - Tail DAC of 0.5 to 10 mA.
     - The model bench prints the set-point code and its margin to full scale (``tail_code``, ``tail_margin_pct``) at every corner.
   * - 7
     - Held codes drift with temperature after calibration, so the trim loses the K_TAIL minimum and a held band can rail vtune on relock.
     - degrades margin, field failure of relock
     - Tracking trim while locked, band span covering the drift, relock modelled across the whole temperature range.
     - Logic bench cases ``temperature_ramp`` (calibrated at -40 C, ramped to 105 C in lock on the ff plant) and ``amplitude_drift``. The model bench's relock after the whole range with the codes held (``relock_far_us``).
   * - 8
     - Full characterisation in every bench takes over 45 minutes of CI on 8 cores.
     - blocks lock and power rows on a time-out
     - CI measures only what each figure needs, full sweeps are make targets, the loop bench gets 60 minutes.
     - The CPU time of each bench is printed (``bench_cpu_s``, and ``settling_cpu_s`` and ``lock_cpu_s`` for the loop bench's two runs) and recorded in the README.

Cases of the second review
--------------------------

A second reading of the plan found six cases, none of them simulated at the time. Each is now covered by the logic bench, the model bench's relock or the standby-exit deck.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix or rule
     - Status
   * - 1
     - On standby exit the pump is enabled just after a reference edge and the divider output trails, so the PFD sees a feedback edge first and starts about 8 ns wrong, which takes about 1 us to remove.
     - blocks relock
     - Enable the PFD on the falling reference edge. The divider resets with ``out`` low and gives its first rising edge exactly eight input periods plus a fixed delay after the first clock edge that follows the release (458 ps at tt, 646 ps at ss, 344 ps at ff, divider bench). The relock model must start from the phase that results.
     - Covered. The logic releases the divider and enables the pump on one falling reference edge (logic bench case ``standby_relock`` checks the order), and the model's relock starts from the error that results, with the logic delay, the synchroniser wait and the measured divider delay. The loop bench follows the same order with sources.
   * - 2
     - At 1.71 V the window comparator trips 0.405 V above vmid, while the band error and the drift of a held band can take the lock point 0.47 V away, so a locked clock is dropped.
     - field failure of lock
     - Size the window, the comparator thresholds and the pump compliance for band error plus drift at the lowest K_VCO, and add a full-range temperature ramp in lock to the logic bench.
     - Covered. The comparators sit at vdd/4 and 3 vdd/4, every band that can hold 3.2 GHz reaches 1.26 steps or more each side of vmid inside them at ss (vco bench), and a comparator alone never drops lock. Logic bench case ``temperature_ramp`` holds lock across the whole range.
   * - 3
     - The tracking trim steps only when ``amp_high`` disagrees with the last step, so it follows a drift of one code at most and one direction fails.
     - holds the wrong amplitude
     - Read ``amp_high`` at two adjacent set points every 1024 cycles, step up below both and down above both, with a spacing larger than one tail step plus the hysteresis, and test a multi-code drift both ways.
     - Covered. The logic uses the two-threshold rule, and logic bench case ``amplitude_drift`` moves the swing by +25 % and then -15 %, which the trim follows by four and nine codes. The detector's hysteresis is 21 mV and a code 80 to 82 mV (``peak_setpoint`` deck).
   * - 4
     - The linear relock model asks for tuning voltages beyond the pump's compliance at 1.71 V, so relock takes about 1.1 us while the model prints 0.8 us.
     - blocks relock
     - Put the measured pump current against vout and the full tuning curve into the relock model, then set the initial phase error and the preset voltage from its result.
     - Covered. The model's relock drives the filter with the measured pump currents against vout at the pump code in use, along the whole measured tuning curve.
   * - 5
     - No bench measures the wake-up of the pump reference, its buffer and the converters after standby, so a slow reference adds to relock unseen.
     - blocks relock
     - A transistor bench of standby exit at each corner, whose settling times feed the relock model. Keep slow references biased in standby.
     - Found true in the first closed loop. The first pump cut powered its reference down with ``en``, and the loop saw no pump current for about 130 ns after enable (settling run at tt). The pump now keeps its reference biased while disabled, and the pump bench prints the charge of the first pulse after enable against the steady one (``enable_first_charge_up_pct``, ``enable_first_charge_dn_pct``, within 2 % at every corner). The standby-exit deck (``benches/standby_exit.sp``) runs in the model bench at each corner: the oscillator settles 74.9, 119.7 and 52.2 ns after ``vco_en`` (the logic enables the pump 155 ns after the exit), the converters run at full swing after 49.6, 53.4 and 39.4 ns, and the first pump pulse carries 99 to 100 % of the steady charge.
   * - 6
     - ``locked`` cannot rise within the microsecond the PHY needs after standby, because lock takes 256 cycles to qualify, and a ``locked`` held through standby would flag a stopped clock.
     - PHY misses its wake-up limit
     - ``locked`` is low in standby, and a relock-ready status rises a fixed, verified count after exit. The datasheet must name the signal the PHY waits for.
     - Covered. ``locked`` is low in standby. ``relock_ready`` now rises on the phase, after READY_COUNT cycles of ``near`` that follow the boost (findings O and U), by 0.545 us after the exit at every corner (logic bench case ``standby_relock``, model bench ``relock_ready_us``). The datasheet names both signals.

Review of the first loop
------------------------

The first loop of transistors was read block by block with its benches, scripts and a whole sign-off run at the three corners. Each finding below carries its status and the bench or run that now covers it. The figures are those of the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - A
     - The band edges keep 0.45 % (fmin at ff) and 1.0 % (fmax at ss) to their limits with no wire load on the tank, so the drawn core's wiring would take fmax at ss below 3.28 GHz. A band spans 2.1 steps at ss against 2.5.
     - blocks band_high_edge on the extraction
     - Estimated wire loads inside the core and on the tank lines, a wider bank and more varactor, and the tuning window taken at the window comparators' thresholds.
     - Closed on the schematic. The vco bench prints each edge's margin: fmin keeps 8.1, 12.7 and 3.1 % and fmax 7.9, 3.4 and 12.6 % at tt, ss and ff, against the 2.5 % that the plan asks (2 % and 0.5 % for the drawing). Every band that can hold 3.2 GHz reaches 1.26 steps or more each side of vmid at ss. At the corner crossings the margins fall to 1.3 and 1.9 %, with the rows met. On the extraction of the drawn core the wiring took fmax at ss to 3.190 GHz. Less wiring on the varactor gate nodes and between the tank spines, a smaller fixed MIM and one varactor more in each tuning group closed it. The vco bench on the extraction gives fmin margins of 8.0, 12.3 and 3.1 % and fmax margins of 7.4, 3.3 and 11.9 % at tt, ss and ff, and a reach of 1.26 steps at ss (``signoff sim signoff/dratank.toml vco`` on the extraction, ``doc/attempts/band_edges_extracted.rst``).
   * - B
     - The closed loop settled at -14 ps at tt while the pump bench gave 1.4 ps, because the bench drove ``fb`` from test inverters and read only vmid, and its script skipped a missing case.
     - the row did not describe the loop
     - The divider's output stage ends in the reference driver's inverter, so fb and ref edges match (57 and 55 ps), and the PFD buffers both inputs. The pump bench drives fb through a copy of that stage with its 15 fF load and ref through the clock driver, ``static_phase_error_ps`` is the worst of vmid, vdd/4 and 3 vdd/4, and a missing case fails the bench.
     - Closed. The pump bench gives 6.9, 8.0 and -5.2 ps at tt, ss and ff as its worst case and -1.1, +0.7 and -5.2 ps at vmid, and a bench with the whole divider found the old stage 13 ps late. The transistor loop, started from standby with the rising-edge release, settles at -0.8, +1.1 and -5.2 ps, within 0.3 ps of the pump bench at vmid (loop and pump benches of the clean-clone run of af8806b). The larger settled errors of earlier runs (-10.8 to -12.9 ps) are no longer seen, and which change removed them was not isolated.
   * - C
     - The 3-sigma static phase error at ss was 34.8 ps of 15 samples, too close to 40 ps for a 15-sample estimate.
     - may fail static_phase_error_mismatch
     - PFD input buffers, flip-flops twice minimum, stronger output drivers, an eight-unit copy mirror, wider up switches and a stronger dummy buffer. ``make pump-mismatch`` runs 100 samples at ss.
     - Open against the 25 ps target at ss. With the pump and PFD of 1d68627, 15 samples give a 3 sigma of 21.8, 26.5 and 14.1 ps at tt, ss and ff (mean minus and plus 3 sigma from -28.7 to 24.2 ps at ss, release run of 30abd40), with the row of 40 ps met. The copy mirror and the dummy buffer carry most of the variance, and the signed worst of vmid and the window ends changes sign from sample to sample. Three attempts are recorded in ``doc/attempts/static_phase_mismatch.rst`` (``static-phase-mismatch-25ps`` in ``signoff/pending``). The 100-sample run of ``make pump-mismatch`` predates that pump and was not rerun.
   * - D
     - The transistor loop started at the exact lock voltage, so it never saw the frequency error or the enable order of a relock.
     - no transistor evidence for relock
     - The loop bench starts as a relock starts: codes held, vtune preset at vmid and released, the divider released and the PFD and pump enabled on one falling reference edge, the pump at its highest code for 48 cycles and then at the default code. The model runs from the measured first error with vtune at vmid and the same pump codes.
     - Closed. The loop bench's settling run (transistor PFD, pump and filter, behavioural oscillator and dividers) prints its relock beside the model's (``relock_settling_us``, ``relock_model_us``), and ``model_error_pct`` compares the two on that response; the whole transistor relock, which took over 30 minutes a corner, gave way to the specification's two runs.
   * - E
     - Estimated wire loads stood on four nets only.
     - figures a few percent optimistic
     - Every net between blocks in ``spice/dratank.spice`` carries an estimated load from its length (0.15 fF/um on the 4 um tank lines, 0.1 fF/um elsewhere), and the benches carry the same loads on the nets they drive or load.
     - Closed. Every bench.
   * - F
     - Five decks lived as Python strings and the clock driver was written twice.
     - decks drift apart
     - Every deck of the model and loop benches is a plain file under ``benches/`` with ``.param`` defaults, listed in ``signoff/dratank.toml`` so that ``signoff sim`` runs it alone. ``benches/clock_driver.spice`` is the one clock driver.
     - Closed. ``osc``, ``pump_curves``, ``filter_loop``, ``filter_pump``, ``ripple``, ``loop_deck`` and the noise decks run alone.
   * - G
     - Supply pushing was not measured.
     - unknown jitter share
     - The model bench runs the oscillator at the lock point at vdd +-50 mV and prints ``pushing_mhz_per_v``, and the jitter of a stated supply noise through it (``supply_jitter_ps``) beside the random jitter.
     - Closed. Model bench at every corner.
   * - H
     - On a slower machine of the same kind the vco bench timed out at ff and the loop bench used 52 of its 60 minutes.
     - CI fails on a slower machine
     - Each oscillator run starts from a kick at the settled tank charge and lasts 2.4 ns, so the vco bench runs 78 short runs. The transistor loop starts from the exit order's error and stops a tenth past the model's relock. The loop's limit rose to 90 minutes and the model's to 30, inside CI's 120.
     - Each bench is under 40 % of its limit in the clean-clone CI run: loop 25 to 35 of 110 minutes, model 7 to 11 of 30, vco 3 to 4 of 15, pump under 1 of 30 a run. The transistor loop costs about 2 CPU-s a simulated ns with the re-planned core and the resized PFD and pump, against 0.9 before.
   * - I
     - ``make setup results`` stopped at the model bench, because ``signoff sim`` exits 1 while a row gives no value.
     - first command fails
     - Every bench of ``make results`` runs to its end, then ``python3 -m dratank.results`` lists each row with its figure. A row left unmeasured must stand in ``signoff/pending``, and any other unmeasured row (a failed simulation) fails the target.
     - Closed. ``make setup results`` on a clean clone.
   * - J
     - The window comparators could drop a phase-locked clock. The lock point can sit 1.13 steps from vmid (0.77 step of search error and 0.36 step of held-band drift), beyond the thresholds at 1.71 V with a 2.1-step span.
     - field failure of lock
     - The band plan leaves each band 1.13 steps or more each side of vmid inside the window comparators' thresholds at 1.71 V, and the pump bench reads the static phase error at both window ends. That a comparator alone sets a status bit and never drops lock is a rule of the logic.
     - Closed. The reach at ss is 1.27 and 1.26 steps (vco bench), the pump bench meets its row at both window ends, and logic bench case ``temperature_ramp`` shows no loss of lock across the range.
   * - K
     - The standby-exit start error left out the divider synchroniser's wait of up to 625 ps.
     - blocks relock at ss
     - The relock runs the pump at its highest code for a fixed count, and the transistor loop releases the divider just after a divider clock edge, so the synchroniser waits a whole period.
     - Closed in the model. The model bench's relock sweeps the wait over 0 to 625 ps widened by 100 ps each side for the reference's duty cycle. The divider's retiming flop takes the routed logic's delay out of the start error, and the divider's counter starts at 2 counts, which takes 1.25 ns off the first feedback period. The loop bench places the retimed release just ahead of a divider clock edge, the shortest wait, which with the preload gives the largest start error. The transistor loop under the logic is not part of CI yet (``loop-logic`` in ``signoff/pending``).
   * - L
     - The wider band plan needs a larger K_VCO, which would take the bandwidth past 5 MHz at the high-gain corner.
     - blocks bandwidth_high after the repair
     - The default pump code is 0 (260 uA), which holds Icp R K_VCO near its planned value. The model bench prints the ratio (``loop_gain_ratio``) and the bandwidth and margin at the default and at the highest code.
     - Closed. ``loop_gain_ratio`` is 1.12, 0.98 and 1.12, the bandwidth 3.36 to 4.00 MHz and the phase margin 55.1 to 59.4 degrees at the default code, and 52.6 to 53.4 degrees at code 3 (model bench).
   * - M
     - The CPU cap sat below the plan's own budget.
     - CI could not be met as asked
     - Budget of 30 minutes on 8 cores and about 170 CPU-minutes, every bench under 40 % of its limit.
     - Open. The clean-clone CI run took 50 minutes and 183 CPU-minutes on 8 cores, over the budget (``ci-time`` in ``signoff/pending``).

Review of the drawn core and the logic
--------------------------------------

The drawn core, the logic, its plant model and the standby-exit deck were read together, and the reading was checked with a clean-clone CI run, ten extra logic cases and tail-code steps on the core's netlist. The findings that the next changes take up stand in ``signoff/pending`` under keys of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - N
     - A tail-code step switches a DAC bit at its mirror gate, which pulls the shared diode node down. At tt a step 23 to 24 halves the swing for about 30 ns, and 15 to 16 stops the oscillation for about 30 ns while ``locked`` stays high.
     - field failure of the clock
     - Tail units that keep their gates on the bias line and steer or switch their current at the source, and the same check for the detector's set-point ladder.
     - Closed on the extraction. Every 150 uA unit keeps its gate on the bias line and steers its current between the tail and a dump node, with drivers that turn a tail switch on fast and off slowly. The ``tail_step`` bench steps 15-16, 23-24, 31-32 and the trimmed code plus and minus one at every corner: the least swing is 98.5, 98.2 and 97.3 % of settled at tt, ss and ff, the largest divider period change 1.3, 1.0 and 3.1 ps, and no divider edge is missing (clean-clone sign-off run of fa4efb4, extraction). The planted fault ``tail_dac_gate_switching`` puts the gate switching back and leaves 19.1 to 25.4 % of the swing. A 0.5 pF MIM on the tail keeps the K_TAIL null near the set point (code 22 in the tail sweep at tt). The detector's set-point ladder now settles within 1 mV in 50 ns or less after every code step at tt, ss and ff, against 140 to 156 ns before (``peak_setpoint`` deck, schematic), well inside the logic's 240 ns wait.
   * - O
     - ``relock_ready`` rises on a count, 0.985 us after the exit, against a worst model relock of 0.945 us at ss, and the boost runs past it.
     - the 1 us row has about 5 % margin
     - A phase-lock detector qualifies ``locked`` and ``relock_ready``, the boost ends before them, and the relock reaches 0.8 us or less.
     - Closed, but for the 0.8 us aim at ss. ``lock_detect`` (``spice/lock_detect.spice``) reports ``near`` when the PFD's pulses lie inside a window of 69.7/70.7, 90.7/90.7 and 59.7/60.9 ps (lead/lag) at tt, ss and ff (``lock_detect`` bench, schematic). ``locked`` needs ``near`` in every cycle of its count, and ``relock_ready`` needs it for READY_COUNT cycles after the boost has ended (finding U below). The relock is 0.765, 0.925 and 0.665 us at tt, ss and ff (``make plant-cases``, model with the logic under cocotb, extraction), against the 0.8 us aim (``doc/attempts/relock_target.rst``, ``relock-margin`` in ``signoff/pending``).
   * - P
     - With both overrides set, a cold start enables the oscillator, divider and pump on one edge and parks in CAL_FAIL.
     - a register mode fails
     - Every path that starts the oscillator waits for its wake time, and the plant models the wake.
     - Closed. The bias wait ends with the oscillator on for 8 cycles before any branch, and the plant gives the divider no clock until ``osc_settle`` after the enable. The cases ``cold_start_overrides_tt``, ``_ss`` and ``_ff`` lock without ``lol`` (logic bench).
   * - Q
     - The relock after the temperature range moves only the band and the swing in the plant.
     - a reported figure is untrue
     - Characterise the pump, thresholds, wake, filter and tuning curve at the far temperature.
     - Closed. The model bench runs the detector and window thresholds, the lock window, the standby exit, the pump curves, the filter and the tuning curve of the lock band again at the far temperature, and the plant moves each of them with the temperature. The relock after the range is 0.725, 0.645 and 0.645 us at tt, ss and ff (``make plant-cases``), and the logic case ``far_temperature_relock`` relocks each corner's plant at its far temperature. At ss and -40 C, ``vt_high`` trips at 1.443 V, the lock window widens to 106 and 110 ps, and the pump's first charge is 99.5 % of the steady one in the standby-exit deck.
   * - R
     - LOCK_COUNT of 0 or 1, READY_CYCLES against BOOST and ICP, and a ``ready_timer`` kept through a slip defeat the qualification.
     - the PHY is told the clock is good too early
     - A floor on the count, a ready time derived from the boost, the timer cleared on every slip.
     - Closed. LOCK_COUNT 0 and 1 give 8 cycles, READY_COUNT is kept between 8 and 16, the counts restart on every slip, and the count waits for the boost. Logic cases ``lock_count_0``, ``lock_count_1``, ``ready_count_3``, ``ready_count_8``, ``ready_count_16``, ``ready_count_255``, ``ready_after_slip``, ``slip_during_qualification`` and ``relock_timeout``.
   * - S
     - CI had no room left: the clean-clone run took 95 minutes and 308 CPU-minutes against CI's 120, the filter fault reran the 21-minute model bench at every corner, and the model bench ran its decks one after another.
     - the next change may not land
     - A short gain bench gives the bandwidth and margin rows, so the filter fault reruns minutes. The command benches run their independent decks side by side, one ngspice thread each, with a third of the cores each. The two configurations run side by side. Each deck's CPU time is logged.
     - Partly closed. Every deck of every bench waits in one queue that counts only its own runs against the registered shares of the signoff runs (finding AB below), with the loop bench's transistor runs first and the loop and model benches' other decks ahead of the rest, and the locked table lists the loop rows first, so the loop bench starts at every corner before any other. The whole transistor relock gave way to the specification's settling run and transistor run started in lock. The clean-clone runs and their times stand in ``doc/attempts/ci_time.rst``, and ``ci-time`` and ``bench-time`` stay in ``signoff/pending``.
   * - T
     - The model's tuning curve came from the oscillator deck with an ideal source on vtune and a 5 ps step, while the loop runs vtune on the filter at 6 ps, so the transistor loop settled 69, 37 and 178 mV above the model's lock voltage and model_agreement missed at tt and ff.
     - the model's relock, cold start and ready count rest on a model that misses its row
     - The oscillator, vco and core decks hold vtune on the loop filter, the oscillator deck's frequencies drop the trapezoidal rule's slowing, and the loop bench compares the transistors with the model slowed by the loop deck's own step and started from the same filter state.
     - Closed. The varactors' bias lag is measured at every corner (``benches/vtune_step.sp``) and carried by the model in the gain, model and loop benches, and the ripple capacitor went from 385 to 100 fF to keep the margin. model_agreement is met at every corner in the clean-clone run of 8b6125a: 13.7, 17.5 and 17.14 % at tt, ss and ff (``doc/attempts/model_agreement_extracted.rst``, fourth attempt).

Review of the steering DAC and the phase-qualified lock
-------------------------------------------------------

A reviewer read the steering tail DAC, its ``tail_step`` bench and fault, the detector's set-point ladder and the phase-qualified lock, and a clean-clone CI run checked the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - U
     - ``relock_ready`` was timed by a count: it rose 0.935 us after the exit at every corner while the loop had settled by 0.485 to 0.715 us, and BOOST above 78, READY_COUNT above 14 or BOOST = 96 raised ``lol`` on every relock.
     - the PHY waits longer than it must, and a register write breaks every relock
     - Registers limited when written, and ``relock_ready`` following the phase.
     - Closed. BOOST is kept at 63 or less and READY_COUNT between 8 and 16, so the wake, the longest boost, its trail, the count and 8 cycles of slack fit the 98-cycle time-out (logic case ``register_limits_relock``: both at their limits with ``near`` held off through the boost, no ``lol``). The boost ends once ``near`` has held for 8 cycles, so ``relock_ready`` rises by 0.535, 0.535 and 0.545 us at tt, ss and ff, the latest of twelve exits at each corner (``make plant-cases``), and earlier where the loop settles earlier.
   * - V
     - A relock railed 0.1 % off could raise ``relock_ready`` at a wrap of the slipping phase, after ``lol``.
     - the PHY is told a slipping clock is good
     - ``near`` counts toward ``relock_ready`` only with both window comparators clear and no edge difference, and only before the time-out.
     - Closed. Logic case ``railed_relock``: a relock whose band reaches only 0.1 % below the target at the rail, run for 25 us, raises ``lol`` at 0.995 us and never ``relock_ready``.
   * - W
     - The steering DAC draws its whole 10 mA at every code, 11.1 mW of it in the dump at tt.
     - budget: the core takes twice its plan
     - A DAC with no standing dump.
     - Closed. Units that leave the tail are cut at their drains: bits 0 to 2 are binary units with series drain switches, and bits 3 to 5 are decoded inside the core into seven thermometer segments of 8 units, so no step of one code moves more than one segment and the three binary units (the carries 15 to 16, 23 to 24 and 31 to 32 of the tail_step bench are the worst that tracking meets). The dump, its switches and drivers have left the netlist and the layout. In the clean-clone run of 8b6125a (extraction) the core takes 7.01, 8.02 and 6.22 mW at tt, ss and ff (tail_step bench) and the loop 13.08, 13.40 and 13.30 mW (loop bench), against 24.8 mW at tt before. The tail_step rows are met at every corner (least swing 99.4, 99.6 and 99.5 % of settled, period change at most 2.3, 1.3 and 2.6 ps, no missing divider edge). One unit's step kicks the bias line by 2.0 to 2.6 mV at tt and the worst carry (15 to 16) by 13.0 mV, with the tail current up to 1.04 mA above its settled value for a few nanoseconds, since the new segment turns on before the binary units turn off. The fault ``tail_dac_gate_switching``, rewritten to gate-switch bits 0 to 2, is caught: the swing falls to 74.9 to 80.3 % of settled across the steps at the three corners (770 s).
   * - X
     - The transistor loop at ss stopped with "Timestep too small" at the first reference edge after the pump's code change.
     - blocks the phase-qualified lock
     - Find the node and mend the circuit or the drive that makes it stiff, and keep a short deck across the code change.
     - Not reproduced, cause not found. The stop was reproduced with the release and logic delay of that version (747.209 ns, trouble at a body node of the pump's fixed down sink ``xdna``, on the corner of the reference source's edge 4.8 ns after the change). A 10 fF wire load on each code line, now in the top level as its wire estimate, did not move it, and its cause is not found (``doc/failures.rst``). With the retimed release, the logic's own boost (30 cycles) and the routed delays, the loop bench at ss crossed the end of the boost, read 39 cycles of ``near`` at the default code and met the lock row at 29.8 ps (``signoff sim`` of the loop bench during design, longest synchroniser wait, extraction). ``benches/code_change.sp`` crosses the change near lock in 66 ns at ss and passes, so it does not reproduce the stop. In the clean-clone run of af8806b the loop bench crossed the change from code 1 to code 0 at every corner (at ss 0.513 us after the release) and ran on to 0.773 us, so the row left ``signoff/pending``.


Review of the routed logic, the phase-qualified lock and the DAC without a dump
-------------------------------------------------------------------------------

The routed logic, the phase-qualified lock, the tail DAC without a dump, the varactor lag and the benches' ngspice queue were read together. AB was repaired first, and Y, Z and AA with the relock's rework that followed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - AB
     - The keeper sampled every ngspice process on the machine, of every user, and paused and resumed them by name. As root it could stop other users' runs, as another user it stopped on the first ``/proc`` file it could not read and left its paused runs paused, and signoff's runs lost wall time against their limits while paused.
     - a check that stops processes that it did not start
     - Remove the keeper and bound the concurrency by construction.
     - Closed. The keeper is gone and nothing in the project signals a process. The queue counts only its own runs: every signoff run registers its ``-j`` share, every command bench registers itself while it holds a slot and keeps the slot on its way out until the queue's runs fit without it, and the queue starts a deck only while its own runs stay under the cores less the shares plus the active benches. The two configurations run one after the other. ``make check`` prints the queue's own count and fails when its runs and signoff's share could exceed the cores (``tests/test_decks.py``). In the clean-clone run of 073bc5b the queue recorded at most 8 runs of its own at once and at most 8 with signoff's share beside them, and a count of the clone's ngspice processes every second never saw more than 8 (``doc/attempts/ci_time.rst``).
   * - Y
     - In standby ``en`` also cut the varactors' bias divider, so every varactor gate rose to vdd and came back after the exit with the lag's own 33 to 63 ns. At the first PFD edge the gates were still up to 0.29 V off at ss, and the oscillator about 0.26 % slow (the standby-exit deck's own record), which no relock figure held.
     - the relock row rests on a start that no bench simulated
     - Keep the divider biased through standby, start the loop deck from standby and measure the frequency from the enable to the release.
     - Closed. The divider's four switches take their gate from the bias line, so the taps hold while the bias generator runs and the divider draws nothing with the PLL off. The core was redrawn and passes LVS. The standby-exit deck measures the frequency in windows of about 4 ns from the oscillator's settling to the release, corrected for the trapezoidal rule's lag at the deck's own steps, and the rows ``standby_frequency`` and ``standby_frequency_far`` hold its largest offset to 0.05 %. The loop bench starts from standby: the oscillator is enabled at the logic's own lead on the release (the logic's exit under cocotb), vtune and C1 start where a short standby leaves them, and the enable moves by a fraction of the divider clock to give the longest synchroniser wait.
   * - Z
     - After a standby with the rail flag set, the exit ran the band search with ``relocking`` set and the time-out running, so ``lol`` rose about 97 cycles in and ``relock_ready`` stayed low after lock. The flag also survived a cold start.
     - field failure: a PHY that waits for ``relock_ready`` waits for ever
     - Make that exit a recalibration and clear the flag at a cold start.
     - Closed. The rail flag's exit clears ``relocking``, the time-out and the hold, and a cold start clears the flag. The logic case ``rail_flag_exit`` sets the flag in lock, goes through a standby and checks that no ``lol`` rises, that ``relock_ready`` rises with ``locked`` and that a cold start clears a flag set again. On the logic before the repair the same case fails (``lol`` raised, ``relock_ready`` never, the flag kept through the cold start).
   * - AA
     - ``near`` allows 60 to 91 ps, so ``relock_ready`` rose at 0.515 to 0.555 us while the relock to 20 ps took 0.665 to 0.875 us, and with BOOST and READY_COUNT at their limits it rose at 0.935 us.
     - the PHY's handshake does not mean what the relock row means
     - Shorten the relock's tail and let ``relock_ready`` follow the settle, within 0.8 us (0.9 us with the registers at their limits).
     - Partly closed. A standby shorter than 20 us holds vtune on the filter, the divider is released on the rising reference edge so the reference's duty cycle leaves the start error, and a held exit runs its whole 50-cycle boost at code 1, with the ``near`` count running through it. On held exits ``relock_ready`` now rises after the settle (row ``relock_ready_settled_hold``) and within 0.8 us (``relock_ready_time``), and within 0.9 us with the registers at their limits (logic case ``register_limits_relock``, 0.825 us). After a longer standby vtune is preset to vmid, and there ``relock_ready`` still rises before the settle (``relock_ready_settled`` in ``signoff/pending``, ``doc/attempts/relock_target.rst``).

The lesser points: the comments of ``spice/loop_filter.spice`` and the datasheet give C2 as the oscillating core's tuning port and the pump make it up (0.55 to 0.8 pF of port beside the 100 fF plate, section Loop of the datasheet). The boosted loop runs at code 1 instead of 3 (row ``phase_margin_boost``, open at ff once the tuning port is read on the oscillating core, row AC below). The SDC bounds the counters' reset release with a ``set_max_delay`` of 3 ns in place of the false path, so the recovery stays timed. The README's first paragraph and set-point note describe the DAC without a dump, and the relock and ``relock_ready`` figures of the README, the datasheet and ``signoff/pending`` come from one run, named beside them.

Tuning port on the oscillating core
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status and cover
   * - AC
     - On the oscillating core's tuning port the margin was 50.4 degrees at ff, 49.7 boosted, 49.8 at 105 °C.
     - margin under 50 degrees
     - Gain bench reads the port; four mends tried.
     - Open: ``phase_margin_boost``, ``phase_margin_fast_hot`` in ``signoff/pending``.
