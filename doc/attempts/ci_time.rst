CI time and CPU budget
======================

The whole ``.ci/run`` on a clean clone with an empty HOME must take 60 minutes or less and 240 CPU-minutes or less on 8 cores, with every fault under 5 minutes and every bench under 40 % of its limit. Before these attempts a clean-clone run took 95 minutes and 308 CPU-minutes.

Attempt 1: a short gain bench and decks side by side
----------------------------------------------------

The bandwidth and margin rows moved to a short ``gain`` bench, so the filter fault reruns minutes instead of the model bench. The command benches run their independent decks side by side, one ngspice thread each and a third of the cores for each bench, and the two configurations run side by side. Two clean-clone runs (commits 092b68d and 63bdb26) took 57 and 61 minutes and 258 and 271 CPU-minutes. The filter fault took 7.3 minutes, because its gain bench at ff started only when those at tt and ss had ended, and each ran its tail trim and band search one oscillator deck after another. The three transistor relocks took 98 CPU-minutes.

Attempt 2: KLU and fewer devices in the oscillator core
-------------------------------------------------------

The installed ngspice has the KLU solver. On a 20 ns copy of the loop deck at tt (extraction), ``.options klu`` stopped at the initial time point every time ("Timestep too small", at an internal source node of a pump or bias device), with and without the ``.ic`` lines, with gmin raised to 1e-10, with gear integration and with ``uic``. The oscillator deck failed the same way. Only ``rshunt=1e9`` let it run, 1.5 times faster than Sparse, but that shunt moved the oscillator deck's frequency from 3.207 to 3.386 GHz and its swing from 0.85 to 1.03 V, because nodes that only leakage holds at DC then sit at ground. KLU is not used.

The same 20 ns deck with the 200 tail fingers of 6/1 merged into 15 devices took 36 CPU-s against 63, so the tail array looked like the largest share of the matrix load. The steering DAC of ``spice/vco_core.spice`` draws its units as 18/1 fingers, and the core's extraction went from 445 to 362 devices. On the 20 ns deck that gave 40 CPU-s against 63. Over a whole relock it gave nothing: the transistor relock of the clean-clone run of fa4efb4 took 1790, 1958 and 1864 CPU-s at tt, ss and ff for runs of 0.62, 0.72 and 0.57 us, against 1696, 2306 and 1899 CPU-s before. The start-up of the deck is not where the relock spends its time.

Attempt 3: searches of two trials a round
-----------------------------------------

The tail trim and the band search of every characterisation run two trial codes side by side in each round, so 64 tail codes take 4 rounds and 32 bands 4 rounds with the neighbour comparison, against 6 rounds and 5 or 6. The searches give the logic's answer for a monotonic table (``tests/test_search.py``). In the clean-clone run of fa4efb4 the gain bench took 7.2, 6.3 and 8.9 minutes wall at tt, ss and ff, and the filter fault 7.0 minutes, so the wall time of the fault barely moved.

That run took 66 minutes wall and 384 CPU-minutes. It holds the new ``tail_step`` bench (2422 CPU-s over the three corners) and its fault (1876 CPU-s), and the model bench grew from 3838 to 5227 CPU-s with the searches' extra deck, the tail step of the plant runs and the longer set-point deck. Every bench also took more CPU time than alone: the gain bench at ss took 206 CPU-s during design, with at most seven decks on the eight cores, and 412 CPU-s in the sign-off run, where more decks ran at once than the machine has cores. The faults ``tail_dac_gate_switching`` and ``filter_resistor_width`` took 7.4 and 7.0 minutes, each running its bench at two corners first and the third after them, and the model bench at ff took 29.5 minutes, 66 % of its 45-minute limit.

Attempt 4: one queue for the machine's cores
--------------------------------------------

Every bench took more CPU time in the sign-off run than alone, because the benches' own pools and signoff's runs together ran more ngspice processes than the machine has cores (16 at once in one clean-clone run, and the clean-clone run of aeed996 took 93.5 minutes and 527 CPU-minutes with the load above 13 at times).

Every deck of every command bench now waits in one queue on the machine (``dratank/decks.py``, ``/tmp/dratank-pool-UID``): a ticket file a deck, a lock around the start, and a deck starts only while fewer ngspice processes than cores are alive on the machine, signoff's own included. The tickets start by rank and then in arrival order: the transistor relocks first, then the other decks of the loop bench, then the rest. signoff starts its own deck runs outside that queue, and ``signoff/vco_core.toml`` runs beside ``signoff/dratank.toml``, so ``make check`` runs a keeper beside them that pauses (SIGSTOP) ngspice runs while more than the cores go on, the benches' youngest first and then signoff's, and resumes (SIGCONT) the oldest paused run once a core is free. ``make check`` prints the most runs going at once after the keeper's pauses and the most seen at a sample before them.

The clean-clone run of f2eef8b, with the queue but without the ranks and the keeper, ran at most 11 ngspice processes at once on the 8 cores, and was still in its benches 125 minutes in: the model bench at ff timed out at its 45 minutes behind the queue, and the loop bench at ff started its transistor relock 58 minutes in. That commit also added the varactor lag deck to the loop, gain and model benches (200 to 300 CPU-s a corner each), and its filter change lengthened the relocks to 0.47 to 0.85 us (2290 to 4610 CPU-s). A first keeper that paused only the benches' runs still saw 11 going at once 10 minutes into the clean-clone run of a175fa9, which was stopped there.

The clean-clone run of 8b6125a, with the ranks and the keeper, ran at most 8 ngspice processes at once after the keeper's pauses (10 at a sample before a pause, until the keeper's next sample 0.05 s later), and took 121.7 minutes wall and 722 CPU-minutes on 8 cores. Its benches ended about 103 minutes in and its four faults took 18.1 minutes side by side, the longest the filter fault (1083 s), which reruns the gain bench, tuning lag included, at the three corners on 2 cores. The command benches started 10 minutes in, after pytest, the layout, the extraction and signoff's own vco and pump decks. The transistor relocks of tt and ss started 11 and 12 minutes later, and the loop bench at ff only 24 minutes in, because signoff hands its threads to the benches in the order of the rows, where the loop rows come after the model rows; its relock ran from 44 to 104 minutes. The relocks now run to 0.62 to 0.78 us, until the model holds within 25 ps of lock (``doc/failures.rst``), and took 3751, 3589 and 3512 CPU-s: each costs 4.6 to 5.7 CPU-s a nanosecond, against 2.9 in the run of fa4efb4, and the cause of that rise (the DAC's decoder and segment switches in the extraction, or the smaller ripple capacitor) is not isolated. The model bench took 48 to 59 minutes of its 110, and the tail_step bench at tt 31 of its 60, most of it waiting in the queue.

Attempt 5: the relock's cost a nanosecond, and the queue by construction
------------------------------------------------------------------------

The transistor relock had cost 2.9 CPU-s a simulated nanosecond in the run of fa4efb4 and 4.6 to 5.7 in the run of 8b6125a, so the DAC without a dump (f2eef8b) looked like the cause. The same stretch of the loop deck was run at ss on its parent (378d9e4) and on f2eef8b, then with each part of that change alone, and ngspice's own counts were read (``rusage all`` after the transient). Every run used band 6 and tail code 27, the deck's defaults (release at 22 ns, 6 ps step), signoff's start-up file, and the extracted core of its own commit. The stretch after the release is the run to 72 ns less the run to 22 ns. The runs were made by hand on copies of the decks that ``signoff sim signoff/dratank.toml loop_deck --corner ss`` wrote, at most four at once on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time points to 72 ns
     - Rejected steps
     - Newton iterations
     - CPU-s, CPU-s/ns
     - After the release: points, rejected, iterations, CPU-s (CPU-s/ns)
   * - 378d9e4, before
     - 12106
     - 1
     - 44607
     - 173.8, 2.41
     - 8395, 0, 31143, 116.1 (2.32)
   * - f2eef8b, after
     - 12109
     - 1
     - 44900
     - 191.8, 2.66
     - 8398, 0, 31330, 121.3 (2.43)
   * - the DAC of f2eef8b with the old ripple capacitor (13.72 um)
     - 12106
     - 1
     - 44559
     - 204.9, 2.85
     - 8395, 0, 31118, 136.3 (2.73)
   * - the core of 378d9e4 with the new ripple capacitor (7 um)
     - 12106
     - 1
     - 44859
     - 194.7, 2.70
     - 8395, 0, 31230, 118.7 (2.37)
   * - 378d9e4 to 750 ns, across the boost's end
     - 125886
     - 3
     - 467158
     - 1924, 2.57
     - 50 ns windows from 2.05 to 3.04 CPU-s/ns
   * - f2eef8b to 750 ns, across the boost's end
     - 125886
     - 3
     - 470176
     - 1970, 2.63
     - 50 ns windows from 2.11 to 3.11 CPU-s/ns

The deck and the top level are the same in both commits, and the matrix grew by 1.9 % (4015 to 4091 equations). Both commits take the same time points, rejected steps and iterations within 1 %, and every run is held by the deck's largest step of 6 ps (about 168 points and 3.7 iterations a nanosecond). The CPU time of one and the same deck moved by 30 % between repeats on this machine (173.8, 197.0 and 189.0 CPU-s for three runs of 378d9e4, 191.8, 196.6, 182.1 and 163.0 for f2eef8b), which is more than any difference between the variants. So the change did not make the relock dearer. The 2.9 CPU-s/ns of fa4efb4 belongs to a loop without ``lock_detect`` and the retiming flop (110.9 against 134.1 CPU-s on the same stretch in one batch), the clean-clone run of aeed996, whose circuit and deck are those of 378d9e4, already took 3420 to 3770 CPU-s a corner, and the run of 8b6125a measured its relocks with 8 to 10 ngspice processes going at once and the keeper's pauses. The rise is not in the circuit but in the conditions of the runs (the machine and its load), which these hand runs could not separate, so nothing is mended in the circuit. The decoder's series pull-ups leave some midpoints held only by leakage (``hb1_p2`` at code 27), but with the codes held they cost no rejected step and no iteration.

A step of 8 ps took 131.7 CPU-s against 163.0 at 6 ps side by side, but the step control then rejected 528 steps, the free-running frequency fell from 3.2027 to 3.1999 GHz and the first phase errors moved from -100.9 to -77.5 ps and from -66.6 to -27.2 ps, so the 6 ps step stays.

The keeper of attempt 4 is gone. The queue counts only its own runs, and each signoff run registers its ``-j`` share in the queue's folder, so the queue starts a deck only while its own runs stay under the cores less the shares plus the live command benches. signoff itself can run at most its share less the live command benches as deck runs of its own, so the two together never run more ngspice than cores. ``signoff/vco_core.toml`` runs after ``signoff/dratank.toml``. The locked table now lists the loop rows first, so signoff starts the loop bench at every corner before any other bench. The filter fault and the DAC fault aim at one-corner rows of their figures (``bandwidth_low_slow`` and ``tail_step_swing_typical``), so each reruns one bench at one corner (ss for the filter, the corner of the lowest bandwidth, and tt for the DAC): alone during design, the gain bench at tt took 4.6 minutes with three decks at once, and the tail_step bench at tt 2.7 minutes with four.

Two clean-clone runs of ``.ci/run`` (empty HOME) were made on one machine after these changes, nothing else running on it. The run of 82cef43 took 88.3 minutes wall and 447 CPU-minutes. Its 39 spec items passed, but it ended SIGNOFF FAIL, because the filter fault then aimed at the bandwidth at tt, which the fault leaves at 2.57 MHz, and a count of the clone's ngspice processes every second saw 9 at once for a few seconds 44 minutes in, when two model benches ended and signoff gave their slots to decks while other benches' decks still ran on them (``doc/failures.rst``). Its model bench at ff started only 19.3 minutes in, behind the gain benches in signoff's order, and its decks then waited behind the shorter benches' decks, so it ended 77.2 minutes in and set the end of the benches. The fixes went into 073bc5b: the filter fault aims at ss, a bench keeps its slot until the queue's runs fit without it, and the model bench's decks queue beside the loop bench's.

The run of 073bc5b took 63.9 minutes wall and 396 CPU-minutes, against 88.3 and 447 for 82cef43. Both configurations ended as before: ``signoff/dratank.toml`` SIGNOFF PASS with 39 of 39 spec items and 4 of 4 faults caught, and ``signoff/vco_core.toml`` SIGNOFF OPEN on its ``tool:`` row, with 311 tests passing. Every figure equals the one of the clean-clone run of 8b6125a to the digits that the README prints. The queue recorded at most 8 runs of its own at once and at most 8 with signoff's share beside them, and the count of the clone's ngspice processes every second never saw more than 8. Against the clean-clone run of 8b6125a (121.7 minutes and 722 CPU-minutes) that is 52 % of the wall time and 55 % of the CPU time. Against the clean-clone run of 24e35de on another machine of the same kind (80.6 minutes and 477 CPU-minutes, figures taken as reported for that run), it is 79 % and 83 %. No run of 24e35de was made on this machine, so the share against it on one machine is not measured.

The table holds every bench and fault of the run of 073bc5b. Start and end are minutes from the start of ``.ci/run`` (pytest and the layout took the first half minute), read from the first and last file that each run folder holds. A command bench's CPU is its own ``bench_cpu_s`` (its ngspice runs included), and a deck bench is one ngspice run.

.. list-table::
   :header-rows: 1

   * - Bench or fault
     - Corner
     - Wall, minutes
     - CPU, minutes
     - Share of its limit
     - Start
     - End
   * - pump
     - ss
     - 0.6
     - about the wall, one ngspice run
     - 2 % of 30
     - 0.5
     - 1.1
   * - pump
     - tt
     - 0.6
     - about the wall, one ngspice run
     - 2 % of 30
     - 0.5
     - 1.1
   * - vco
     - tt
     - 5.5
     - about the wall, one ngspice run
     - 22 % of 25
     - 0.5
     - 6.0
   * - vco
     - ff
     - 7.4
     - about the wall, one ngspice run
     - 30 % of 25
     - 0.5
     - 8.0
   * - vco
     - ss
     - 5.2
     - about the wall, one ngspice run
     - 21 % of 25
     - 0.5
     - 5.8
   * - loop
     - tt
     - 50.6
     - 46.2
     - 42 % of 120
     - 0.5
     - 51.1
   * - loop
     - ss
     - 47.3
     - 43.6
     - 39 % of 120
     - 0.5
     - 47.8
   * - loop
     - ff
     - 49.7
     - 48.9
     - 41 % of 120
     - 0.5
     - 50.3
   * - pump
     - ff
     - 0.7
     - about the wall, one ngspice run
     - 2 % of 30
     - 1.1
     - 1.7
   * - gain
     - tt
     - 18.6
     - 7.3
     - 41 % of 45
     - 9.6
     - 28.2
   * - gain
     - ss
     - 18.2
     - 6.6
     - 40 % of 45
     - 9.9
     - 28.1
   * - gain
     - ff
     - 21.9
     - 10.0
     - 49 % of 45
     - 9.9
     - 31.8
   * - model
     - ss
     - 18.1
     - 35.1
     - 16 % of 110
     - 10.1
     - 28.2
   * - model
     - tt
     - 19.1
     - 35.2
     - 17 % of 110
     - 10.2
     - 29.3
   * - model
     - ff
     - 25.4
     - 39.6
     - 23 % of 110
     - 28.1
     - 53.5
   * - logic
     - tt
     - 3.3
     - 2.7
     - 11 % of 30
     - 28.2
     - 31.4
   * - flow
     - tt
     - 13.4
     - 16.9
     - 22 % of 60
     - 28.2
     - 41.6
   * - tail_step
     - tt
     - 8.7
     - 7.7
     - 14 % of 60
     - 29.3
     - 38.0
   * - tail_step
     - ss
     - 6.8
     - 7.5
     - 11 % of 60
     - 31.4
     - 38.2
   * - tail_step
     - ff
     - 19.6
     - 13.7
     - 33 % of 60
     - 31.9
     - 51.5
   * - lock_detect
     - tt
     - 0.5
     - about the wall, one ngspice run
     - 2 % of 30
     - 38.0
     - 38.5
   * - lock_detect
     - ss
     - 0.5
     - about the wall, one ngspice run
     - 2 % of 30
     - 38.2
     - 38.7
   * - lock_detect
     - ff
     - 0.5
     - about the wall, one ngspice run
     - 2 % of 30
     - 38.5
     - 39.1
   * - retime
     - tt
     - 0.3
     - about the wall, one ngspice run
     - 1 % of 30
     - 38.7
     - 39.0
   * - retime
     - ss
     - 0.5
     - about the wall, one ngspice run
     - 2 % of 30
     - 39.0
     - 39.4
   * - retime
     - ff
     - 0.3
     - about the wall, one ngspice run
     - 1 % of 30
     - 39.1
     - 39.4
   * - pump, 45 mismatch samples
     - tt, ss, ff
     - 9.1
     - about the wall of each run
     - under 4 % of 30 each
     - 1.1
     - 10.2
   * - fault filter_resistor_width
     - ss
     - 8.0
     - not read
     - 160 % of the 5-minute aim
     - 53.5
     - 61.5
   * - fault lock_counter_cleared
     - tt
     - 2.6
     - not read
     - 52 % of the 5-minute aim
     - 53.5
     - 56.1
   * - fault pfd_fb_buffer_width
     - tt, ss, ff
     - 1.0
     - not read
     - 21 % of the 5-minute aim
     - 53.5
     - 54.5
   * - fault tail_dac_gate_switching
     - tt
     - 3.9
     - not read
     - 78 % of the 5-minute aim
     - 53.5
     - 57.4
   * - signoff/vco_core.toml, whole (extraction, DRC, LVS, core bench, fault)
     - tt, ss, ff
     - 2.5
     - not read
     - core bench under 10 % of 30
     - 61.5
     - 63.9

The transistor relocks started 11 to 13 minutes in and took 2048 to 2198 CPU-s of ngspice each (``loop_cpu_s``), so the loop benches ended 47.8 to 51.1 minutes in. The model bench at ff started only when a gain bench gave up its slot 28 minutes in, and ended 53.5 minutes in. The faults then took 8.0 minutes side by side, the filter fault the longest: it reruns the gain bench at ss, whose chain of trim, search, tuning curve and tuning lag takes about 5 minutes even with every deck it wants, and in the fault runs the queue has room for only 3 decks at once (four faults of 2 signoff slots each, of which 3 hold command benches). ``signoff/vco_core.toml`` took 2.5 minutes after it.

Attempt 6: the tuning port's two runs side by side
--------------------------------------------------

The gain bench read the oscillating core's tuning port from one deck of two loaded oscillators, 1264 to 1331 CPU-s on one thread in the clean-clone run of 1467e51, and the filter fault's rerun of the gain bench at ss waited on it after the spec check. Since b06f024 the stepped and the held oscillator run as two decks of ``benches/tuning_port.sp`` side by side, the held one with ``step=0`` so that both pass the same source corners. Both took 2531 time points over a 25 ns trial at tt, every step but the first few at the largest, are written on one 10 ps grid, and each must take nearly every step at 10 ps (``measure.largest_steps``), so the trapezoidal rule's slowing still drops out of their difference. At ff and at ff with 105 °C the gain bench gave the figures of the twin deck to within 0.03 % of K_VCO, 0.1 % of the port capacitance and 0.012 degrees of margin, with each run 556 to 585 CPU-s (``signoff sim gain --corner ff`` on the tree of b06f024, extraction).

The machine's speed was read in the same session, on the first 30 ns of the loop deck of the clean-clone run of 1467e51 at tt (its release comes at 98 ns), one ngspice thread a run:

.. list-table::
   :header-rows: 1

   * - Runs at once
     - CPU-s of each
   * - one, alone
     - 123.3
   * - eight copies
     - 147.8 to 165.4
   * - three copies beside five copies of the two-oscillator port deck (25 ns)
     - 151.7 to 180.6
   * - five copies beside one other run, 40 minutes later
     - 158.3 to 175.6
   * - three copies beside one other run
     - 161.9 to 170.5
   * - one, alone beside one other run
     - 159.3

The gain bench's 2.4 ns oscillator deck ``osc_tail22`` of the same run, pinned to each of the eight cores in turn with nothing else but one run beside it, took 11.7 to 22.1 CPU-s, and on one core 11.7 and then 20.7 CPU-s a few minutes apart. So the cost of one and the same deck moves by up to 1.9 times with the load that the host puts on the machine's cores, beyond the project's own runs, and by 1.2 to 1.35 times with eight of the project's runs at once. The whole transistor relock deck at tt took 2825 CPU-s for 743.7 of its 871 ns (3.8 CPU-s a nanosecond, alone for the first 280 ns and beside up to five other runs after), so about 3300 CPU-s for the whole, against 2476 in the release run of 30abd40 and 4555 in the clean-clone run of 1467e51.

The clean-clone run of ``.ci/run`` on c9baa67 (empty HOME, nothing else on the machine) took 155.6 minutes and 816 CPU-minutes, with 379 tests passing and both configurations SIGNOFF OPEN, every miss in ``signoff/pending``. The spec check of ``signoff/dratank.toml`` took 6751 s. The transistor relocks started 20 to 22 minutes in and took 4627, 4299 and 5253 CPU-s at tt, ss and ff, against 2476, 2385 and 2721 in the release run of 30abd40, and the loop bench at ff ended 113.6 minutes in, at 94 % of its limit. The gain bench took 34.1 to 44.9 minutes at tt, ss and ff, against 51.0 to 52.5 in the run of 1467e51, its two port runs 418 to 499 CPU-s each. The four faults then took 2108 s, and the filter fault alone 35.1 minutes: every deck of its gain bench started as the queue's only run, because the queue's room is the cores less signoff's registered share plus the live command benches, which in the fault runs leaves a command bench that runs alone one deck at a time, so the two port runs (589 and 663 CPU-s) ran one after the other. ``signoff/vco_core.toml`` took about 7 minutes after it.

Attempt 7: the specification's two runs in place of the transistor relock
--------------------------------------------------------------------------

A transistor relock took over 30 minutes a corner (4299 to 5253 CPU-s in the run of c9baa67), so the loop bench now runs the two runs that the specification lets serve in its place: a settling run with the PFD, pump, filter, lock detector and bias on transistors and the oscillator and dividers behavioural, fitted at the corner (``benches/loop_settle.sp``), and twelve reference cycles of the whole loop on transistors started in lock (``benches/loop.sp``). Two short transistor runs of about 100 and 110 ns before them find the shortest wait and read its first error. In ``signoff sim`` at ss on the tree of 9a23170, beside a sign-off run for its first 35 minutes, the settling run took 168 CPU-s for 0.87 us, the run started in lock 685 CPU-s for 219 ns and the whole bench 2478 CPU-s, against 3120 in the release run of 30abd40. The gain bench, whose chain of trim, search, tuning curve and port reading now ends last, queues its decks ahead of the tail_step bench's.

The clean-clone run of ``.ci/run`` on 9a23170 (empty HOME, nothing else on the machine) took 64.2 minutes wall and 399 CPU-minutes on 8 cores and passed: 387 tests, ``signoff/dratank.toml`` SIGNOFF OPEN with 49 of 52 spec items (the three misses in ``signoff/pending``) and its four faults in 524 s, and ``signoff/vco_core.toml`` SIGNOFF OPEN on its ``tool:`` row. The spec check took 3172 s. The loop benches took 34.0, 31.0 and 40.9 minutes at tt, ss and ff (2052, 1934 and 2671 CPU-s), their settling runs 135 to 142 CPU-s and their runs started in lock 688 to 918 CPU-s; the model benches 28.4 to 34.3 minutes, the gain benches 9.0 to 20.8 and the tail_step benches 20.2 to 22.2. Every bench stayed under 40 % of its limit, the loop bench at ff the most (34 %), so ``bench-time`` has left ``signoff/pending``. The tail_dac fault took 8.7 minutes and the filter fault 6.3, over the 5 minutes that each aims at. A first clean-clone run of fa287c0 was stopped in its spec check: at ss its shortest wait's error was one divider clock period off and its settling run started from the feedback path's offset alone (``doc/failures.rst``), which 9a23170 mends.

Where it stands
---------------

CI passes within its 120 minutes again: the clean-clone run of 9a23170 took 64.2 minutes and 399 CPU-minutes, with every bench under 40 % of its limit. It is still over the 60 minutes and 240 CPU-minutes that CI aims at, and two faults take over 5 minutes, so ``ci-time`` stays in ``signoff/pending``. The spec check's wall time now follows the loop bench at ff (characterisation, two short transistor runs and the run started in lock, 40.9 minutes) and the model benches (up to 34.3 minutes), and its CPU time the model benches' standby-exit decks at both temperatures (about 700 CPU-s each a corner) and the loop bench's transistor runs. The cost of one deck moved by up to 1.9 times with the host's load in earlier sessions (attempt 6), so the same run could take about 100 minutes on a slower host. The next levers are the standby-exit decks, which run the loaded oscillator for the whole standby exit at both temperatures, and a queue room for a command bench that runs alone in signoff's fault runs.
