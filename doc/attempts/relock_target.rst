Relock within 0.8 us
====================

The relock row allows 1 us from the falling edge of ``standby`` until the phase error stays within 20 ps of its final value. The design aims at 0.8 us at every corner and at both temperature ends, so that a logic delay or a reference duty cycle a little off the assumed values still meets the row. ``relock_ready`` is qualified on ``near`` after the boost has ended, and a relock not qualified within 1 us raises ``lol``, so the boost, the qualification and the relock share one microsecond.

Every figure below comes from the logic under cocotb and Icarus against the plant models of the extraction that ``make plant-cases`` wrote (the worst of twelve standby exits, six start errors at the calibration temperature and six after the temperature range), except where a run is named otherwise. Scratch copies of the RTL and of the plant files carried each trial.

Attempt 1: the boost length alone
---------------------------------

As built, the boost ran 96 cycles and ``relock_ready`` rose on a count, 0.985 us after the exit. The relock was 0.685, 0.985 and 0.585 us at tt, ss and ff. Once ``relock_ready`` must follow the end of the boost, a 96-cycle boost puts it at about 1.17 us, past the time-out. Ending the boost after 56 cycles gave a worst ss relock of 1.065 to 1.155 us, and 72 cycles 1.185 us. The loop leaves vmid with the band's frequency offset to remove, and after the first overshoot it spends most of the relock in a slow tail that recharges C1. Ending the boost divides the pump current by 1.5 in that tail, so its phase error grows by the same ratio and has to settle again at the lower gain. The loop alone can't reach 0.8 us at ss.

Attempt 2: a preload of one count
---------------------------------

The start error is the logic delay (0.2 ns, assumed until the flow measures it), the synchroniser's wait (0 to 625 ps) and the divider's first-edge delay (0.34 to 0.65 ns). A preload of the TSPC counter takes whole periods of the divider clock (625 ps) off the first feedback period. In the plant, with one count taken off the first edge and the 96-cycle boost and 12-cycle wake of the logic as built, the relock was 0.535, 0.865 and 0.505 us. Still over 0.8 us at ss.

Attempt 3: a preload of two counts, a shorter wake and the boost length
-----------------------------------------------------------------------

Two counts (1.25 ns) lie nearest the mean start error at ss (about 1.16 ns) and leave -0.71 to +0.23 ns over the corners. The oscillator settles within 54 ns of ``vco_en`` on the extracted core, so the wake went from 12 to 8 cycles. With these, the boost length was swept at ss in the logic copy:

.. list-table::
   :header-rows: 1

   * - Boost cycles
     - 40
     - 50
     - 60
     - 64
     - 66
     - 68
     - 72
     - 96
   * - Worst ss relock, us
     - 0.925
     - 0.945
     - 0.955
     - 0.955
     - 0.945
     - 0.695
     - 0.695
     - 0.695

From 68 cycles on, the loop has come within 20 ps of its final error before the boost ends, and the step at its end stays inside the 20 ps. At tt and ff the relock was 0.545 and 0.465 us for any boost of 50 cycles or more. The design takes 72 cycles, four above the edge at ss.

The preload went into ``spice/tspc_div16.spice`` as a preset of the second stage. The divider bench gives a division of 32 at every corner, with the first output edge 469, 658 and 350 ps after the sixth clock edge at tt, ss and ff, the same as the steady-state delay (``signoff sim signoff/dratank.toml divider``, schematic). The RTL, with relock_ready on ``near``, BOOST 72 and the start error swept past both ends by 100 ps for a reference duty cycle of 49 to 51 %, gave a worst relock of 0.565, 0.715 and 0.485 us on the plant files before their refresh, with relock_ready at 0.935 us at every corner.

That version was withdrawn before it landed, because the transistor loop at ss stopped at the end of the boost. When it came back, the routed logic had replaced the assumed 0.2 ns logic delay with 0.93 to 3.61 ns, and the time-out and the register limits had to hold the boost, so the attempts below start again from there. They ran the RTL under cocotb against the committed plant models (``model_relock``, twelve exits at each corner: six synchroniser waits from -100 to 725 ps at the calibration temperature and after the range), with scratch copies of the RTL and plant files for each trial.

Attempt 4: the boost ended by ``near``
--------------------------------------

With the wake, the longest boost, its trail, READY_COUNT and a slack of 8 cycles inside the 98-cycle time-out, the boost can run 63 cycles at most. Ending it at 63 cycles gave a worst ss relock of 1.185 us with the routed logic's delays and a preload of 5 counts, because the boost ended in the slow tail. Ending it once ``near`` had held for 16 cycles changed nothing at ss (1.185 us), since the start error of up to 1.5 ns dominated.

Attempt 5: the divider's release retimed
----------------------------------------

A flip-flop beside the divider (``spice/ref_retime.spice``) takes ``div_rstb`` on the falling reference edge after the logic's, 114 to 176 ps later over the corners, and the logic enables the pump on that edge. The logic's own delay leaves the start error. With a preload of 2 counts and a retiming delay of 150 ps, the count of ``near`` cycles that ends the boost was swept at ss:

.. list-table::
   :header-rows: 1

   * - Near cycles that end the boost
     - 8
     - 16
     - 24
     - 32
     - never (63-cycle boost)
   * - Worst ss relock, us
     - 0.925
     - 0.935
     - 0.955
     - 0.975
     - 0.985
   * - Latest ``relock_ready`` at ss, us
     - 0.535
     - 0.615
     - 0.695
     - 0.775
     - 0.845

With 8 cycles the relock was 0.765 and 0.655 us at tt and ff, and ``relock_ready`` rose by 0.545 us at every corner. The worst ss exits are the long waits at 105 C, the calibration temperature, and the relock there moves strongly with the start error (0.645 us at -497 ps, 0.925 us at +328 ps).

Attempt 6: the preload against the retimed release
--------------------------------------------------

With the boost ended after 8 cycles of ``near``, a preload of 3 counts gave a worst ss relock of 0.905 us (the shortest waits at -40 C became the worst), and a preload of 1 count with the 63-cycle boost gave 1.095 us. A preload of 3 counts moves the tt and ff start errors further negative, where the attempts above cost most. The design keeps 2 counts.

The worst relock with the retimed release, the boost ended by 8 cycles of ``near`` and a preload of 2 counts is 0.765, 0.925 and 0.665 us at tt, ss and ff on the committed plant models (before their refresh), with ``relock_ready`` at 0.535, 0.535 and 0.545 us. The row's 1 us is met, and the 0.8 us aim is missed at ss. The plan's remaining lever, holding vtune on the filter through a short standby instead of presetting it to vmid, changes the standby's behaviour and is not tried here (``relock-margin`` in ``signoff/pending``).

Relock within 0.6 us
====================

The varactors' bias now stays on through a standby, and the aim of a relock after a short standby is 0.6 us at every corner, both temperature ends and over the model's whole sweep, with a reference duty cycle anywhere from 45 to 55 %. A standby long enough for vtune to drift on the filter presets it to vmid, and that relock is held to the row's 1 us. ``relock_ready`` must rise after the 20 ps settle and within 0.8 us. Attempts 7 to 10 ran the logic's ``model_relock`` case against the plant models of b4c00c7 (``tests/cases/plant_*.json``, extraction), with scratch copies of the RTL, 40 exits a corner: held and preset exits at both temperature ends, at 45 and 55 % duty cycle and five synchroniser waits.

Attempt 7: vtune held through a short standby
---------------------------------------------

The logic keeps the preset open through a standby shorter than its hold time, so the filter holds the lock voltage. With the release on the falling reference edge and the boost at code 3 ended by 8 cycles of ``near``, the worst held relock was 0.795, 0.855 and 0.735 us at tt, ss and ff, and the preset exits 0.845, 0.975 and 0.725 us. With the duty cycle at 49 to 51 %, the held relock was 0.705, 0.695 and 0.655 us. The hold removes the preset's frequency offset, but the falling edge moves ±0.5 ns with the duty cycle, and the start error of up to 1.2 ns then sets the tail.

Attempt 8: the whole boost, and its code
----------------------------------------

Running the whole 63-cycle boost on a held exit gave 0.615, 0.635 and 0.575 us at code 3. Code 3 leaves 48.4 degrees of margin at ff, under the 50 that the boosted loop must keep. Code 2 (about 49.5 degrees at ff by the sampled model) gave 0.655, 0.685 and 0.605 us, and code 1 (about 51 degrees) 0.695, 0.755 and 0.625 us. A boost of 40, 50 or 56 cycles ended inside the correction and cost more: 0.855 to 0.895 us at ss.

Attempt 9: the release on the rising reference edge
---------------------------------------------------

The retiming flop now takes ``div_rstb`` on a rising reference edge, and the TSPC divider's output starts high, so its first rising edge comes a whole reference period after the release and the duty cycle leaves the start error (start errors of -386 to +239 ps at ss). With the whole 63-cycle boost at code 1 on held exits, the worst held relock was 0.576, 0.546 and 0.525 us, and ``relock_ready`` rose at 0.796 us at every corner, 0.22 to 0.27 us after the settle. A vtune moved 10 or 20 mV by leakage before the exit gave 0.595 and 0.606 us at tt, so the hold is limited to 20 us, over which the measured leakage with an estimate of the varactor wells' junction moves vtune by 4.3 mV at most.

Attempt 10: the exit from the preset
------------------------------------

A preset exit starts at vmid with the band's offset to take up on C1. With no boost its worst relock was 0.705, 0.925 and 0.565 us; with the whole boost 0.665, 0.996 and 0.525 us, and with a boost ended after 8, 16 or 32 cycles of ``near`` 0.986 to 0.996 us at ss. The preset exit now runs at the default code. Its ``relock_ready`` comes 0.26, 0.24 and 0.11 us before its settle at tt, ss and ff, since ``near`` holds through the slow tail. A longer count on that path alone put ``relock_ready`` past the time-out (40 more cycles) or still ahead of the settle at tt (24 more), so the ``relock_ready_settled`` row is met on held exits and stays open on preset exits (``signoff/pending``).

Attempt 11: the boost's length with the rising-edge release
-----------------------------------------------------------

``make plant-cases`` on the tree of 3e206ab refreshed the plant models with the rising-edge release, the hold's measured drift and the pump copy's wake. Against them, the worst held relock with the whole boost at code 1 was 0.595, 0.576 and 0.525 us at tt, ss and ff for a boost of 50 or 63 cycles, 0.595 and 0.576 us at tt and ss for 45, and 0.686 and 0.676 us for 40. ``relock_ready`` rose at 0.796 us with 63 cycles, 0.666 us with 50 and 0.616 us with 45, and after the settle by at least 0.2, 0.07 and 0.02 us. The boost is now 50 cycles, its register's reset value and limit, which keeps the 0.6 us aim at every corner, ``relock_ready`` within 0.8 us and after the settle on every held exit, and shortens the transistor loop's run by 130 ns. With the boost at 50, READY_COUNT keeps its limit of 16, and ``relock_ready`` with both registers at their limits and ``near`` held off through the boost rises at 0.825 us. The worst held exits at tt are the shortest synchroniser waits, whose start error is -641 ps, since the preload of 1.25 ns now exceeds the mean first-edge delay there.

Where relock_ready_settled stands
---------------------------------

The row ``relock_ready_settled`` asks that ``relock_ready`` never rise before the phase error is within 20 ps of its final value, in every exit of the model's sweep. Held exits meet it (``relock_ready_settled_hold``, 0.07 to 0.13 us after the settle in the clean-clone run of af8806b). Exits after a standby longer than the 20 us hold start from the vmid preset and miss it by 0.27, 0.24 and 0.13 us at tt, ss and ff, because ``near`` allows 60 to 91 ps and holds through the slow tail while C1 takes up the band's offset.

Attempt 10 holds three tries on that path, each against the plant models of ``make plant-cases``. A boost run whole on the preset exit settled it at 0.996 us at ss. A boost ended after 8, 16 or 32 cycles of ``near`` settled it at 0.986 to 0.996 us at ss. A longer ready count on the preset exit alone put ``relock_ready`` past the 98-cycle time-out with 40 more cycles, and still ahead of the settle at tt with 24 more.

The row is out of reach while the preset exit settles later than ``relock_ready`` may rise. At ss that exit settles at 0.9355 us, and ``relock_ready`` must rise within 0.8 us (``relock_ready_time``) and, in the architecture, within 0.9 us of the exit at every corner. No count can then put ``relock_ready`` after the settle at ss. Meeting the row needs a preset exit that settles before about 0.8 us at ss, for example a preset to a stored lock voltage rather than vmid, which the architecture has no block for. Until then the datasheet tells the PHY to wait 0.3 us more after ``relock_ready`` after a long standby, or for ``locked``. With the three tries above the row is a candidate for a row that may stand at a release.
