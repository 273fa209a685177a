Phase margin at the fast corner
===============================

The phase_margin row asks for 50 degrees at every corner, and the project's rows hold the same at the relock's boost code (phase_margin_boost) and at ff with 105 °C (phase_margin_fast_hot). With the tuning port read on the oscillating core in its loop surroundings (gain bench of 173b28f), the loop as it stood gave 50.37 degrees at ff and 49.74 at the boost code, and 49.75 and 49.87 degrees at ff with 105 °C at 1.89 and 1.71 V. At tt and ss it gave 54.6 and 56.8 degrees, and at ss with -40 °C 57.4.

At ff the low resistors and capacitors put the filter's zero at 0.89 MHz, the crossover lies at 2.6 MHz, and the tuning port (0.62 pF at once, 0.76 pF settled) with the filter's own 0.13 pF puts the third pole near 9.5 MHz. The varactors' gate bias brings 19 % of the tuning gain and of the port's charge late, with a time constant of 32 ns, and that lag alone costs 4.5 degrees (the bench's phase_margin_no_lag_deg). The sampling delay costs about 5 degrees more.

Every figure below comes from the extraction of the drawn core with the other blocks as schematics, unless a run names the schematic. The relock figures come from the logic under cocotb against the committed plant models of ``tests/cases`` with the filter and pump values scaled as stated (a scratch script around ``dratank.logic.simulate``), which reproduces the release figures exactly when nothing is scaled.

Why C1 alone can't do it
------------------------

A larger C1 lowers the zero and raises the margin by about 1.9 degrees a picofarad at ff. It also slows the relock, whose slow tail recharges C1. With C1 15 % larger the worst relock becomes 0.7855, 1.0655 and 0.6255 us at tt, ss and ff (from 0.7055, 0.9355 and 0.5655), past the specification's microsecond at ss, the held relock at tt 0.6355 us against its row's 0.6 us, and the lead of ``relock_ready`` over the settle 0.33 us at ss (from 0.24). The same C1 with R and the pump current scaled so that R C1 and Icp R stay as they are (C1 and Icp times 1.286, R divided by it) leaves the relock as it was within 10 ns (0.7155, 0.9355, 0.5755 us, held 0.5955 us at tt) and raises the margin at ff by about 3 degrees in the model. Attempts 1 and 2 build that scaling.

Attempt 1: the pump's units and switches by 1.3, R of seven segments, C1 of 37.5 um plates
------------------------------------------------------------------------------------------

The up sources and down sinks went from 26, 9 and 18 units to 34, 12 and 24 (340, 460, 580 and 700 uA), the steering switches and their gate-load twins from 28 and 5 um to 36 and 6.5 um, the dummy buffer's output device and sink by the same ratio, the filter resistor from nine 3 kOhm segments to seven, and C1's four plates from 33.02 to 37.5 um. The pump bench with 15 mismatch samples (``signoff sim signoff/dratank.toml pump --corner tt,ss,ff``, schematic) gave a nominal static phase error of -4.2, -1.6 and -14.7 ps at tt, ss and ff (-4.8, -4.8 and -13.4 before), and a 3 sigma of 27.0, 25.3 and 24.0 ps (21.8, 26.5 and 14.1 before), with mean minus 3 sigma at ff of -37.8 ps against the row's -40. The larger switches load the PFD's outputs, whose timing mismatch sets most of the spread. The 3 sigma at tt rose by 24 % and at ff by 70 %, so the change worsens the listed miss static-phase-mismatch-25ps and was left out.

Attempt 2: the pump's reference of twelve or eleven segments, R of seven segments
---------------------------------------------------------------------------------

The pump's reference resistor went from fifteen 3 kOhm segments to twelve (every code 1.25 times) or eleven (1.36 times), with the filter of attempt 1. The units carry more current through the same devices. The pump bench with 15 samples gave a 3 sigma at ss of 39.2 ps with twelve segments (mean minus 3 sigma -42.1 ps, past the row's -40) and 50.4 ps with eleven, because the sources and switches lose their compliance at the window ends. At tt and ff the 3 sigma was 18.4 and 18.7 ps with twelve segments. Left out.

Attempt 3: faster varactor gate bias, gate resistors of 10 kOhm and each bias tap held by 2 pF
----------------------------------------------------------------------------------------------

The lag comes from the varactors' gate-bias network, so the six gate resistors of the tuning groups went from about 20 to about 10 kOhm (l = 20 to 10) and each of the three bias taps got a 2 pF cap_mim_m3_1 to vss, which held the tap while the gates recharged. The drawn core grew from 37,609 to 41,343 um² and passed its LVS. Most of the late share of the tuning gain then came within 3 ns. The gain bench gave 55.6 and 57.8 degrees at tt and ss (sign-off run on the work tree after 80a260a, extraction); at ff its port reading failed its check that vtune holds within 2 % of the step, and the same record measured with 5 ns instead of 3 left out after the step gave 51.7 degrees (51.4 at the boost code) against 50.4. The filter fit of the gain and model benches then missed by 5.1 % at ff, because part of the port's capacitance recovered in about 4 ns, above the loop's band, which no single C2 follows up to 1 GHz. The model bench at tt of the same run gave a held relock of 0.6055 us, against the relock_hold row's 0.6 us, which held at 0.5955 us before: the logic's held exit on the release plant of ``tests/cases``, with that run's values put in one at a time, moved by one reference cycle with the faster lag alone (share 0.109 to 0.093, 50 to 21.5 ns), and not with the changes of R and C2. The change breaks a row that holds, and was left out.

Attempt 4: the filter's own C2 from about 100 to 20 fF
------------------------------------------------------

Read on the oscillating core, the tuning port puts 0.55 to 0.8 pF on vtune and the pump output about 30 fF more, so the filter's own plate of about 100 fF only pulled the third pole down. The plate went from 7 to 3 um a side (102 to 20 fF in an AC run of the kit's model at tt). The logic's relocks on the release plants of ``tests/cases`` with C2 82 fF smaller gave the same relock, held relock and ``relock_ready`` figures as before at every corner (0.7055, 0.9355 and 0.5655 us; held 0.5955, 0.5755 and 0.5355 us). The gain bench gave 55.9, 58.4 and 51.3 degrees at tt, ss and ff (54.8, 57.0 and 50.8 at the boost code) with bandwidths of 4.01, 3.53 and 4.33 MHz (``signoff sim signoff/dratank.toml gain --corner tt,ss,ff`` on the tree of de15dee, extraction), and 50.8 and 50.9 degrees at ff with 105 °C at 1.89 and 1.71 V and 59.0 at ss with -40 °C (``make gain-crossings`` on the same tree). The model bench of the same run gave relocks of 0.6955, 0.9255 and 0.5655 us at tt, ss and ff, held relocks of 0.5955, 0.5755 and 0.5455 us, and ``relock_ready`` 0.24, 0.24 and 0.11 us before the settle (0.27, 0.24 and 0.13 in the release run of 30abd40), with the jitter at ss at 0.62 ps and the spur at -66.3 dBc or less. The clean-clone run of ``.ci/run`` on 95737f7, which holds this change, then gave a model error of 21.2 % of the first error at ss in the loop bench (11.4 % at tt), against the model_agreement row's 20, which held at 19.4 % with the 100 fF plate (release run of 30abd40). The change breaks a row that holds, and was left out.

Where it stands
---------------

The phase margin rows stay open at ff: ``phase_margin_boost`` (49.6 degrees at the boost code) and ``phase_margin_fast_hot`` (49.6 degrees at ff with 105 °C and 1.89 V), in the clean-clone run of 1467e51 with the 100 fF plate, and 49.87 degrees at 1.71 V (``make gain-crossings`` on the tree of 173b28f). The margin is set by the ratio of the crossover, 2.6 MHz at ff, to the filter's zero and to the third pole of the port, and by the late fifth of the tuning gain. Each lever that moves it by a degree moves another row: a stronger pump with a smaller R (attempts 1 and 2) widens the pump's mismatch spread, a faster gate bias (attempt 3) shifts the held relock by one reference cycle past its row, and a smaller plate (attempt 4) takes the model's agreement with the transistor relock past its row at ss. A mend would need the model bench and the loop bench to carry the port as the gain bench reads it, or a lag network whose held relock stays inside 0.6 us, and neither was built here. Both rows are candidates for rows that may stand at a release.
