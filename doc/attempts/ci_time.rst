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

Where it stands
---------------

The budget is not met: 66 minutes against 60, 384 CPU-minutes against 240, two faults over 5 minutes and one bench over 40 % of its limit (``ci-time`` and ``bench-time`` in ``signoff/pending``). The largest shares are the three transistor relocks (93 CPU-minutes), the model bench (87) and the tail_step bench with its fault (72). What has not been tried: a longer time step in the loop deck, whose trapezoidal error the model comparison already corrects; fewer decks at once, so that each keeps a whole core; and a tail_step bench whose trim comes from its own runs.
