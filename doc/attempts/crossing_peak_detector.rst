Peak detector thresholds at the corner crossings
================================================

The peak detector compares the RC average of two source followers with a resistor ladder that stands on a replica follower. The ladder carries 8 uA, a copy of (vdd - Vsg)/R from a low-threshold PMOS diode and a res_high_po resistor, and the follower tail (115 uA) and the comparator are mirrored from ``ibias_pd``. A set-point code is therefore a voltage I·R above the replica, and the amplitude that lifts the average by that voltage is the threshold. The register default is code 5 (0.80 V peak differential), and the trim reads codes 5 and 6, so the swing that the loop holds lies between those two thresholds.

At the sign-off corners the constant-gm current stays within 1 % of typical, and the supply and temperature terms of the ladder current largely cancel, so codes 8 to 15 stay within 4 % of typical. At the crossings of ``corners/crossings.toml`` neither holds. The row ``crossing-peak-detector`` of ``signoff/pending`` stands for that.

Target
------

A crossing is taken as met when its thresholds lie inside the spread that the sign-off corners themselves show, which is -0.2 to +3.8 % for code 8 and -2.1 to +5.9 % for code 4 (the code next to the set point), and when no sign-off corner moves further from typical than it does now. Every figure below is from the schematic of the detector with the schematic of the bench's bias, from the peak bench (``benches/peak.sp``). A sign-off corner ran as ``signoff sim signoff/dratank.toml peak --corner C -j 1 --out build/signoff/NAME`` and a crossing as ``signoff sim corners/crossings.toml peak --corner C -j 1 --out build/signoff/NAME``, one run at a time. Percentages are against the typical thresholds of the unchanged detector (``results/peak-tt.txt``: 0.401, 0.721, 1.042, 1.359 and 1.601 V for codes 0, 4, 8, 12 and 15).

Unchanged detector
------------------

The committed results (``make blocks`` and ``make crossings`` at fa4efb4, whose detector deck, peak bench, bias generator and corner files are those of the branch base 2bcda91):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 4
     - Code 8
     - Code 12
     - Code 15
     - Duty at 1.20 V, %
   * - tt
     - 0.401
     - 0.721
     - 1.042
     - 1.359
     - 1.601
     - 51.2
   * - ss
     - +11.2 %
     - +5.9 %
     - +3.8 %
     - +2.2 %
     - +1.4 %
     - 51.3
   * - ff
     - -6.8 %
     - -2.1 %
     - -0.2 %
     - +1.2 %
     - +2.0 %
     - 51.6
   * - ss_cold
     - -14.4 %
     - -19.8 %
     - -20.8 %
     - -22.5 %
     - -23.8 %
     - 44.2
   * - ff_hot
     - +22.6 %
     - +19.2 %
     - +18.0 %
     - +19.5 %
     - +23.3 %
     - 55.4
   * - ss_low_rc
     - +38.3 %
     - +21.6 %
     - +15.7 %
     - +11.5 %
     - +9.5 %
     - 56.1
   * - ff_high_rc
     - -17.7 %
     - -8.6 %
     - -5.4 %
     - -3.6 %
     - -3.0 %
     - 44.2

The error has three parts. The tail follows the constant-gm current (0.63 to 1.67 times typical at the crossings, ``results/crossings.md``), and a smaller tail lets the source lag the falling half-wave, which lifts the average and lowers every threshold. The ladder current falls by about 14 % at ss_cold and rises by about 7 % at ff_high_rc. The followers themselves add a few percent through their own threshold and overdrive.

Attempts 1 to 3: the earlier tries
----------------------------------

Three earlier tries are named in ``doc/failures.rst`` (commit 337dd2a, which also opened the pending row): a replica carrying the whole tail, a Vgs/R ladder reference and a tail biased from the ladder reference. The text says that each made a sign-off corner worse or lacked headroom at 1.71 V and -40 C. The record is thin. No commit holds the deck of any of the three (``git log --all -- spice/peak_detector.spice`` lists only 935bdf0, b8ec62b, 0c1631c and fa4efb4, and none of them carries any of these circuits), and no run, corner or figure is given for any of them. They can't be counted as recorded attempts.

One figure of that period is tied to a commit. ``results/crossings.md`` (c5f4268) gives the detector with an ideal 20 uA in place of ``ibias_pd``: the code 8 threshold moved by -8 % at ss_cold instead of -23 %, by +7 % at ff_hot instead of +18 %, and the duty at 1.20 V at ss_cold was 51.7 %. Its deck is not committed either. It splits the ss_cold error into about 15 points from the tail and 8 from the ladder and followers, and it is the basis of the two attempts below.

Attempt 4: a ladder sink from ibias
-----------------------------------

The sign-off corners keep ``ibias_pd`` within 1 % of typical, so a term of the ladder current that follows ``ibias_pd`` is invisible there and acts only at the crossings. The PMOS output of the ladder reference was widened from 16 to 21 um (10.5 uA), and two 0.5/0.5 um nfets in series on the detector's mirror gate sink 2.5 uA from the top of the ladder, which leaves 8 uA at tt. When ``ibias_pd`` falls, the ladder keeps more current and the thresholds rise against the lag of the smaller tail, and the reverse at the hot crossings. This cancels the tail's effect instead of removing it, which none of the earlier tries did.

Run: commit 8813a28, the seven corners one after the other.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 4
     - Code 8
     - Code 12
     - Code 15
     - Hysteresis, mV
     - Response, ns
     - Power, mW
   * - tt
     - -0.6 %
     - -0.9 %
     - -1.1 %
     - -1.3 %
     - -1.6 %
     - 21.1
     - 12.8
     - 0.386
   * - ss
     - +10.1 %
     - +4.5 %
     - +2.2 %
     - +0.3 %
     - -0.7 %
     - 21.3
     - 16.5
     - 0.362
   * - ff
     - -7.0 %
     - -2.5 %
     - -0.7 %
     - +0.5 %
     - +1.0 %
     - 21.4
     - 9.7
     - 0.420
   * - ss_cold
     - -11.8 %
     - -17.0 %
     - -18.0 %
     - -19.8 %
     - -21.2 %
     - 21.2
     - 27.2
     - 0.256
   * - ff_hot
     - +12.4 %
     - +7.7 %
     - +5.2 %
     - +4.3 %
     - +4.8 %
     - 17.2
     - 11.5
     - 0.529
   * - ss_low_rc
     - +30.2 %
     - +13.3 %
     - +6.9 %
     - +2.1 %
     - -0.6 %
     - 18.5
     - 11.5
     - 0.579
   * - ff_high_rc
     - -16.0 %
     - -6.6 %
     - -3.4 %
     - -1.7 %
     - -1.2 %
     - 24.9
     - 17.2
     - 0.275

The sink takes code 8 from +18.0 to +5.2 % at ff_hot and from +15.7 to +6.9 % at ss_low_rc, and ff_high_rc moves inward as well. At ss_cold it gains only 2.8 points (-18.0 %). There the sink returns about 0.8 uA to the ladder, but the PMOS source, now 1.3 times larger, loses 14 % of 10.5 uA (1.5 uA instead of 1.1 uA), so the net gain is small. The sign-off corners stay inside their former spread (ss and ff code 8 at +3.3 and +0.4 % against the attempt's own tt), and tt moved by -1.1 %, which a slightly wider PMOS output would take back. The duty and the power are unchanged.

Verdict: better at three crossings and no sign-off corner worse, but ss_cold stays at -18 % and ff_hot and ss_low_rc at +5 to +7 % for code 8 and +8 to +13 % for code 4, outside the target. Not kept.

Attempt 5: the follower tail from the ladder reference, on record
------------------------------------------------------------------

This repeats the third of the earlier tries so that it has a run and figures. A third PMOS output of the ladder reference (40/4 um, 20 uA at tt by design) feeds a new 2/0.5 um diode, and the follower tail and the replica's tail take their gate from it instead of from ``ibias_pd``. The comparator stays on ``ibias_pd``. The ladder is unchanged, without the sink of attempt 4.

Run: commit 3f3730e, the seven corners one after the other.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 4
     - Code 8
     - Code 12
     - Code 15
     - Duty at 1.20 V, %
     - Power, mW
   * - tt
     - -1.3 %
     - -1.0 %
     - -0.8 %
     - -0.8 %
     - -0.8 %
     - 50.6
     - 0.400
   * - ss
     - +4.8 %
     - +0.8 %
     - -0.7 %
     - -2.1 %
     - -3.0 %
     - 47.4
     - 0.322
   * - ff
     - -3.4 %
     - +0.5 %
     - +2.1 %
     - +3.4 %
     - +4.4 %
     - 52.6
     - 0.514
   * - ss_cold
     - -14.2 %
     - -19.5 %
     - -20.5 %
     - -22.2 %
     - -23.6 %
     - 44.6
     - 0.280
   * - ff_hot
     - +13.0 %
     - +11.8 %
     - +11.5 %
     - +12.6 %
     - +14.8 %
     - 53.6
     - 0.452
   * - ss_low_rc
     - +17.1 %
     - +6.8 %
     - +3.4 %
     - +0.8 %
     - -0.7 %
     - 52.0
     - 0.424
   * - ff_high_rc
     - -12.8 %
     - -4.2 %
     - -1.2 %
     - +1.0 %
     - +2.0 %
     - 49.9
     - 0.394

Where the transistors and the passives pull apart (ss_low_rc, ff_high_rc) the tail now holds, code 8 comes within 3.4 % and the duty at 1.20 V returns to 50 to 52 %. At ss_cold nothing changes (-20.5 % and a duty of 44.6 %). There the (vdd - Vsg)/R current loses the supply, the PMOS threshold of slow devices at -40 C and the high, cold res_high_po all at once, so the tail falls about as far as the constant-gm current did. At ff_hot the tail is still 1.2 to 1.3 times typical and code 8 stays at +11.5 %. The detector draws 18 uW more at tt.

The sign-off corners get worse. At ss (1.71 V, 105 C, high resistors) the tail falls and the duty at 1.20 V drops from 51.3 to 47.4 %, below the half cycle that the design aims at. At ff (1.89 V, -40 C, low resistors) the tail rises, codes 12 and 15 move to +3.4 and +4.4 % (from +1.2 and +2.0 %), and the detector draws 0.514 mW instead of 0.415 mW.

Verdict: it trades the constant-gm spread for the spread of (vdd - Vsg)/R, which is smaller at two crossings and as large at ss_cold. Not kept.

Attempt 6: half the ladder current from Vgs/R
---------------------------------------------

The ladder step falls at ss_cold because (vdd - Vsg) falls there. A current of Vgs/R from a low-threshold nfet, whose threshold rises at slow and cold, can make up for it if it carries part of the ladder. A self-biased loop (two low-threshold nfets, a res_high_po and a low-threshold PMOS mirror, with four long pfets in series as a start-up leak that is off while disabled) feeds about half the ladder, and the ladder reference feeds the other half. The sink of attempt 4 stays.

First version (commit 40820b3, with the start-up leak as one 40 um pfet, for which the kit has no bin, then 4d8049e with the four 8 um pfets). The nfet was 1/1 um and carried about 8 uA, so the ladder took about 10.6 uA at tt instead of 8 uA. At tt and ff_hot ``amp_high`` did not switch inside the sweeps, which reach 1.3 times the typical thresholds, and the run failed. At ss_cold code 8 switched at 1.264 V (+21.4 % of typical, ``corners/crossings.toml``, ss_cold, 4d8049e). The run gave no tt to compare with, so the operating points of the two ladder currents were taken by hand: the ladder reference and the Vgs/R loop alone, with the ladder top held at 1.4 V, in an ``ngspice -b`` operating point under the model and corner lines of the peak bench's own decks (schematic, in ``build/probe``, not committed). The step voltage of each half is its current times its resistor, the resistance taken from the loop's own voltage and current. Against tt:

.. list-table::
   :header-rows: 1

   * - Corner
     - (vdd - Vsg)/R half
     - Vgs/R, nfet 1/1 um
     - Vgs/R, nfet 8/1 um
     - Vgs/R, nfet 30/1 um
   * - tt
     - 0.647 V
     - 0.706 V
     - 0.523 V
     - 0.452 V
   * - ss
     - +2.2 %
     - -5.2 %
     - -5.9 %
     - -9.3 %
   * - ff
     - +2.3 %
     - +3.8 %
     - +5.3 %
     - +7.9 %
   * - ss_cold
     - -13.0 %
     - -7.6 %
     - +10.4 %
     - +14.7 %
   * - ff_hot
     - +9.6 %
     - -7.2 %
     - -11.7 %
     - -16.4 %

The narrow nfet ran above its zero-temperature-coefficient current, where Vgs falls when cold, so the first version could not help ss_cold at any size. A wide nfet runs below that point, and there Vgs/R rises at ss_cold and falls at ff_hot, as needed. It also moves at ss and ff by -6 to -9 % and +5 to +8 %, where the existing ladder already holds.

Second version (commit 3846229): the loop's nfet is 8/1 um, the Vgs/R output 3.26/2 um and the ladder reference's output 10.7/4 um, so each half gives about 5 uA and the sink takes 2.5 uA. The in-circuit currents came out higher than the hand operating points, and the tt thresholds sit 3.6 to 4.7 % above those of the unchanged detector (code 8 at 1.091 V), so the table gives each corner against this attempt's own tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 4
     - Code 8
     - Code 12
     - Code 15
     - Duty at 1.20 V, %
     - Response, ns
     - Power, mW
   * - tt
     - 0.418 V
     - 0.755 V
     - 1.091 V
     - 1.417 V
     - 1.659 V
     - 51.2
     - 14.2
     - 0.411
   * - ss
     - +8.8 %
     - +3.3 %
     - +1.1 %
     - -0.4 %
     - -1.1 %
     - 51.3
     - 18.5
     - 0.381
   * - ff
     - -5.5 %
     - -0.6 %
     - +1.3 %
     - +2.5 %
     - +2.8 %
     - 51.6
     - 11.5
     - 0.453
   * - ss_cold
     - +1.2 %
     - -2.5 %
     - -2.4 %
     - -3.8 %
     - -4.9 %
     - 44.2
     - 15.3
     - 0.280
   * - ff_hot
     - +5.2 %
     - 0.0 %
     - -2.9 %
     - -4.3 %
     - -4.5 %
     - 55.4
     - 10.3
     - 0.549
   * - ss_low_rc
     - +32.0 %
     - +15.3 %
     - +9.3 %
     - +5.1 %
     - +3.3 %
     - 56.1
     - 14.7
     - 0.605
   * - ff_high_rc
     - -16.2 %
     - -6.7 %
     - -3.6 %
     - -2.2 %
     - -2.1 %
     - 44.2
     - 15.3
     - 0.299

This is the first circuit that brings ss_cold and ff_hot near the sign-off corners: code 8 at -2.4 and -2.9 % and code 4 at -2.5 and 0.0 %, against -20.8 and +18.0 % and -19.8 and +19.2 % before. The sign-off corners stay within 3 % for codes 4 to 15, ss is tighter than before and ff a little wider (code 12 and 15 at +2.5 and +2.8 % against +1.2 and +2.0 %). ff_high_rc moves little (code 8 at -3.6 %, code 4 at -6.7 %). It fails at ss_low_rc, where slow devices at 105 C lower Vgs/R as at ss while the tail runs at 1.67 times typical, so code 8 stays at +9.3 % and code 4 at +15.3 %. The duty at 1.20 V at ss_cold is still 44.2 %, because the tail is unchanged. The tt thresholds would have to come back to 0.40 V plus 0.08 V a code (about 4.4 % less ladder current), and the detector draws 29 uW more at tt (0.411 mW, with the bias generator 0.826 mW against the 0.9 mW budget).

Verdict: closest of all, but ss_low_rc stays outside, tt is off its ladder fit by 4.7 % and ff widens slightly. Not kept. With a tail that does not follow the constant-gm current at ss_low_rc (attempt 5 held it at +3.4 %) it may close the three crossings, but attempt 5 cost the duty at ss, and the combination was not run.


Why the row is out of reach
---------------------------

The threshold is the ladder voltage divided by the lift of the average per volt of swing. The ladder voltage is a current through res_high_po segments, and the current is set by a resistor of the same material, so the resistance cancels and the step is (vdd - Vsg) times a ratio of lengths. The lift per volt depends on how well the tail lets the source follow the falling half-wave, so it follows the tail current. Holding the thresholds at the crossings needs a step voltage that is fixed over supply, temperature and process, and a tail current that does not follow 1/(µR²), or a ladder term that cancels the tail's effect exactly.

Inside the detector only vdd (±5 %), MOS thresholds, resistors and the constant-gm current are at hand, and each of them moves at some corner that the specification allows:

- The constant-gm current cancels the tail's effect at the hot crossings (attempt 4), but it stays within 1 % at the sign-off corners and so can't correct anything there, and at ss_cold it is too weak against the falling ladder reference.
- A resistor-defined tail (attempt 5) holds where the passives oppose the transistors but falls at ss_cold and at ss, where the supply is low and the resistors high.
- A threshold-defined current (attempt 6) from a wide nfet rises at slow and cold and falls at fast and hot, and half of it in the ladder brings ss_cold and ff_hot within 3 % for codes 4 and 8. But Vgs falls with temperature at either process, while the tail at ss_low_rc runs at 1.67 times typical, so at slow, hot and low passives the two errors add (code 8 at +9.3 %).
- A ladder current that is a fixed share of the tail current cancels the resistors but has the wrong sign: at ss_cold it would fall with the tail while the lift per volt rises, so the two errors add. This was not run.

Each term can be matched at two or three of the seven corners, never at all of them, because each moves with one of process, supply, temperature or resistor corner and the crossings are exactly the corners where these no longer move together. A combination of attempts 5 and 6 is the one untried candidate. It would have to hold the ss duty that attempt 5 lost and would add a third fitted reference to the detector.

What the detector needs is a bandgap reference: a voltage near 1.2 V from the kit's parasitic PNP (``sky130_fd_pr__pnp_05v5_W0p68L0p68``) and MOS devices, giving the ladder a step of V_BG times a ratio of res_high_po lengths and the tail a current of V_BG/R, whose resistor corners (not 1/(µR²)) would remain. The architecture has no such block. ``bias_gen`` is a constant-gm core, and adding a reference changes the block list and the 0.9 mW budget of the bias and the detector (0.797 mW at tt now, ``results/bias-tt.txt`` and ``results/peak-tt.txt``), which the architecture's review must decide.

What it costs the design
------------------------

The trim holds the swing between the thresholds of codes 5 and 6, and the bench measures codes 4 and 8. Interpolating a quarter of the way from code 4 to code 8 in the unchanged detector, the code 5 threshold sits about 20 % low at ss_cold and about 19 and 20 % high at ff_hot and ss_low_rc. So the oscillator is held near 0.64 V instead of 0.80 V at ss_cold and near 0.95 V at the two hot crossings. The trim itself still works there. At ss_cold a code step is 62 mV (codes 4 to 8), against a tail step of about 32 mV at that swing plus 19 mV of hysteresis, so the two thresholds stay apart and the trim does not hunt.

The effects below are estimates scaled from other runs, not runs at the crossings:

.. list-table::
   :header-rows: 1

   * - Quantity
     - ss_cold, 0.64 V
     - ff_hot and ss_low_rc, 0.95 V
     - Source
   * - Tank share of phase noise
     - +1.9 dB
     - -1.5 dB
     - 1/A² at a fixed tank loss
   * - K_TAIL
     - -1.00 MHz/mA (+1.2 dB tail share)
     - -1.13 to -1.23 MHz/mA (+2.3 to +3.0 dB)
     - ``results/tail_sweep_tt.csv``, against -0.87 MHz/mA at 0.77 to 0.80 V
   * - Divider margin (swing over least input)
     - 4.3 times (0.15 V)
     - 3.2 and 2.4 times (0.3 and 0.4 V)
     - ``results/crossings.md``, divider table

The tail sweep is the typical one on the extraction, from before vtune moved onto the loop filter, and no sweep exists at any crossing, so the K_TAIL figures show the trend and not the value. The jitter row (1.5 ps rms at ss, 0.62 ps in the sign-off run of af8806b, model on the extraction) would stay below 0.9 ps even if every source grew by 3 dB, so the requirement is not at risk at these swings. The stretch row of phase noise, already missed at every sign-off corner, would move by up to 2 dB. The divider keeps a margin of 2.4 times or more.

What was not run
----------------

No attempt was kept, so ``spice/peak_detector.spice`` at the head of this record is again the deck of 2bcda91, and ``results/peak-*.txt``, ``results/crossings-peak-*.txt`` and ``results/crossings.md`` are unchanged. Each attempt is a commit of its own on the branch, followed by the commit that restores the deck. The model, loop and tail_step benches trim against the detector and were not run with any attempt. The second version of attempt 6 was not re-centred to the tt ladder fit and not combined with attempt 5. No tail sweep, model or phase noise run was made at a crossing.
