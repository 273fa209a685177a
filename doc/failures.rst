Design failures
===============

Each entry is a failure met while the first-cut blocks and benches were built, with its cause and the fix. Figures come from schematic runs at the corner named.

Bias generator
--------------

Output current 12 % low, drooping 4 % across compliance
   The cascode bias diode was too wide and left 0.1 V across the mirror, which then ran in triode. A narrow cascode-bias diode leaves about 0.2 V.

Start-up took about 1 us
   The start-up current went into ``nbias``, which clamps at one diode drop, so about 2 uA charged 6 pF on ``pbias``. The start-up device now pulls ``pbias`` to vss, and start-up takes 0.47 us at tt.

vmid source impedance 10.6 kOhm at ss
   The 18 kOhm divider legs were too large for the high resistor corner. The legs are now 15 kOhm.

Peak detector
-------------

Hysteresis 5.5 mV instead of 20 mV
   A minimum-size switch across the bottom ladder segment had a resistance close to the 0.8 kOhm segment. The switches are now 4 um low-threshold devices and the segment is resized.

Follower duty cycle 42 % at 1.2 V peak differential
   A large tail device loaded the common source node, which then could not follow the falling half-wave. The followers are 2 um wide and the mirrors 0.5 um long.

Threshold at code 8 moved +74 mV at ss and -55 mV at ff
   A ladder hung from vdd scaled with the replica's gate-source voltage. The ladder is now fed by a PMOS diode and a resistor, and the spread is +23 mV and +8 mV.

Set-point codes 5 to 7 read 6 to 11 mV high
   The set-point multiplexer of 60 devices was replaced by PMOS switches that short ladder segments, which brings the block from 101 to 37 devices and cuts the loop's simulation time. The switched ladder with ten switches cannot follow the detector's curve exactly. Code 5 is the set point, and 6 mV is 0.08 of a code, so it was kept.

A set-point step took 200 ns to settle
   The ladder is fed from the 8 uA source, so charge that its switches put on it can only leave through the segments below. With bit 3's long segment at the foot, the switch capacitance hung above 30 to 60 kOhm, and after a step from 7 to 8 the reference came back within 1 mV only after 140 ns at tt and 156 ns at ss, against the 240 ns that the logic waits before it reads ``amp_high`` (``peak_setpoint`` deck, schematic). Complementary dummy switches cut the kick but doubled the capacitance and made it slower. The segments now run from the shortest at the foot to bit 3 at the top, with switches of half the width and the lengths fitted again at tt. Every step c to c+1 and back now settles within 1 mV in 50 ns or less at tt, ss and ff (the deck run by hand for each c). The falling thresholds of the peak bench at tt moved by 0.7 to 2.0 mV with the smaller capacitance on the reference, and the hysteresis fell from 22.2 to 21.0 mV.

Oscillator
----------

Transient abort at tail code 63
   At 2 V of swing a Newton step drove the kit varactor's log-cosh charge expression to about 170 V, and ngspice stopped with "Timestep too small". Shorter varactors (w=9 l=0.25) and a 5 ps step cleared it in about 600 later runs.

First cut ran at 3.9 GHz
   The tank had no fixed capacitance. 0.82 pF of MIM now sits across it.

K_TAIL had no interior minimum
   Frequency fell steadily with tail current, because the long varactors (l=0.5) have a Q of only 2 to 4 at 3.2 GHz and the estimated loads were 95 fF a side. Short varactors (Q of 5 to 14) and the real load cells give a frequency peak at 3.3 mA at tt, where K_TAIL crosses zero.

Band table 1.6 % high with the real loads
   The real load cells present about 15 fF a side, not the 95 fF budgeted. A trim MIM re-centres the table.

Band edges too close at ff
   The corner spread of the band table is about 6 %, more than the plan allowed, and fmin at ff came out at 3.17 GHz. The nominal range is now 2.92 to 3.50 GHz at tt.

Band span of 2 steps at ss (closed by the re-plan below)
   At ss the varactor gain falls by about 20 % at equal frequency and the tuning window is 0.91 V, so a band spanned about 2.0 steps locally against the 2.5 planned.

fmax at ss fell to 3.264 GHz once the wire loads went in
   The estimated loads inside the core and on the tank lines cost about 1.5 %, and the range and the varactor were too small. The bank unit grew from 29 to 33.6 fF, the fixed MIM shrank to 0.77 pF and the varactor groups grew to six, five and six a side, which leaves every edge 3.1 % or more from its limit.

Reach of 1.16 steps at ss on the bands that hold 3.2 GHz
   The major carries (band 7 to 8 and 15 to 16) step about 15 % larger than the others, because the switch-node parasitics do not scale with the bit. One more varactor in each outer group gives 1.26 steps.

K_VCO at vmid reached 85 MHz/V at tt
   The extra varactor first went into the middle group. It now sits in the outer groups.

fmax at ss fell to 3.190 GHz on the first extraction
   The first drawing put 238 fF of wiring on each tank net and 58 to 75 fF on each varactor gate node, against 15 and 2 fF estimated. The tank spines ran 2.4 um apart, full met4 covers sat over the MIM top plates, and the gate nodes ran beside each other and over the band lines. Moving each gate resistor under its own coupling capacitor, spacing the spines 6 um apart, strapping the top plates with met4 strips and trimming the fixed MIM to 9.1 um squares gave 3.386 GHz (``doc/attempts/band_edges_extracted.rst``).

Reach of 1.12 steps at ss on the extraction
   The gate-node wiring that stays (16 to 21 fF a node) takes part of each group's swing, and K_VCO at ss fell from 72.8 to 65.8 MHz/V. One more varactor in each tuning group, seven, six and seven a side, brings the reach back to 1.26 steps.

The K_TAIL null moved to 0.23 to 0.49 V at tt
   The larger varactor groups turn amplitude into frequency more strongly. A fourth group of four varactors on fixed taps, off vtune, brings the null back to 0.85 V.

Operating points at -40 C took about 2000 iterations a run
   Gmin stepping fails with a bank switch on at zero drain-source voltage. The decks that hold the core go straight to source stepping (``gminsteps=0``).

Frequency read 0.12 % low at 50 steps a cycle
   The trapezoidal rule shortens the period at that step. The vco post removes the error from the run's own steps.

The tail sweep picked the low-swing frequency dip
   The rule of least abs(K_TAIL) chose a dip at 0.46 V. The sweep now takes the frequency peak at the largest swing, or the least abs(K_TAIL) where there is no peak.

The model bench's oscillator runs failed at ff with the re-planned core
   The deck started the tank from an ``.ic`` of plus and minus 0.3 V, and at tail code 12 the operating point needed source stepping and the first steps sent the varactor model out of range. The deck now starts from the operating point with a 0.9 pC kick and skips gmin stepping.

A tail-code step collapsed the tail current
   The first tail DAC switched each bit at its mirror gate. A bit that turned on connected a gate at 0 V to the shared diode node, which only the 50 uA reference recharges, so every unit's current fell with it (review finding N). On the schematic at tt, with the coil, the divider chain and the detector, a step 23 to 24 left 37 % of the settled swing and the CML divider then counted wrong, with feedback periods of 4.2 ns instead of 9.8 ns. The units now keep their gates on the bias line and steer their current between the tail and a dump node.

Source switching still dipped the tail current
   Switching each bit at its source keeps the gate on the bias line, but a unit that turns on still draws its channel charge from that line, and one that turns off gives it back slowly. On a DAC with the tail held at 1 V (schematic, tt), the step 31 to 32 left the current 42 % low over the first nanosecond and 12 % low 7 to 15 ns later. Current steering keeps every unit conducting, so the bias line carries no charge at a step.

The first steering drivers let a unit's drain fall to ground
   The tail switch took its gate from the code pin and the dump switch from one small inverter. A bit that turned off lost its tail switch before the dump switch turned on, so its drain fell to 0.03 V and its units left saturation. The step 31 to 32 kept 80 % of the swing (schematic, tt). Each switch now has a driver of its own.

With both switches on, the dump took the current
   While both switches of a bit conduct, the dump switch, in saturation, draws more than the tail switch, which sits in triode at the tail's headroom. Drivers that made the switches overlap therefore sent the current of arriving bits to the dump, and the step 31 to 32 kept 88 % of the swing (schematic, tt). The tail switch is now four times the dump switch.

Arriving bits reached the tail after the leaving ones had gone
   With equal delays in both directions, the extraction's gate wiring made the wide bit 5 arrive about 100 ps after bits 0 to 4 had left, and the step 31 to 32 kept 85.5 % of the swing (``signoff sim signoff/dratank.toml tail_step --corner tt`` on the extraction). The tail switch's driver now turns it on fast and off slowly, so at a carry the arriving bits take the tail before the leaving ones let go. The step 31 to 32 now keeps 98.5, 98.2 and 97.3 % of the swing at tt, ss and ff (clean-clone sign-off run of fa4efb4, extraction).

The K_TAIL null fell to 0.375 V with the steering DAC
   The series enable switch and the steering switches took the mirror array's capacitance off the tail node, and the tail sweep at tt (extraction, vtune on a source) found the frequency peak at code 10 (0.375 V peak differential), with K_TAIL of -1.07 MHz/mA at the trimmed code 22. Three oscillator runs with vtune on the filter gave -0.75 to -1.2 MHz/mA about code 22 with no added capacitance, and -0.4 to +0.1 MHz/mA with 0.5 pF on the tail node. A 0.5 pF MIM on the tail now puts the null back at code 22 (0.772 V, 0.87 MHz/mA in the sweep).

The standby exit's swing overshot and its fit refused it
   With the steering DAC the bias line stays up in standby and the units sit in triode at zero drain voltage. When ``vco_en`` rises their drains come up and return channel charge to the bias line, so the swing overshoots to about 1.2 V peak differential about 10 ns after the enable and falls back to its final value with a time constant of 14 to 21 ns. The standby-exit post fitted only a rising approach and stopped the model bench at every corner. It now fits an approach from either side, which follows the envelope within 0.12 % rms at tt, ss and ff.

Phase detector and pump
-----------------------

Fatal model errors at some device sizes
   The kit stops with "Pclm not positive" or "u0 negative" for nfet w=6 l=2 nf=3 at every corner and nfet w=6 l=0.15 nf=2 at ff. Those geometries were changed, and every size is now run at all three corners.

Down current 12 % above up
   The per-finger current of nfet_01v8 depends on nf through the model bins (0.93, 1.00 and 1.11 for nf = 1, 2 and 4 or more). Every mirror device uses one finger size.

Static phase error -23 ps at tt
   A 33 mV offset of the dummy buffer, a 30 ps lag of up against dn from unequal switch gate loads, and the complement timing added up. A two-stage buffer, gate-load twins and a sized pass gate bring it to 1.4 ps.

Mismatch 3 sigma of -39.9 ps at ss
   PFD timing mismatch dominates, with pump current mismatch adding only 4.5 ps sigma. Wider evaluate devices bring the 3 sigma to 34.8 ps.

No pump current for 130 ns after enable
   The first closed loop at tt sat with vtune still for 130 ns after the pump was enabled and then jumped by 0.6 V. ``en`` clamped the mirror gates, and the 10 uA reference amplifier had to slew 0.8 pF back. The reference, mirrors and dummy buffer now stay biased while ``ibias`` flows, and the first pulse after enable is within 2 % of the steady charge at every corner.

PFD reset delay 140 ps at ff (window replaced)
   The window of 150 to 250 ps allowed a spread of 1.67 between ss and ff, tighter than a gate delay spreads. It is replaced by no dead zone and at most 300 ps at ss, which the resized PFD meets (86 to 142 ps).

Loop settled 14 ps early at tt against 1.4 ps in the pump bench
   The divider's output stage of 1.26 and 0.64 um drove fb with a 64 ps edge against 26 ps on ref, and the PFD fires later on a slow edge, so the loop locked with fb early. A bench with the whole divider gave -13.2 ps. The stage now ends in the reference driver's 4 and 2 um inverter, the PFD buffers both inputs, and the pump bench drives fb through a copy of that stage.

Static phase error of 38 ps at 3 vdd/4 at tt
   The dummy buffer lost hold above about 1.2 V and dumped charge from the source node each pulse. LVT loads, a 64 um output device and 28 um up switches hold it.

PFD mismatch of 8.7 ps sigma at tt
   Weak output drivers (about 200 ps edges on the switch gates) and a four-unit copy mirror turned device mismatch into timing. Stronger drivers and an eight-unit copy give 3.7 ps at vmid.

Outliers of -38.5 ps at vdd/4 in the 100-sample run
   The dummy buffer's 10 uA sink could not take the up excess once the sinks lost compliance. The sink is 30 uA, which puts the pump and PFD 26 uW over their 0.9 mW budget at tt.

The up trim's pass gates failed at ss and -40 C
   At code 3 the up current was 278 uA against 450 uA down. An NMOS beside each PMOS pass gate fixes it.

The planted PFD fault voided its run instead of failing the row
   With the fb buffer's pull-down at the minimum 0.42 um the balance point at ss lay 18 ps beyond the skew sweep, so the bench gave no value there, which signoff counts as no catch. At 0.64 um the row misses at ss with -46.5 ps and every corner gives a value.

A skew point exactly at zero lost 0.9 fC to the time step
   The bench now steps the skew on a half-step grid.

The pump missed at ss and -40 C
   At that crossing the static phase error at 3 vdd/4 was 41.6 ps, vt_high rose at 1.443 V, and the first cycle after enable gave no charge. Slow PMOS devices there need 1.2 to 1.35 V of Vsg, and three circuits ran out of headroom. The PFD's precharge needed 2.7 ns to overcome its 0.84 um pull-down keeper and missed the first reference edge. The dummy buffer's standard-Vth output device could not get enough gate drive, so the dummy node fell 65 mV below vout. The high comparator's standard PMOS loads left its input pair in triode. The pull-down keepers are now 0.42 um, and the buffer's output device and the comparator's loads and second stage are LVT, which gives 19.3 ps, 1.285 V and +0.4 % there (``doc/attempts/crossing_pump_ss_cold.rst``).

Corner crossings
----------------

Peak detector thresholds move by up to a third at three crossings (open)
   At slow and cold the code 8 threshold falls 21 %, at fast and hot with 1.71 V and at slow with low passives it rises 18 and 16 % (``make crossings``). The follower tail follows the constant-gm current, which moves 0.63 to 1.67 times at the crossings because mobility and resistance no longer cancel, and the ladder current (vdd - Vsg)/R moves with supply and temperature. Three earlier tries (a replica carrying the whole tail, a Vgs/R ladder reference and a tail biased from the ladder reference) left no deck or figures. A ladder sink mirrored from ibias, the tail from the ladder reference and a ladder half made of Vgs/R were run at every corner and crossing (``doc/attempts/crossing_peak_detector.rst``). The last brings code 8 at ss_cold and ff_hot within 3 % of its own typical, but leaves it at +9.3 % at ss_low_rc and moves the typical thresholds by 4.7 %, so none was kept. A fix at every crossing needs a reference that does not follow process, supply and temperature, which the architecture has no block for.

Peak bench stopped at slow and cold
   Its sweeps covered 150 mV around the typical thresholds, and the ss_cold thresholds fall outside. Each code is now swept from 0.65 to 1.3 times its typical threshold.

Power bench
-----------

The standby run at slow and cold read 0 uW and passed its row
   With the pump's low-threshold devices, the standby operating point at ss and -40 C failed under source stepping (a singular matrix at a midpoint of the decoder's series pull-ups, then a varactor out of the range of cosh), and the deck's measures of the missing run left a total of 0 uW, which the row's upper bound passed (release run of 30abd40). At tt and -40 C the stepping met the same error and recovered, which signoff counts as a failed run. Each run now fails the deck when it leaves no data, every node is shunted by 1 TOhm so that the floating midpoints no longer make the matrix singular, and only tt skips gmin stepping. The bench then runs at every corner and both temperature ends (``signoff sim signoff/dratank.toml power_split`` at tt, ss and ff, extraction), and the shunt moves the standby total by 0.01 uW.

Phase noise estimate
--------------------

A kick pulse of zero width stayed high to the end of the run
   ngspice holds a ``pulse`` with a zero width at its top, so the first kick became a 5 mA step and read ten times the others. The kick has a 0.1 ps top, and a kick that reads four times the rms of the others fails the bench.

A one-point noise sweep left no summary plot
   ngspice makes no summary plot for a single frequency, so the script read the wrong plot. The tank noise deck sweeps two points at the carrier.

The held TSPC's DC sweep took over three minutes
   Every point needed gmin stepping. The instance is held in reset and swept from 0.3 to 0.7 of vdd.

Divider and converters
----------------------

cml_div2 never toggled at 1.2 V
   With 0.8 mA tails and standard-threshold devices the stack had no headroom, and the tails sat in triode at 0.24 V. The clocks are now AC-coupled and re-biased, and the latch devices are LVT.

A perfectly symmetric divider stayed at its balance point
   Under a purely differential clock the simulated latch never left the metastable point. One master load is 3 % longer than its twin.

No division at 0.5 V input
   The latch pair self-oscillated at 7 GHz, far above half the input. Tails of 0.3 mA with 1.7 kOhm loads bring the self-oscillation to 4.6 GHz at tt and 3.6 GHz at ss.

ff runs stopped with "Pclm not positive"
   The ff models fail for some multi-finger devices (nfet_01v8 w=6 nf=2, nfet_01v8_lvt w=4 nf=2, pfet_01v8 w=4 nf=4). The latch devices and one output device are single-finger.

clk_out duty cycle 23.5 % at ss with 0.5 V input
   The input stage's footer moved its bias away from the trip point of the second stage, which also had too little gain at 3.2 GHz. Matching footers, larger first stages and a stronger output chain give 48.9 to 51.4 % at every corner.

A reset released 142 ps before a clock edge lost two counts
   The first TSPC stage evaluated partly. A reset synchroniser now releases on a clock edge.

Slow divider phase drift after enable
   200 fF of decoupling on the bias pin of cml_div2 settled over tens of ns. It was removed.

Phase-lock window
-----------------

The window's lag edge moved by 20 ps with the last result
   In the first cut of lock_detect the slave latch read the master through a pass gate. At the clock edge the slave's old state pushed back onto the master node, so the lag edge sat at 82 ps leaving the window and about 62 ps entering it (tt, schematic). The slave now reads the master through a clocked inverter, and the two edges agree within 0.3 ps.

near toggled once at a window edge at ff
   With ngspice's default tolerances the sampled flag flipped back and forth once near the ff window edge, and the edges moved by up to 5 ps. The lock_detect bench runs with ``trtol=1``, which settles it. ``reltol=1e-4`` gave the same edges at twice the time.

Relock past the microsecond once the boost ended before relock_ready
   With relock_ready qualified on near and the boost ending first, a 56-cycle boost gave a worst ss relock of 1.065 to 1.155 us (model with the logic under cocotb, plant models of the extraction), against 0.985 us with the boost running through. Ending the boost divides the pump current by 1.5 while the loop is still in the slow tail that recharges C1 from vmid, so the tail's phase error grows by the same ratio and settles again at the lower gain. A longer boost alone did not help, because relock_ready must follow it and the 1 us time-out comes first. The TSPC counter now starts at 2 of its 16 counts, which takes 1.25 ns off the first feedback period and halves the start error, the wake is 8 cycles instead of 12, and a 72-cycle boost leaves the ss relock inside 0.8 us (``doc/attempts/relock_target.rst``).


Loop bench
----------

The step collapsed at the first reference edge after the pump's code change
   The relock loop stopped with "Timestep too small" at the first reference breakpoint after the pump dropped from code 3 to code 0, at any of four timings of the change and with gear integration too. A tighter truncation-error control (``trtol=1``) runs through it at about the same cost.

A floating vtune sent the varactor model out of range
   The filter fit held vtune at vmid through 1 GOhm, and the operating point then stepped the varactors through "out of range for cosh". A 100 kH inductor holds vtune for the operating point and is open at every probe frequency.

The relock settled slowly after the boost ended at 48 cycles
   Dropping the pump gain in the middle of the settling restarted a slow tail, and the model's relock at ss was 0.95 us with a 48- or 64-cycle boost against 0.71 us with 96 cycles or more. The boost lasts 96 cycles.

Model and transistors disagreed by 20.3 % at ss on a relock from vmid
   The first up pulses of a relock take vtune past 3 vdd/4, where the varactors saturate, while the model carried the tuning curve's end slope on in a straight line and corrected faster. The curve now has points at 0.12 V and vdd - 0.12 V as well, which brings the same run to 16 % in the model.

Model and transistors disagreed by 23 %
   From a 1 ns step the pump drives vtune to about 1.4 V, where the up source leaves its compliance, and the first corrections on transistors were 30 % smaller than the model's. The model now takes the pump's up and down currents against vout from a DC sweep at the corner, and the agreement at tt is 17 %.

The model's tuning curve ran 0.2 % fast against the loop
   The oscillator deck held vtune on an ideal source, which shorted the tank's second harmonic that the varactors couple into vtune. In the loop, vtune sits on the filter's ripple capacitor and carries about 40 mV of that harmonic. At tt with band 16 and tail code 18 the deck gave 3.1345 GHz and 0.647 V of swing, and the same run with vtune on the loop filter gave 3.1304 GHz and 0.735 V. The loop deck's 6 ps step slowed the transistor loop by a further 0.12 %, against 0.08 % at the oscillator deck's 5 ps, and the model took the oscillator deck's figures as they came. The oscillator, vco and core decks now hold vtune through 1 MOhm on the loop filter (its estimate in the core deck), the oscillator deck's frequencies have the trapezoidal rule's slowing at their own steps removed, and the model is slowed by the loop deck's own share when it is compared with that deck. The loop bench prints how far the model's tuning curve lies from the loop deck's free-running oscillator before the release (``free_run_offset_pct``).

The loop deck's kick sent a varactor out of range at ss
   An initial condition of 0.3 V on each tank node, with band 6 and tail code 28 at ss, drove a varactor's charge expression out of the range of cosh in the first steps of the transient, and ngspice stopped. The same deck passed with 0.2 or 0.4 V. The loop deck now starts the tank with the current kick of the oscillator decks.

First transistor loop took 34 CPU-minutes
   The first cuts of the pump (80 devices with many repeated units) and the peak detector (101 devices) dominated the matrix load. With 68 and 37 devices the whole loop takes about 15 CPU-minutes for 1 us at tt.


Filter fit saw a 5 kOhm load on vtune
   With the reference and feedback at rest, the PFD's DC state left both pump sources on. The filter is now characterised with the pump disabled.

Varactor model overflows cosh in gmin stepping
   ngspice reports "out of range for cosh" from the cap_var_lvt model while gmin stepping tries far-off voltages, and the stepping then completes. The bench accepts that message only when the stepping completed.

Filter fit failed above 1 GHz
   The MIM and resistor bodies are distributed there. The fit stops at 1 GHz, 500 times the crossover.

The gain bench read a margin that the loop does not have
   The bench took K_VCO from a tuning curve of 7 ns oscillator runs and C2 from an AC fit of the core at its operating point, where it does not oscillate, and gave 51.1 degrees at ff. Read on the oscillating core, about a fifth of the tuning gain and of the port's charge came 32 ns late through the varactors' gate bias, which cost 4.5 degrees, and the margin was 50.4 degrees at ff, 49.7 at the boost code and 49.8 at ff with 105 °C (gain bench of 173b28f and ``make gain-crossings``, extraction). A reading with an ideal source on vtune removed the 0.1 V of second-harmonic ripple that the filter's C2 and the pump carry in the loop, and with it about a fifth of the tuning gain (64 against 82 MHz/V at ff). The gain bench now reads the port on the oscillating core with each twin on its own filter and idle pump (``benches/tuning_port.sp``), but the margin at the boost code and at ff with 105 °C stays under 50 degrees after four attempts at a mend (``doc/attempts/phase_margin_fast.rst``, ``signoff/pending``).

A 20 fF ripple plate took model_agreement at ss past its row
   With the filter's own C2 at about 20 fF instead of 100, the gain bench gave 51.3 degrees at ff and 50.8 at ff with 105 °C, but the loop bench at ss gave a model error of 21.2 % of the first error against the row's 20 (clean-clone run of 95737f7, extraction), where the 100 fF plate gave 19.4 % (release run of 30abd40). The model takes C2 from the core at its operating point and K_VCO from the tuning curve; why it followed the transistor relock less closely with less of C2 in the plate was not found. The plate is back at about 100 fF.

The clean-clone CI run of 80a260a did not finish in 120 minutes
   The gain bench's tuning-port deck, two loaded oscillators over 200 ns at 6.25 ps steps, took 1200 to 1700 CPU-s (design runs of 173b28f) at each of the four gain runs of the sign-off and again in the filter fault's rerun of the gain bench at ss, which runs after the spec check on one thread. The deck then took 10 ps steps and ended 160 ns after the step, about half its CPU time, and its stepped and held oscillators now run as two decks side by side, but the clean-clone runs of 95737f7, 1467e51 and c9baa67 did not end within 120 minutes either (155.6 minutes for c9baa67, whose filter fault took 35.1 minutes with its decks one at a time), until the whole transistor relock gave way to the specification's two runs (next entry).

The whole transistor relock kept CI past its limit
   Each corner's transistor relock ran 0.773 us after the release on one thread, 4299 to 5253 CPU-s in the clean-clone run of c9baa67, and started 20 minutes in, so the loop bench at ff alone ended 113.6 minutes in. With the two runs the clean-clone run of 9a23170 took 64.2 minutes. The specification lets two runs serve where a relock takes over 30 minutes a corner, and the loop bench now runs them: a settling run with the PFD, pump, filter, lock detector and bias on transistors and the oscillator and dividers behavioural, fitted at the corner (``benches/loop_settle.sp``), which the model is compared with, and twelve reference cycles of the whole loop on transistors started in lock (``benches/loop.sp``), which give the lock error, the divider's count, the sign of the first correction and the power. Three faults of the first cut:

   - It started the transistor run at the slowed tuning curve's lock voltage, where the deck's oscillator ran 0.055 % slow at tt, and its error grew from 20 to 26 ps before the loop pulled it in (``signoff sim`` at tt). The run now starts where the short run's free-running oscillator puts N times the reference.
   - It took the shortest wait's error from the run at the logic's own enable, less the enable's move, on the guess that both took the same divider clock edge. At ss they did not: that gave -283 ps against the +343 ps that the whole relocks had read, so the transistor run at ss started 645 ps off and read a lock error of 573 ps (clean-clone CI run of fa287c0). A second short run at the shortest wait now reads the error that the run started in lock repeats.
   - The behavioural feedback edge reaches the PFD through the divider's last stage 200 to 280 ps after the reference through its driver, so the settling run at ss started 3.5 ps off instead of -283 ps, and the model's difference was 103 % of that small step (the same run). A short settling run past the first compared edge now reads that offset, and the whole run takes it off.

Feedback edges on the release breakpoint stalled the time step
   A behavioural feedback edge that fell on the PWL corner of the release made the pump's body nodes stall the step ("Timestep too small"). The behavioural oscillator started a quarter period later. That settling run with a behavioural oscillator is no longer kept, because the whole loop runs on transistors at every corner.

Band search counted nothing
   The first cut of the logic cleared the feedback counters with the divider's reset, so they were already zero when the count of a window was read a few cycles after the stop, and every search ended at band 0. The counters now run until the divider stops. The logic takes the count from the synchroniser a cycle after the stop, while it still holds the value sampled at the stop, because the reset clears the counters in the cycle after.

A railed plant never slipped
   In the first plant model, vtune could rise past the supply and the tuning curve ran straight on beyond the rail, so a loop 0.2 % short of its target reached it anyway and the railed-loop case saw no loss of lock. The plant now clamps vtune and the tuning curve at the rails and gives the pump no current past them.

The trim ran to code 0 in the temperature ramp
   The plant's swing table held only the codes that the model bench measures (16 and up), and it stayed flat below them, so the tracking trim found no code that lowered the swing. The plant now extends the lowest slope below the measured codes.

The transistor loop under the logic disagreed with the model
   With the logic under ``d_cosim`` performing the standby exit, the loop at tt relocked in 0.650 us against 0.560 us in the model started from the same first error, a model error of 55 %. The cause was not found. The run stays outside CI as ``make loop-logic``, and with the divider's release retimed it relocked in 0.298 us (``results/loop-logic-tt.txt``); the comparison with the model was not repeated.

Port buffers of the routed logic were delay cells
   Left to choose, the stock flow's ``buffer_ports`` placed the delay cell ``clkdlybuf4s15_1`` on every port, which added about 1 ns to each enable. ``flow/config.mk`` names ``sky130_fd_sc_hd__buf_4`` as the port buffer.

The routed logic missed the slow corner by 5.5 ns
   The platform's full-adder map built ripple chains behind the Gray decode and the edge difference. The map is dropped (``ADDER_MAP_FILE`` empty), synthesis maps onto the slow Liberty, and ``xor3`` and ``xnor3`` are kept out because each takes over 1 ns at slow.

The routed enables lengthened the relock's start error
   The relock model assumed 0.2 ns from the falling reference edge to ``div_rstb`` and ``cp_en``. The routed logic takes up to 3.33 ns at slow and 1.21 ns at fast, 1.2 ns of it in the clock tree. With a budget of 2.5 ns on these enables the flow ended 0.29 ns short at slow, and with 3 ns it was still 0.34 ns short on the sequencer's own paths in the repair after routing, where that run was stopped. The budget stays at 5 ns. With both routed delays and no preload, the model's relock at ss reaches 1.565 us (the logic under cocotb against the ss plant model of ``make plant-cases`` with its preload set to zero, outside CI). The divider's counter now starts at 5 of 16 counts (stages 1 and 3 preset), which takes 3.125 ns off the first feedback period and places the start error between -1.23 and +1.52 ns at ss.

The preload could not hide the routed logic's spread
   With the divider's counter preset to 5 counts, the start error at ss still spread from -1.23 to +1.52 ns, because the routed delay to ``div_rstb`` moves by 1.64 ns between the slow and fast corners. As long as the boost ran past the relock, the ss relock took 0.985 us. Once the boost had to end before ``relock_ready`` and inside the time-out, a 63-cycle boost gave 1.185 us (the logic under cocotb against the ss plant model of ``make plant-cases``, outside CI). The logic now raises ``div_rstb`` one cycle early, and a flip-flop beside the divider (``spice/ref_retime.spice``) passes it on the next falling reference edge, 114 to 176 ps later over the corners (``retime`` bench, schematic). The pump enable follows on that same edge, and the preload goes back to 2 counts, which leaves the synchroniser's wait and the reference's duty cycle as the start error.

The transistor loop stopped at the first reference edge after the pump's code change at ss
   The loop deck at ss, with the release (22.234 ns) and logic delay (0.2 ns) of fbacac5, stopped at 747.209 ns with "Timestep too small", trouble with node ``m.xdut.xcp.xdna.msky130_fd_pr__nfet_01v8#dbody`` (the ``loop`` deck of ``build/signoff/x-ss`` rerun by hand, schematic). That time is the corner of the reference source's rising edge, 4.8 ns after the change from code 3 to code 0, and nothing in the pump moves at it. After the change, the body nodes of the sink devices (``xdna``, ``xdnb``, ``xdnc``) and the code line ``icp0`` flip sign at every step under the trapezoidal rule, which they did not do at code 3. With the routed logic delay (3.33 ns) the same deck passes the change, which then comes 1.6 ns before a reference edge. A 10 fF load on each code line, as the top level gives the other enables, still stopped at the same point (trouble with ``#source`` of the same device). The top level now carries that load as its wire estimate, not as a fix. The cause is not found yet. ``benches/code_change.sp`` crosses the change near lock in 70 ns but passes with the present pump. With the divider released on the rising reference edge and the boost at code 1, the transistor loop at ss crosses the change from code 1 to code 0 at 0.513 us and runs on to 0.773 us after the release without a stop (loop bench of the clean-clone run of af8806b, extraction), and so do tt and ff. No run of the present design reproduces the stop, so it is no longer listed as open, but its cause was never found.

The DAC's drain buses reached under its ring
   With ten drain buses a row, the lowest unit row's buses ran below the DAC's ptap ring, so their strip drops landed on the ring's met1, shorted the drain nets to vss (LVS failed) and broke met1 spacing. The array now sits 3.2 um higher inside the ring.

The wider unit rows broke the latch-up spacing
   At the 31.9 um pitch of the segmented array, the lower half of each unit row lay more than 15 um from a ptap (LU.2). An li-only ptap now runs under each row, and the drain strips cross it on met1.

The twin oscillators differed before the lag step
   The first cut of the lag deck held one twin at the start voltage and fitted 110 ns after the step, 1000 to 1300 CPU-s a run. Its check that the twins agree before the step counted a zero crossing that the start-up kick gave one twin alone, and stopped the ff loop bench ("the twins differ by 73.7 MHz"). The check now reads only the 1.5 ns before the step. The deck now holds the second twin at the voltage the first steps to, so their difference ends at zero and 25 ns after the step fix the time constant (210 CPU-s at tt, share 0.124 and 49.4 ns against 0.134 and 49.9 ns from the 110 ns record, extraction).

The gain bench timed out behind the loop benches in the queue
   While every deck of the loop bench went ahead of all others in the machine's ngspice queue, a gain bench started beside two loop benches spent its 30 minutes waiting. Only the transistor relock deck now goes ahead, and every other deck starts in arrival order.

The loop deck at ss stopped in the tail of the relock
   In the clean-clone run of f2eef8b the transistor loop at ss ended at 0.466 us with its last ten errors at -50 to -57 ps, so lock_corners read 57.1 ps against 40. The model showed the same tail (-56 to -68 ps from 0.25 to 0.43 us). The preset vmid lies 33 mV above the lock voltage at ss, and C1 takes up that offset through the filter's zero at 0.52 MHz after the boost, so the error holds a slow tail whose size depends on the sign of the start error. The run's length came from the model at a guessed start error of -374 ps, where the tail is small, while the deck started at +381 ps. The run now lasts until the model, started at either sign of the guess, holds within 25 ps of zero, and 14 cycles more.

The model bench at ff timed out and the clean-clone run went over CI's limit
   In the clean-clone run of f2eef8b the model bench at ff reached its 45 minutes, because its decks queued in arrival order behind those of eight other benches, and the loop bench at ff started its transistor relock only 58 minutes in, behind the same queue, so the benches were still running 125 minutes in. Every deck of the loop bench now goes ahead of the other benches' decks (behind the relock decks themselves), the model bench has 110 minutes, and the gain and tail_step benches, which wait longer behind the loop benches, have 45 and 60.

signoff's own runs took the machine past its cores
   In the same run the queue held the benches' decks to the machine's 8 cores, but signoff starts its own deck runs (the vco and pump benches, and the core benches of the second configuration) outside it, and 11 ngspice runs were seen at once. A first keeper (``python3 -m dratank.decks keep``, run by ``make check``) paused the youngest of the benches' runs while more ngspice runs than cores went on, and still saw 11 going at once 10 minutes into the clean-clone run of a175fa9, because the two configurations' own deck runs (the vco and pump benches beside the core benches of ``signoff/vco_core.toml``) alone took more than the 8 cores. The keeper now pauses signoff's youngest runs too once the benches' are all paused, and resumes the oldest paused run once a core is free.

The keeper paused processes that the project did not start
   The keeper sampled every ngspice process on the machine, of every user, and paused and resumed them by name. As root it could stop another user's run and resume one that its owner had stopped, and as another user it stopped on the first ``/proc`` file that it could not read and left its paused runs paused. signoff's own runs also lost wall time against their limits while paused. The keeper is gone. The queue now counts only the runs that it started, and bounds them by construction: every signoff run registers its ``-j`` share in the queue's folder, every command bench registers itself while it holds one of signoff's slots, and the queue starts a deck only while its own runs stay under the cores less the shares plus the live command benches. The two configurations run one after the other.

A bench that ended lent its slot to decks that were still running
   In the clean-clone run of 82cef43 the queue started decks on the slots of every live command bench. When the model benches at tt and ss ended 44 minutes in, signoff gave their slots to the lock_detect decks at once, while the decks that other benches had started on those slots still ran, and 9 ngspice runs went on at once for a few seconds on the 8 cores (a count of the clone's ngspice processes every second, and the queue's own record of 9). A command bench now moves to ``leaving`` in the queue's folder when it ends and keeps its signoff slot until the queue's runs fit without it.

The filter fault was not caught at the typical corner
   In the same run the filter fault aimed at a row of the bandwidth at tt alone, where the halved resistor takes the bandwidth from 4.00 to 2.57 MHz, still above 2.5 MHz (the phase margin fell to 42.5 degrees). The fault now aims at the same limit at ss, the corner of the lowest bandwidth.

Holding vtune left the relock at the reference's duty cycle
   With vtune held on the filter through a short standby and the release still on the falling reference edge, the model's worst relock was 0.795, 0.855 and 0.735 us at tt, ss and ff once the sweep covered a 45 to 55 % reference duty cycle (model sweep against the plant models of b4c00c7, the boost ended by 8 cycles of ``near``). The falling edge moves by ±0.5 ns with the duty cycle, and that start error, not the preset's frequency offset, set the tail. The divider is now released on the rising reference edge, and its output starts high, so its first rising edge comes a whole period later and the duty cycle no longer enters the start error.

A boost cut short left the loop a step to settle
   Ending the boost before the loop had settled, after 8 to 32 cycles of ``near`` or after 40 to 56 cycles, cut the pump current in the middle of the correction, and the loop then settled again at the lower gain: 0.855 to 0.895 us at ss with the release on the falling edge, and 0.676 us at ss after 40 cycles with the rising-edge release, against 0.576 us after 50 cycles or more (model sweeps against the plant models of b4c00c7 and of 3e206ab). A held exit now runs its whole boost of 50 cycles, and the ``near`` count runs through it.

The whole boost slowed the exit from the preset
   After a long standby, vtune starts at vmid, and the whole 63-cycle boost ended while C1 still took up the band's offset. The worst relock at ss rose to 0.996 us at -40 C, against 0.925 us with no boost (model sweeps of the rising-edge release). An exit from the preset now runs at the default pump code from its first cycle.

The window comparators are off in standby
   The plan dropped the hold when a window comparator saw vtune leave the window in standby. The hold deck (``benches/hold.sp``) found both flags low at every corner whatever vtune was, because the pump's enable holds the comparators off, as ``pump_dc.sp`` checks. The logic drops the hold after 20 us of standby alone, sized from the leakage that the same deck measures.

The standby-exit deck read a frequency step that the oscillator did not make
   The first frequency windows of the standby-exit deck showed a jump of about 0.08 % 10 ns before the release, when the reference driver's edges shortened ngspice's steps from 9.8 to 6.2 ps. The trapezoidal rule runs a tank slow by about (wh)²/12, so shorter steps read faster. Each window is now corrected for the steps that the simulator took in it, which leaves 0.002 to 0.009 % at the three corners.
