Model agreement on the extracted core
=====================================

The row model_agreement compares the sampled loop model with the transistor loop on the same relock from standby, as the largest difference of their phase errors over the first error. On the schematic it was 12.3, 12.5 and 13.8 % at tt, ss and ff against the 20 % limit.

Attempt 1: the first extracted core
-----------------------------------

The loop bench at tt on the extraction of the core with seven, six and seven varactors a side (``signoff sim signoff/dratank.toml loop --corner tt``) gave 20.65 %. The transistor relock took 0.275 us and the model's 0.395 us from a first error of 1220 ps. At 85 ns the transistor error was 412 ps and the model's 162 ps, and from about 200 ns on the two agree within 30 ps.

The transistor loop ended at vtune 1.062 V, while the model's tuning curve puts the lock at 0.993 V. The loop deck integrates the oscillator with the trapezoidal rule at a 6 ps step, which runs a 3.2 GHz sine about 0.12 % (3.9 MHz) slow. At 75 MHz/V that is about 52 mV of the 69 mV, and a starting frequency error 3.9 MHz larger on transistors, worth about 100 ps of the 250 ps difference at 85 ns. The rest was not isolated.

Attempt 2: the tuning curve in the loop's surroundings
------------------------------------------------------

A short run of the oscillator deck with vtune on the loop filter in place of an ideal source found the rest of the offset. The varactors couple the tank's second harmonic into vtune, which in the loop sits on the filter's ripple capacitor and carries about 40 mV of it. At tt with band 16 and tail code 18 the deck gave 3.1345 GHz and 0.647 V of swing with the ideal source, and 3.1304 GHz and 0.735 V on the filter. The oscillator deck's frequencies were also taken uncorrected at its 5 ps step (0.08 % slow), so the earlier reading of the step error was wrong by that much.

These changes went in together:

- The oscillator deck holds vtune through 1 MOhm on the loop filter, so every frequency and swing of the characterisation is read as the loop sees it. The vco deck does the same, and the core deck holds vtune on an estimate of the filter.
- The oscillator deck's frequencies have the trapezoidal rule's slowing at their own steps removed, so the model's tuning curve is the physical one.
- The loop bench compares the transistor loop with the model slowed by the loop deck's own share (``step_slowing_pct``, 0.119 % at tt), so both are integrated alike.
- The model starts from the filter state of the transistor run at the first reference edge: C1 as it is, and vtune as its mean over the nanosecond before, since vtune carries the ripple.
- The loop bench prints ``free_run_offset_pct``, the difference between the loop deck's free-running oscillator before the release and the model's slowed curve at the same vtune.

The loop bench on the extraction gave (``signoff sim signoff/dratank.toml loop`` at each corner, one corner at a time, vtune at the first edge taken as its value at that instant in these runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - model_agreement, %
     - free_run_offset_pct
     - Relock, transistors and model, us
     - Final vtune, transistors, V
   * - tt
     - 19.31
     - -0.021
     - 0.275 and 0.245
     - 1.061
   * - ff
     - 23.15
     - -0.018
     - 0.255 and 0.265
     - 1.077

The ss run stopped on a measure at tstop that fell past the run's end by rounding, and its figures were read from its own files with the bench's code: 13.25 %. With the start vtune taken as its mean over the nanosecond before the first edge, the sign-off run of commit 63bdb26 gave 18.94, 13.25 and 23.69 % at tt, ss and ff. The model's curve now agrees with the loop deck's own oscillator within 0.04 %, so the tuning curve is no longer the cause. The model still corrects faster than the transistors over the first 100 ns: at tt the first cycle removes 59 ps on transistors and 96 ps in the model, and the largest difference is 236 ps at 95 ns. The transistor loop ended 14 mV above the model's slowed lock point at tt.

Attempt 3: what the model leaves out in the first cycles
--------------------------------------------------------

Two effects were measured with short runs outside CI, both at tt on the extraction.

The pump current into vtune, read through a 0 V source in a copy of the top level over the first 48 ns of the relock, carried 0.493 pC in the first reference cycle, against about 0.62 pC that the model's DC pump curve gives for the 1212 ps pulse. The current carries about 200 uA of the tank's second harmonic, and at the end of the pulse, with vtune near 1.5 V, the cycle ends with a negative spike of about 450 uA, as if the up source stopped before the down source. The pump and PFD alone, with vout held by a source at vdd/2, 0.65 vdd and 0.78 vdd, give 97, 97 and 94 % of the nominal charge for a 2.5 ns pulse at the boost code, so the shortfall comes from the pump's surroundings in the loop (the moving, rippled vtune), not from the pump alone.

A step of vtune from 0.9 to 1.0 V in the oscillator deck moves the frequency by 6.49 MHz within a nanosecond and by 7.11 MHz after 100 ns. The varactors' AC-coupled gates and their bias taps follow a step of vtune in part and recover with a time constant of about 45 ns, so about a tenth of the tuning gain arrives late. Putting that lag (a tenth of the gain through a first-order lag of 45 ns) into the model, from the recorded transient, brings the error to 16.2 % at tt and 19.5 % at ff. Scaling both pump codes' currents to 80 %, about the share seen in the first cycle, brings tt to 12.5 %, but no bench measures that share, so it was not adopted.

Neither change went into the product model. The lag needs a step run at each corner in every bench that uses the model, and it also bends the loop gain near the crossover (a pole at about 3.5 MHz and a zero at about 3.9 MHz), which the gain bench's bandwidth and margin must then include. A bench that measures the pump's charge in the loop's surroundings has not been written.

Attempt 4: the varactor bias lag in the product model
-----------------------------------------------------

The lag is now measured at every corner and carried by the model.

The model's ``Loop`` carries the late share a and its time constant tau as a third state beside the filter's two. The oscillator sees vtune_eff = (1 - a) vtune + a v_lag, with dv_lag/dt = (vtune - v_lag)/tau, and the tuning curve is read at vtune_eff, so the loop gain, crossover, phase margin, bandwidth and relock all include the lag. In the s domain the oscillator gain becomes K_VCO ((1 - a) + a/(1 + s tau)). Every ``Loop`` needs both values, and so does the plant of the logic bench, which holds the lag at its calibration-temperature value.

The step deck ``benches/vtune_step.sp`` holds two loaded oscillators, each set up as in the oscillator deck, with vtune on ideal sources at the lock band, the trimmed tail code and the lock voltage. One starts 25 mV below the lock voltage and steps 50 mV up at 3 ns, and the other sits at the upper voltage from the start. A single oscillator is not enough, because the gates' bias also settles from the start: at tt a held oscillator drifts down by 0.4 MHz over the first 100 ns with about the lag's own time constant. Both twins drift alike, so the difference of their cycle frequencies is the whole response dF before the step and its late part a dF exp(-(t - ts)/tau) after it, which ends at zero. ``measure.tuning_lag`` fits that late part from 1 ns after the step. Because the fit ends at zero, a record of 25 ns after the step (half a time constant) fixes tau, and the run costs 210 CPU-s at tt.

A first cut held the second twin at the start voltage and fitted dF (1 - a exp(-(t - ts)/tau)) over 107 ns, 950 to 1215 CPU-s a corner. Its figures on the extraction were 0.125 and 41.6 ns at tt (band 13, tail code 22, 1.002 V, gain bench), 0.090 and 41.4 ns at ss (band 7, tail 28, 0.974 V) and 0.161 and 36.0 ns at ff (band 21, tail 19, 0.979 V), the last two from the loop bench at each corner. At band 16, tail code 18 and 0.9 V at tt, that deck gave 0.134 and 49.9 ns, and the present deck 0.124 and 49.4 ns (``signoff sim signoff/dratank.toml vtune_step --corner tt`` on a copy of the tree, extraction).

The lag bends the loop gain below the crossover and costs phase margin. The gain bench at tt with the first deck gave a bandwidth of 3.949 MHz and a margin of 50.92 degrees, against 4.037 MHz and 54.12 degrees without the lag. From the sampled model with each corner's share and time constant, the lag costs 3.3, 2.4 and 4.0 degrees at tt, ss and ff, which would take ff from 52.1 to about 48 degrees, below the row's 50. The ripple capacitor of ``spice/loop_filter.spice`` therefore went from 385 to 100 fF, which moves the filter's pole from about 9.3 to about 16 MHz and gives back about 6 degrees. The reference spur, at -71.5 dBc at ff before, rises by about 4.6 dB against its -40 dBc row.

With the lag in the model and the smaller ripple capacitor, the gain bench of the clean-clone run of 8b6125a gives a share of 0.108, 0.095 and 0.183 and a time constant of 48.5, 63.4 and 32.9 ns at tt, ss and ff (band 13, 6 and 21, tail codes 22, 27 and 18), a bandwidth of 4.00, 3.55 and 4.26 MHz and a margin of 55.8, 58.6 and 51.2 degrees, against 58.9, 61.3 and 55.8 degrees with the lag left out of the same model (extraction).

The first clean-clone run with the lag, of f2eef8b, gave 13.73 % at tt and 17.48 % at ss and did not reach the end of the ff relock. Its loop deck at ss stopped while the relock was still in its slow tail, so lock_corners read 57.1 ps there (``doc/failures.rst``). The loop bench at ff alone, with the run lengthened to hold the model within 25 ps of lock, gave 17.14 % (``signoff sim signoff/dratank.toml loop --corner ff`` during design on the tree of a175fa9, extraction, 4204 CPU-s for the transistor relock to 0.617 us).

In the clean-clone run of 8b6125a the model misses the transistor relock by 13.73, 17.48 and 17.14 % of the first error at tt, ss and ff (first errors -436, +381 and -574 ps), against 18.68, 24.16 and 22.55 % in the clean-clone run of aeed996 without the lag (loop bench, extraction against the model). The relocks now run to 0.767, 0.777 and 0.617 us, and the lock rows read 14.8, 12.1 and 19.0 ps.

Where it stands
---------------

model_agreement is met at every corner in the clean-clone run of 8b6125a, with the varactor bias lag measured at each corner and carried in the model. The largest differences still lie in the first boosted cycles, where the transistor pump delivers less charge than its DC curve gives (attempt 3).

Since the start from standby
----------------------------

The loop bench now starts from standby, with vtune and C1 where a short standby leaves them, the release on the rising reference edge and a 50-cycle boost at code 1. In the clean-clone run of af8806b the model misses by 11.96, 20.98 and 15.73 % of the first error at tt, ss and ff, with first errors of -492, +343 and -624 ps (loop bench, extraction against the model), so the row is missed at ss by about one point. The first error at ss is the smallest of the three, so the same absolute gap is a larger share.

At ss the largest difference, 72 ps, comes 80 ns after the release, where the transistors pull the error in more slowly than the model (302 against 274 ps after two cycles, 154 against 84 ps after seven). The deck's own oscillator runs 0.054 % slower before the release than the model's tuning curve, slowed for the deck's steps, gives at the same vtune (``free_run_offset_pct``, -0.055, -0.054 and -0.058 % at tt, ss and ff). At 3.2 GHz that offset moves the feedback edge about 5.4 ps later every reference cycle until the loop takes it up, which adds to a positive first error, as at ss, and subtracts from a negative one, as at tt and ff. This reading is a calculation from the run's figures, and no run has started the model at the deck's own frequency. Doing so would hand the model a figure of the transistor run it is compared with, so it was not adopted as a fix. After the pump and PFD change of 1d68627, which gives the first cycles after enable their full charge at every corner, the release run of 30abd40 gave 12.00, 19.42 and 15.90 % at tt, ss and ff, with the same first errors and a lock error over the last ten edges of 6.7, 2.2 and 7.9 ps (loop bench, extraction against the model). The row is met at every corner there and has left ``signoff/pending``, but at ss its margin is 0.6 points, and the free-running offset above is still the largest known term.
