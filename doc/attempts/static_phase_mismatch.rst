Static phase error under mismatch
=================================

The row static_phase_error_mismatch reads ``pump.static_phase_error_ps`` from 15 mismatch samples of the pump bench at tt, ss and ff. In each sample that figure is the signed worst of three cases, with ``vout`` held at vmid, vdd/4 and 3 vdd/4. The row's limit is 40 ps, and the design review (finding C) asks for a 3 sigma of at most 25 ps at every corner. On the design of 27781fb the 3 sigma about the mean is 25.0, 26.9 and 25.4 ps at tt, ss and ff, so the request is missed by up to 1.9 ps.

Every figure below comes from the schematic (``signoff sim signoff/dratank.toml pump --corner C --samples 15 -j 2``, pump and PFD of the named commit, the bench's own driver copies of the reference driver and the divider's output stage). signoff draws the samples with fixed seeds, so two runs of one netlist give the same devices. A change that adds device lines shifts the draws, and such runs compare as two independent sets of 15. With 15 samples, a 3-sigma estimate is itself uncertain by about ±18 % (1 sigma).

Baseline
--------

The baseline runs are ``--out build/signoff/base-tt``, ``base-ss`` and ``base-ff`` on 2bcda91, whose pump and PFD are those of 27781fb. They reproduce the pending figures exactly.

.. list-table:: Baseline, 15 samples, ps
   :header-rows: 1

   * - Corner
     - Sigma vmid, vdd/4, 3 vdd/4
     - Mean vmid, vdd/4, 3 vdd/4
     - Row 3 sigma
     - Row mean plus 3 sigma
     - Nominal static error
   * - tt
     - 3.83, 4.75, 5.84
     - -1.75, 5.46, 5.78
     - 25.0
     - 28.8
     - 6.86
   * - ss
     - 4.62, 5.45, 7.60
     - 0.46, 1.69, 7.19
     - 26.9
     - 32.9
     - 7.99
   * - ff
     - 2.91, 4.05, 5.01
     - -5.45, 4.63, 2.74
     - 25.4
     - 26.8
     - -5.17

Where the spread comes from
---------------------------

The contribution of each device was found from the nominal ss deck that signoff wrote for the baseline run (``build/signoff/base-ss/spec/pump/ss/run.sp``), run by hand with ``ngspice -b`` on one thread, with a DC source in series with one gate at a time. The source was set to one sigma of the kit's threshold mismatch, A_vt/sqrt(WL) with A_vt of 3.36, 5.86, 5.46 and 10.89 mV·um for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt (the matching constants of the kit's combined models). Oxide-thickness mismatch was left out. Of the 31 devices run, the table lists the largest. The dummy buffer's second input device and second load (xb2, xbl2) were not run and were counted as equal to their twins. The hand-run nominal gave 1.11 and 8.82 ps at vmid and 3 vdd/4 against 0.74 and 7.99 ps in signoff's own nominal run of the same deck, so every shift is taken against the hand-run nominal.

.. list-table:: Shift of the static phase error for one sigma of Vt, nominal ss, ps
   :header-rows: 1

   * - Device
     - Sigma(Vt), mV
     - vmid
     - 3 vdd/4
     - Share of the variance at 3 vdd/4
   * - xpcopy (copy into the sink mirror)
     - 1.04
     - -2.81
     - -4.11
     - 27 %
   * - xb1, xb2 (dummy buffer inputs)
     - 3.86
     - +0.99
     - +2.75
     - 24 %
   * - xbl1, xbl2 (dummy buffer LVT loads)
     - 7.70
     - +0.84
     - +2.25
     - 16 %
   * - xndiode (sink mirror diode)
     - 0.59
     - -1.53
     - -2.14
     - 7 %
   * - xupa (fixed up sources)
     - 0.57
     - +1.50
     - +2.07
     - 7 %
   * - xup3, xdp3 (PFD evaluate PMOS)
     - 7.56
     - -1.23, +1.10
     - -1.60, +1.43
     - 7 %
   * - xsdo (down switch)
     - 3.88
     - +0.97
     - +1.56
     - 4 %
   * - xdna (fixed down sinks)
     - 0.33
     - +0.80
     - +1.11
     - 2 %
   * - 20 other PFD devices
     - 4.3 to 15.1
     - at most 0.76
     - at most 0.89
     - 6 %

The sum of squares gives 4.85, 7.34 and 7.93 ps sigma at vmid, vdd/4 and 3 vdd/4, against 4.62, 5.45 and 7.60 ps from the 15 samples. The pump dominates, and the PFD's timing now adds about a fifth of the variance at vmid. Finding C's statement that PFD timing dominates described the design before 27781fb.

The mirror terms all scale as about 2.6 ps per mV of Vt. A 1 mV step of Vt moves the up or down current by about 0.8 %, and that difference flows for the whole pulse in which both switches are on (pfd_pulse_ps 384.6 ps at ss, ``make blocks``, results/pump_dc-ss.txt). The dummy buffer's offset acts through the source and sink nodes. Each pulse moves them from the dummy level to ``vout``, and at 3 vdd/4 the up sources are close to triode, so the same offset also changes their current.

Earlier changes
---------------

Two changes before these attempts are recorded in doc/failures.rst. Wider evaluate devices in the PFD took the 3 sigma at ss from 39.9 to 34.8 ps (recorded in 0e107cd). Stronger output drivers and an eight-unit copy mirror took the sigma at vmid at tt from 8.7 to 3.7 ps (the design of 27781fb, recorded in f6a368d). Neither record gives its run. The change of the pending figures in 34eaa27 (28.7, 29.6 and 27.5 ps to 25.0, 26.9 and 25.4 ps) came from reading the sampled rows as 3 sigma about the mean, not from a design change.

Attempt 1: dummy buffer at four times the gate area
---------------------------------------------------

The input pair xb1 and xb2 went from 4/0.5 um (nf=2) to 8/1 um (nf=4), and the LVT loads xbl1 and xbl2 from 2/1 um to 4/2 um. W/L and the 2.5 uA tail are unchanged, so the operating point, the headroom at 3 vdd/4 and the power stay. The buffer's offset was expected to halve.

Commit 52f3db4, runs ``build/signoff/a1-tt``, ``a1-ss`` and ``a1-ff``. The draws are paired with the baseline (correlation 0.97 to 0.99 at vmid).

.. list-table:: Attempt 1, 15 samples, ps
   :header-rows: 1

   * - Corner
     - Sigma vmid, vdd/4, 3 vdd/4
     - Mean vmid, vdd/4, 3 vdd/4
     - Row 3 sigma
     - Row mean plus 3 sigma
     - Nominal static error
   * - tt
     - 3.59, 3.94, 5.47
     - -2.32, 3.80, 6.56
     - 24.6
     - 29.0
     - 7.27
   * - ss
     - 4.42, 4.36, 6.57
     - 0.13, 0.08, 6.08
     - 23.9
     - 29.0
     - 6.64
   * - ff
     - 3.09, 3.22, 4.34
     - -5.41, 2.79, 7.67
     - 29.5
     - 32.5
     - 8.35

The pump_dc bench at tt, ss and ff (``--out build/signoff/a1dc-C``) gave the committed figures of results/pump_dc-C.txt within 0.2 % (currents, compliance at both window ends, reset delay, pulse width, power).

Verdict: not kept. The window ends' sigma fell by 7 to 20 % at every corner, but the 3 vdd/4 case at ff moved up by 4.9 ps, so the nominal static error at ff grew from -5.17 to 8.35 ps and the row's figure at ff rose to 29.5 ps. The shift is most likely the slower buffer (four times the gate capacitance on its mirror node), which holds the dummy node less tightly while the up sources lose compliance. At ff the vmid case sits at -5.4 ps and the 3 vdd/4 case at +7.7 ps, so the signed worst jumps between the two from sample to sample, and its sigma (9.84 ps) is more than twice that of any case.

Attempt 2: copy mirror at four times the gate area
--------------------------------------------------

On top of attempt 1, xpcopy and xndiode became two-high stacks of their own unit fingers (two devices of 64/1 um, nf=16, and two of 32/2 um, nf=16). W/L, current and finger geometry stay the same, which avoids the nf-dependent bins of nfet_01v8. The copy's share of the variance (27 % and 7 %) was expected to fall to a quarter.

Commit af95e94 (reverted in 07f4f20), run ``build/signoff/a2-ss``. The added devices shift the draws, so this set is independent of the baseline (correlation 0.35).

.. list-table:: Attempt 2 at ss, 15 samples, ps
   :header-rows: 1

   * - Case
     - Mean
     - Sigma
   * - vmid
     - 3.22
     - 4.22
   * - vdd/4
     - 2.91
     - 5.50
   * - 3 vdd/4
     - 10.30
     - 6.99
   * - Signed worst (row)
     - 9.78
     - 7.93

The row's 3 sigma was 23.8 ps and its mean plus 3 sigma 33.6 ps. The nominal static error at ss rose from 6.64 to 11.02 ps, most likely because the stacked copy, with the body effect on its upper devices, no longer gives the same current as a single unit, so the down current moved against the up current.

Verdict: not kept. The sigma did not fall measurably against attempt 1, and the systematic error grew by 4.4 ps.

Attempt 3: wider PMOS units for headroom at 3 vdd/4
----------------------------------------------------

On top of attempt 1, every PMOS unit on the pump gate pg went from 4/1 to 8/1 um at the same finger count (xpref, xpcopy, xupa, xupb, xupc), and the low comparator's tail and bias devices (xlt, xls) doubled in width so that their currents stay. The units keep their current with about 0.7 times the overdrive, so the up sources keep more of their current with ``vout`` at 3 vdd/4. The aim was the systematic gap between the 3 vdd/4 case and vmid, which attempt 1 showed to set the row at tt and ff. The mirror mismatch in current terms stays the same, because twice the area is offset by the higher gm/Id.

Commit 3810520, runs ``build/signoff/a3dc-ss``, ``a3-ss`` and ``a3-ff``. The pump_dc bench at ss gave icp_up_high_pct -2.03 % against -2.72 %, with the same current (209.6 against 209.4 uA), thresholds, reset delay (141.5 ps), pulse (383.5 ps) and power (0.754 mW).

.. list-table:: Attempt 3, 15 samples, ps
   :header-rows: 1

   * - Corner
     - Sigma vmid, vdd/4, 3 vdd/4
     - Mean vmid, vdd/4, 3 vdd/4
     - Row 3 sigma
     - Row mean plus 3 sigma
     - Nominal static error
   * - ss
     - 4.37, 4.51, 7.28
     - 1.53, 1.37, 5.70
     - 24.3
     - 29.3
     - 6.60 (6.64 in attempt 1)
   * - ff
     - 2.90, 3.21, 4.32
     - -4.71, 3.49, 14.95
     - 22.8
     - 36.7
     - 15.22 (8.35 in attempt 1)

The draws are paired with attempt 1 (correlation 0.98 to 0.99 per case). At ss the gap between 3 vdd/4 and vmid fell from 6.0 to 4.2 ps, while the sigma at 3 vdd/4 rose from 6.57 to 7.28 ps. At ff the 3 vdd/4 case rose by 7.3 ps, most likely because the doubled drain area on the source node shares more charge on every pulse than the extra headroom saves. The row's 3 sigma at ff fell to 22.8 ps only because the 3 vdd/4 case now wins in almost every sample, and the mean plus 3 sigma rose from 32.5 to 36.7 ps.

Verdict: not kept. The nominal static error at ff nearly doubled, and the row's figure at ss did not improve.

Summary
-------

.. list-table:: Row 3 sigma (mean plus 3 sigma), 15 samples, ps
   :header-rows: 1

   * - Design
     - tt
     - ss
     - ff
   * - Baseline (27781fb)
     - 25.0 (28.8)
     - 26.9 (32.9)
     - 25.4 (26.8)
   * - Attempt 1 (52f3db4)
     - 24.6 (29.0)
     - 23.9 (29.0)
     - 29.5 (32.5)
   * - Attempt 2 (af95e94)
     - not run
     - 23.8 (33.6)
     - not run
   * - Attempt 3 (3810520)
     - not run
     - 24.3 (29.3)
     - 22.8 (36.7)

No attempt meets 25 ps at every corner without making another figure worse, so spice/charge_pump.spice and spice/pfd.spice are unchanged (each attempt was reverted, in 07f4f20, d14e399 and d3bc995).

Analysis
--------

Device mismatch alone is within reach of 25 ps. If each sample's three cases are first taken about their own means, the signed worst has a 3 sigma of 18.1, 23.6 and 15.5 ps at tt, ss and ff in the baseline, and 16.5, 19.9 and 13.2 ps with attempt 1. The largest single case (3 vdd/4) gives 17.5, 22.8 and 15.0 ps in the baseline.

The row is set instead by the systematic gap between the cases. In the baseline the higher window end runs 6.7 to 10.1 ps above vmid at every corner, and vmid itself moves from about 0 ps at ss to -5.5 ps at ff. Once the spreads of vmid and the higher window end reach zero from both sides, the signed worst flips between a negative vmid and a positive window end from one sample to the next, and its sigma grows well past that of either case. That is why attempt 1, which cut the window ends' sigma at every corner, raised the row at ff from 25.4 to 29.5 ps once its gap there grew from 10.1 to 13.1 ps.

The gap comes from the pump's loss of current at the window ends (icp_up_high_pct -2.5 to -2.7 % and icp_dn_low_pct -3.3 to -3.7 % at every corner). The deficit flows for the whole pulse in which both switches are on (248 to 385 ps), so by itself it is worth about 10 ps at ss. The runs show 6 to 7 ps, so other terms take part of it back. Attempt 3 cut the deficit to -2.0 % and the gap at ss from 6.0 to 4.2 ps, but the doubled drain area on the source node raised the sigma at 3 vdd/4 from 6.57 to 7.28 ps and, at ff, moved that case up by 7.3 ps. Headroom bought with width is paid for in charge sharing.

More gate area is costly everywhere it would help. Halving a Pelgrom term takes four times the area. The copy mirror would grow to 128 um² a side and add about 1 pF to pg beside the 0.8 pF hold, and a copy built of stacked units no longer matches a single unit (attempt 2 moved the nominal error by 4.4 ps). Doubling the copy's unit count keeps the match but adds 80 uA, about 0.14 mW at tt, while the pump and PFD are already 26 uW over their 0.9 mW budget (doc/failures.rst). A shorter pulse would shrink every current term at once, but the reset delay is already the coincidence gate and its driver alone, which the no-dead-zone row needs.

Meeting the row therefore needs the three cases' means brought within a few picoseconds of each other at every corner, without more capacitance on the source node. Mismatch area alone cannot do it.

Not rerun
---------

Only the pump and pump_dc benches were run, on the schematic. The loop, gain, model and tail_step benches, the spur and the extracted netlists were not rerun for any attempt, and no attempt was run at the corner crossings or with 100 samples. The gate-offset runs were made by hand in the work tree's build folder, with a script that is not part of the project.
