# Dratank

Dratank is a 3.2 GHz LC clock PLL for the DRAM PHY of a SKY130 memory controller. It multiplies a 100 MHz reference by 32 and clocks the command, data and strobe paths at 6400 MT/s. The oscillator is an NMOS cross-coupled LC core whose tail current is trimmed to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL is smallest, because above that amplitude the upconverted tail noise grows faster than the carrier (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle reads the amplitude, so its own switched noise stays low (same work, section 5.11). The tail DAC switches 150 µA units into the tail at their drains, with their gates held on the bias line, so the tracking trim's code steps move the tail current by their own weight and never disturb the oscillation, and a unit out of the tail draws no current.

Every block is a hand-written SPICE subcircuit on sky130 devices, at 1.8 V ±5 % from -40 to 105 °C.

```
            +-----+ up/dn +-------------+ vtune +----------+  outp/outn  +----------+
 ref ------>| pfd |------>| charge_pump |--+--->| vco_core |<------------| coil (pi)|
 100 MHz    +-----+       +-------------+  |    | bank,tail|------+      +----------+
               ^           vt_low/high loop_filter +---------+      |
               | fb                                  ^   ^          +--> cml_to_cmos --> clk_out 3.2 GHz
          +------------+   +-------------+   +----------+            +--> peak_detector --> amp_high
          | tspc_div16 |<--| cml_to_cmos |<--| cml_div2 |<-----------+
          +------------+   +-------------+   +----------+
 bias_gen: currents and vmid to every block
```

## Results

The figures below come from the `signoff run` of `signoff/dratank.toml` that `.ci/run` made on a clean clone of commit af8806b with an empty HOME (the run that `make check` and CI make, called "the sign-off run" here), at the three locked corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C). In every bench the oscillator core is its extracted layout (capacitance only) and the other blocks are their schematics, which is what "extraction" means below. The pump bench holds no core, so its figures are schematic. Its spec check passed 44 of 46 items: `relock_ready_settled` stood in `signoff/pending`, and `model_agreement` missed at ss by 20.98 % against 20 %, which the head now lists there too. The same run of `signoff/vco_core.toml` ended `SIGNOFF OPEN` on its one `tool:` row (Magic's licon.16 markers on the varactors), and its four faults of `signoff/dratank.toml` were caught. The whole run took 91.5 minutes and 539 CPU-minutes on 8 cores and ended with exit 2 on `model_agreement`. Every failing item stands in `signoff/pending`, so the design is not signed off. The datasheet (`doc/datasheet.rst`) gives the block figures, the drawn core and the plots. Jitter and phase noise are estimates from simulated sensitivities and device noise (`.noise`), because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| band_high_edge of the drawn core, GHz | at least 3.28 | 3.516 | 3.385 | 3.657 | core of `signoff/vco_core.toml`, extraction |
| band_low_edge, GHz | at most 3.12 | 2.869 | 2.736 | 3.014 | vco, extraction |
| band_high_edge, GHz | at least 3.28 | 3.523 | 3.389 | 3.665 | vco, extraction |
| band_overlap, % | at least 30 | 68.4 | 57.6 | 74.7 | vco, extraction |
| static_phase_error (worst of vmid, vdd/4, 3 vdd/4), ps | -40 to 40 | 6.9 | 8.0 | -5.2 | pump, schematic |
| bandwidth, MHz | 2.5 to 5 | 4.00 | 3.55 | 4.28 | gain, model on extraction figures, with the varactor lag |
| phase_margin, degrees | at least 50 | 55.7 | 58.5 | 51.1 | gain, model on extraction figures, with the varactor lag |
| phase_margin_boost (project's own), degrees at the boost code 1 | at least 50 | 54.8 | 57.2 | 50.8 | gain, model on extraction figures, with the varactor lag |
| jitter, 10 kHz to 50 MHz, ps rms | at most 1.5 at ss |  | 0.62 |  | model, extraction, estimated |
| oscillator_phase_noise_stretch at 1 MHz, dBc/Hz | -115 (stretch) | -114.9 | -114.3 | -109.9 | model, extraction, estimated |
| reference_spur, dBc | at most -40 | -76.9 | -83.4 | -68.7 | model, extraction |
| lock_typical and lock_corners, ps | at most 40 | 2.8 | 1.9 | 5.9 | loop, extraction |
| model_agreement, % of the first error | at most 20 | 12.0 | 21.0 | 15.7 | loop, extraction against model |
| power, mW | at most 36 at tt | 13.1 |  |  | loop, extraction |
| relock, µs, every exit | at most 1 | 0.7055 | 0.9355 | 0.5655 | model with the logic under cocotb, extraction |
| relock_hold (project's own), exits that hold vtune, µs | at most 0.6 | 0.5955 | 0.5755 | 0.5355 | model with the logic under cocotb, extraction |
| relock_ready_time (project's own), latest after the exit, µs | at most 0.8 | 0.6655 | 0.6955 | 0.6655 | model with the logic under cocotb, extraction |
| relock_ready_settled (project's own), lead of relock_ready over the settle, every exit, µs | at most 0 | 0.27 | 0.24 | 0.13 | model with the logic under cocotb, extraction |
| relock_ready_settled_hold (project's own), the same on held exits, µs | at most 0 | -0.07 | -0.09 | -0.13 | model with the logic under cocotb, extraction |
| standby_frequency (project's own), largest offset before the release, % | at most 0.05 | 0.0048 | 0.0012 | 0.0062 | model's standby-exit deck, extraction |
| standby_frequency_far (project's own), the same at the far temperature, % | at most 0.05 | 0.0069 | 0.0027 | 0.0155 | model's standby-exit deck, extraction |
| hold_drift (project's own), vtune's move over a 20 µs hold at the hotter end, mV | at most 5 | 3.79 | 3.38 | 4.28 | model's hold deck, extraction, with the varactor well estimate |
| cold_start, µs | at most 40 | 27.00 | 27.05 | 26.95 | model with the logic under cocotb, extraction |

The bandwidth and phase margin rows come from the gain bench, which measures the pump current against vout, the filter and the tuning curve at the corner's own lock point in a few minutes, and runs the same sampled model as the model bench. The oscillator, vco and core benches hold vtune on the loop filter (an estimate of it in the core bench) rather than on a source, because the filter's ripple capacitor takes part of the tank's second harmonic through the varactors, and an ideal source on vtune ran the oscillator about 0.13 % fast and its swing 12 % low (`doc/failures.rst`). K_VCO at the lock point is 83, 81, 84 MHz/V, and the loop gain Icp R K_VCO 1.18, 1.11, 1.22 times the plan's 472 MHz at tt, ss and ff.

The stretch row of oscillator phase noise is missed at every corner in the run of af8806b, by 0.1, 0.7 and 5.1 dB at tt, ss and ff. A stretch row gates nothing.

The model meets model_agreement at every corner in the clean-clone run of 8b6125a: 13.7, 17.5 and 17.1 % of the first error at tt, ss and ff, against 18.7, 24.2 and 22.5 % in that of aeed996. About a tenth of the tuning gain reaches the tank through the varactors' coupling and bias network with a lag of 33 to 63 ns, and the model now carries it, measured at each corner by `benches/vtune_step.sp`. Its tuning curve agrees with the loop deck's own free-running oscillator within 0.05 %, and the largest difference left lies in the first boosted cycles, where the pump delivers less charge than its DC curves give. Four attempts are recorded in `doc/attempts/model_agreement_extracted.rst`.

The loop bench runs the whole loop on transistors as a relock after a short standby. The band and tail codes are held, the bias is on and the oscillator is off (`en_vco` low), and vtune and C1 start where the deck's own loop settles, because the logic holds vtune on the filter through a short standby with the preset open. That voltage lies above the characterised lock voltage (`vtune_lock_v`), since the deck's 6 ps step slows the tank by about 0.12 %, and it is taken from the tuning curve slowed by that share (about 50 mV higher at ss). The deck replays the logic's own exit: `vco_en` rises first, `div_rstb` rises one cycle before the release, the divider's retiming flop passes it on the next rising reference edge, and on that edge the PFD and pump are enabled, the pump at the boost code 1 until the boost ends and then at the default code 0. The PFD's first pair is the next reference edge and the divider's first rising edge, a whole period after the release, so the reference's duty cycle does not enter. The enable's lead and the boost's length come from the RTL under cocotb against the corner's committed plant model (the `exit_sequence` case). `vco_en` is registered on the rising reference edge 10 cycles before the release: the 8 wake cycles, the cycle in which the state changes, and `div_rstb`'s cycle before the retiming flop's edge. Every source reaches its pin after the routed logic's slow delay through a kit-device driver, so the enable leads the release by 100 ns less that delay (97.4 ns with the committed 2.65 ns). The oscillator starts from a kick of about its settled tank charge at the enable, so its edges follow the enable exactly. A short run of the deck to just past the release gives the divider clock's edges, and the enable is then moved earlier by less than one divider clock period, with the release kept on its reference edge, so that the retimed release comes 250 ps ahead of a rising divider clock edge and the synchroniser samples at once. With the counter's preload this shortest wait gives the largest start error. The run lasts until the model, started at that voltage with the guessed start error of either sign, holds within 25 ps of zero, and 14 cycles more, or until twelve cycles past the end of the boost and the ready count if that is later, so the last ten edges are read at the default code and `lock_detect`'s `near` is counted after the boost (`near_cycles_after_boost`, at least 8). The model starts from the same first error and the same voltages on C1 and vtune, with the same boost, and its tuning curve is slowed by the trapezoidal rule's error at the loop deck's steps (0.106 to 0.121 %). `loop_run_ns` is the simulated length after the release and `loop_cpu_s` the CPU time of that run. The deck's defaults run by hand (`signoff sim signoff/dratank.toml loop_deck --corner tt`), and `--at vtune_hold=0` presets vtune to vmid until the release instead.

In the clean-clone run of af8806b the loop bench started from standby at each corner, with the release on the rising reference edge, a 50-cycle boost at code 1 and vtune and C1 at the deck's own lock voltage. The lock error over the last ten edges fell to 2.8, 1.9 and 5.9 ps at tt, ss and ff. The model follows the transistors within 11.96 and 15.73 % of the first error at tt and ff, and misses at ss by 20.98 % against the row's 20 % (`model_agreement` in `signoff/pending`). Each transistor run now lasts 0.773 µs after the release, because the rows read the last ten edges and the count of `near` after the 50-cycle boost, and took 3014, 2946 and 3492 CPU-s against 2048 to 2198 CPU-s for the shorter runs of 073bc5b.

The table below holds the loop bench of the clean-clone run of af8806b at each corner (extraction). The relock times are to within 20 ps of each run's own final error, counted from the release.

| Loop figure | tt | ss | ff |
|---|---|---|---|
| First phase error, ps | -492 | +343 | -624 |
| Synchroniser wait, ps | 153 | 129 | 172 |
| vtune and C1 at the start, V | 1.007 | 0.806 | 0.977 |
| Relock to within 20 ps of the final error after the release, transistors, µs | 0.440 | 0.300 | 0.350 |
| Relock, model, µs | 0.360 | 0.320 | 0.340 |
| Model error, % of the first error | 12.0 | 21.0 | 15.7 |
| Settled error on transistors at the default code, ps | -0.8 | +1.1 | -5.2 |
| Largest error over the last ten edges, ps | 2.8 | 1.9 | 5.9 |
| Cycles of `near` after the boost | 26 | 26 | 26 |
| Free-running frequency before the release against the slowed model, % | -0.055 | -0.054 | -0.058 |
| Loop power, mW | 13.1 | 13.4 | 13.3 |
| Run after the release, ns, and CPU of the transistor run, s | 773, 3014 | 773, 2946 | 773, 3492 |

| Model figure | tt | ss | ff |
|---|---|---|---|
| Phase margin at the boost code 1, degrees (model, with the varactor lag, clean-clone run of af8806b) | 54.8 | 57.2 | 50.8 |
| Loop gain Icp R K_VCO against the plan's 472 MHz | 1.18 | 1.07 | 1.22 |
| Supply pushing at the lock point, MHz/V | -62.6 | -54.6 | -55.2 |
| Jitter of 1 mV rms of white supply noise through the pushing, ps rms (not random jitter) | 0.42 | 0.38 | 0.37 |

The tail trim settles at codes 22, 27, 18 at tt, ss and ff, with 65, 57, 71 % of the codes to spare, and K_TAIL at the trimmed codes is +0.32, -0.38, +1.91 MHz/mA (model bench of the clean-clone run of 8b6125a). The tail sweep at tt in `results/` predates the present DAC and still holds vtune on a source. Units that leave the tail are cut at their drains, bits 0 to 2 are binary units with drain switches and bits 3 to 5 are decoded in the core into seven segments of 8 units. The tail_step bench steps the code from 15 to 16, 23 to 24, 31 to 32 and from the trimmed code to one above and one below, and back, with the divider chain and detector running: the swing never falls below 99.4 % of its settled value, the divider period moves by at most 2.6 ps and no divider edge is missing (clean-clone run of 8b6125a). A step of one unit kicks the bias line by 2.0 to 2.6 mV at tt and the worst carry (15 to 16) by 13.0 mV. The core takes 7.0, 8.0 and 6.2 mW and the loop 13.1, 13.4 and 13.3 mW at tt, ss and ff, against 24.8 mW at tt with the dump.

Every item not met or not built yet stands in `signoff/pending`, which CI prints.

| Bench | Limit, minutes | Time a corner in the clean-clone run of 073bc5b (tt, ss, ff), wall from the bench's start to its end with queue waits included, and the bench's own CPU |
|---|---|---|
| loop, characterisation, tuning lag and the transistor relock | 120 | 50.6, 47.3 and 49.7 minutes wall (2771, 2614, 2933 CPU-s, `bench_cpu_s`), of which the transistor run is 2198, 2063, 2048 CPU-s (`loop_cpu_s`) for runs to 0.767, 0.777 and 0.617 us |
| model, characterisation, tuning lag, noise estimate, plant runs and the logic's cold start and relock | 110 | 19.1, 18.1 and 25.4 minutes wall (2113, 2104, 2376 CPU-s) |
| gain, pump current, filter, tuning curve and tuning lag at the lock point | 45 | 18.6, 18.2 and 21.9 minutes wall (441, 399, 598 CPU-s), most of it waiting in the queue |
| tail_step, tail trim and five runs of a code step and back | 60 | 8.7, 6.8 and 19.6 minutes wall (465, 449, 823 CPU-s) |
| logic, 50 cocotb cases | 30 | 3.3 minutes wall, one run (162 CPU-s) |
| flow, the stock OpenROAD flow on 2 cores, the corner report and the routed netlist's reset test and cold start | 60 | 13.4 minutes wall under the run's load, one run (1013 CPU-s, `flow_cpu_s`) |
| vco, 78 oscillator runs of 2.4 ns | 25 | 5.5, 5.2 and 7.4 minutes wall, one ngspice run each |
| pump, each of the 16 runs a corner | 30 | under a minute wall each |
| power_split, each block on its own supply meter, two standby runs and 40 ns of the running loop, and the standby runs alone at -40 and 105 °C | 20 | 133, 160 and 229 CPU-s at tt, ss and ff for the corner and its two temperature ends, one ngspice run at a time (`signoff sim` on the tree of 0826511, not yet in a clean-clone run); the run with the loop takes 75 to 115 CPU-s and each standby run at a temperature end 20 to 30 CPU-s |
| core of `signoff/vco_core.toml`, 64 oscillator runs of 2.4 ns | 30 | 2.1, 2.2 and 2.4 minutes wall |

The whole `.ci/run` on a clean clone of commit 073bc5b (empty HOME), with nothing else running on the machine, took 63.9 minutes wall and 396 CPU-minutes on 8 cores and ended with 311 tests passing, `signoff/dratank.toml` SIGNOFF PASS (39 of 39 spec items, four faults caught in 8.0 minutes side by side) and `signoff/vco_core.toml` SIGNOFF OPEN on its `tool:` row, with every figure equal to that of the run of 8b6125a in the table above. The queue recorded at most 8 ngspice runs of its own at once and at most 8 with signoff's share beside them, and a count of the clone's ngspice processes every second never saw more than 8. The loop bench starts first at every corner, its relocks 11 to 13 minutes in, and the benches ended 53.5 minutes in with the model bench at ff. The run is over the 60 minutes and 240 CPU-minutes that CI aims at, the loop and gain benches take 39 to 49 % of their limits and the filter fault 8 minutes, so `ci-time` and `bench-time` stay in `signoff/pending` (`doc/attempts/ci_time.rst` has every bench and fault of the run). Earlier clean-clone runs took 88.3 minutes and 447 CPU-minutes (82cef43, on the same machine), 121.7 minutes and 722 CPU-minutes (8b6125a), 93.5 and 527 (aeed996), 66 and 384 (fa4efb4) and 55 and 321 (caab815), the last two before the far-temperature decks existed.

## Control logic

`rtl/dratank_ctrl.sv` calibrates and supervises the loop on the reference clock: bias wait, tail trim, nearest-band search, lock on the accumulated edge difference, tracking trim, standby and an APB register block (`doc/datasheet.rst` has the ports, registers and the timing of the exit). After a cold start the PHY waits for `locked`. After a standby it waits for `relock_ready`, which rises once `lock_detect` has reported the phase inside its window for READY_COUNT consecutive cycles (8), with both window comparators clear and no edge difference, counted through the boost, and once the boost and its three-cycle trail are over. A standby of up to 20 µs keeps the preset open, so the filter holds vtune where the loop left it, and its exit runs the whole boost (BOOST cycles, 50, at pump code 1). A longer standby presets vtune to vmid, since leakage may have moved it, and its exit runs no boost. A relock that has not qualified 98 cycles after the logic sees the exit raises `lol`, and `relock_ready` then stays low until the next standby. BOOST (up to 50) and READY_COUNT (8 to 16) are limited when written so that `relock_ready` rises within 0.9 µs even with both at their limits, and no legal value can force `lol`. A standby exit with the rail flag set recalibrates: no time-out, no `lol`, and `relock_ready` rises with `locked`. A cold start clears the flag.

The relock and cold start rows come from the model bench, which writes a plant model of its corner (band table, tuning curve, swing against tail code, detector, window and lock thresholds, pump curves, filter, wake and divider delays, the retiming flop's delay, and each of these again at the far end of the temperature range) and runs the RTL against it under cocotb and Icarus. The divider's start does not depend on the routed logic's delay, because the retiming flop beside the divider starts it 86 to 145 ps after a rising reference edge (`retime` bench, schematic), and its output, high in reset, first rises a whole period later. The divider's counter starts 2 counts into its cycle, which takes 1.25 ns off its first period. The model runs 40 standby exits a corner: a 2 µs standby that holds vtune and a 21 µs one that presets it, at the calibration temperature and at the far end of the range, at 45 and 55 % reference duty cycle and five synchroniser waits from 0 to 625 ps. A held exit starts with vtune moved by the hold deck's largest leakage over 20 µs. `relock` is the worst of all 40, `relock_hold` the worst of the held exits. The figures in the table below come from the model bench of the clean-clone run of af8806b at each corner on the extracted core. `make plant-cases` on the tree of 3e206ab wrote the plant models committed in `tests/cases/`, with the 63-cycle boost of that tree.

| Model bench figure | tt | ss | ff |
|---|---|---|---|
| Relock, every exit, us | 0.7055 | 0.9355 | 0.5655 |
| Relock after a held standby, us | 0.5955 | 0.5755 | 0.5355 |
| Relock after a preset standby, us | 0.7055 | 0.9355 | 0.5655 |
| Relock at the far temperature, us | 0.6855 | 0.9255 | 0.5555 |
| `relock_ready`, latest, us | 0.6655 | 0.6955 | 0.6655 |
| `relock_ready`, earliest, us | 0.2345 | 0.5645 | 0.3245 |
| `relock_ready` less the settle, held exits, largest, us | -0.07 | -0.09 | -0.13 |
| `relock_ready` less the settle, preset exits, largest, us | +0.27 | +0.24 | +0.13 |
| Start error of the worst relock, ps | -641 | -392 | -793 |
| vtune's drift over the 20 us hold, mV | 3.79 | 3.38 | 4.28 |
| Retiming flop's delay (retime deck), ps | 109.5 | 144.6 | 85.5 |
| Oscillator settled after `vco_en` (standby-exit deck), ns, calibration and far temperature | 45.5, 45.1 | 53.2, 54.6 | 38.5, 34.4 |
| Largest frequency offset before the release (standby-exit deck), %, calibration and far temperature | 0.0048, 0.0069 | 0.0012, 0.0027 | 0.0062, 0.0155 |
| Divider first edge after its fourteenth clock edge, ns, calibration and far temperature | 0.480, 0.499 | 0.673, 0.630 | 0.357, 0.388 |
| Pump wake after `cp_en` (standby-exit deck's copy), ns | 9.8 | 9.8 | 9.8 |
| Band frequency change over the range with the codes held, % | +0.144 | -0.257 | +0.259 |
| Swing time constant after a tail step (plant), ns | 0.88 | 0.69 | 0.68 |
| Swing change over the range at the held tail code, % | +9.5 | -20.5 | +25.4 |

The logic bench (`signoff sim signoff/dratank.toml logic`) runs 52 cases against the three plant models: cold start at each corner, and with both overrides set, the target within a tenth of a step of seven trial bands (both sides), a set point and a target out of reach (CAL_FAIL with the codes parked), a loop railed 0.2 % off frequency (never locked, `lol` raised), loss of lock and recovery, standby and relock with the enable order, the boost and `relock_ready` after READY_COUNT cycles of `near`, the floors and limits of LOCK_COUNT, BOOST and READY_COUNT (with both at their limits and `near` held off through the boost, no `lol`), a slip before and after `relock_ready`, a relock that never qualifies (`lol` within 1 µs), a relock railed 0.1 % off (never `relock_ready`), a relock at the far temperature at each corner, a standby exit with the rail flag set (a recalibration with no `lol` and `relock_ready` with `locked`, and a cold start that clears the flag), standbys shorter and longer than the hold, `enable` dropped in each state, standby and reset with the pump and divider stopping no later than the oscillator, a temperature ramp across the whole range in lock, a swing drift of several codes each way, registers, and the reset test. All 52 pass against the plant models of `make plant-cases` (186 CPU-s, `python3 -m dratank.logic` during design). The plant's swing follows a tail step with the time constant that its model bench measured on a step from the trimmed code to the code above.

`make loop-logic` runs the whole loop at tt with the RTL itself under ngspice's `d_cosim` (built with Verilator), from reset through a short register sequence with both overrides into lock, standby and the exit, and writes its figures to `results/loop-logic-tt.txt`. It takes 53 CPU-minutes on one thread, so it is not part of CI. Its run of this commit's logic and netlist relocked on transistors 0.298 µs after `standby` fell, ended the boost at 0.396 µs and raised `relock_ready` at 0.501 µs, with no `lol` and a lock error of 24.3 ps over the last ten edges (`results/loop-logic-tt.txt`, extraction of the core with the other blocks' schematics). A first run on an intermediate state of the logic and the top level, where the divider's release was not yet retimed, did not relock. Neither run has the rising-edge release or the hold of vtune through a standby, and `make loop-logic` has not been rerun since.

## Setting up and running

You need the `chip` machine image (ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11, Magic and Netgen, OpenROAD and Yosys with the stock OpenROAD flow under `$FLOW_HOME`, and KLayout's Python module in `$PYTHON_EXE`) and the sign-off command `signoff`, which the project does not install or change. Only a run of `signoff run` that ends with the line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, draws the oscillator core, runs the loop, model, vco, pump, gain, tail_step, logic and flow benches at the typical corner side by side in one `signoff sim` (about 32 minutes on 8 cores, see below), which prints each bench as it ends, writes its log to `results/benches-tt.txt` and the plots to `results/`, and lists every row with its figure. A row left unmeasured must stand in `signoff/pending`, and any other (a failed simulation) fails the command. |
| `make setup check` | installs the Python packages and runs the tests: pytest, then draws the oscillator core and runs the whole `signoff run` of every configuration in `signoff/` over every corner, `signoff/dratank.toml` for the whole PLL and then `signoff/vco_core.toml` for the drawn core (see the timing below) |

`.ci/run` installs `make`, `ngspice` and `iverilog` with apt and KLayout's Python module with pip where they are missing, stops with a message when `signoff`, OpenROAD, Yosys or the stock flow is missing (nothing here can install them), and then runs `make setup check`.

Longer runs are make targets whose results are committed in `results/` (see `results/README.md`):

| Target | What it runs |
|---|---|
| `make tail-sweep CORNER=tt` | the 64-code tail sweep at one corner |
| `make blocks` | the divider, bias, peak detector and pump benches at every corner |
| `make crossings` | the bias, divider and peak detector benches at the four corner crossings of `corners/crossings.toml` |
| `make pump-mismatch` | 100 mismatch samples of the pump bench at ss |
| `make phase-noise` | the model bench at ss, with the phase noise plot by source |
| `make plant-cases` | the model bench at every corner, writing the plant models of the logic bench to `tests/cases/` |
| `make logic` | the logic bench alone |
| `make flow` | the stock OpenROAD flow on the logic, into `build/flow` (about 10 minutes on 2 cores) |
| `make logic-delays` | the routed enables' delays at slow and fast from that run, into `tests/cases/logic_delays.json`, which the relock model reads |
| `make flow-png` | the picture `doc/dratank_ctrl_layout.png` of the routed logic |
| `make layout` | draws the oscillator core into `build/layout/vco_core.gds` (never committed) |
| `make layout-png` | draws the layout picture `doc/vco_core_layout.png` from that GDS |
| `make core CORNER=ss` | the core bench of the drawn core at one corner |

The main command, `make setup results`, took 31.7 minutes wall and 105 CPU-minutes on a fresh clone of a4035d5 with an empty HOME and nothing else running on the 8 cores, and ended with exit 0, every row at tt measured and met. The transistor relock at tt on one core sets its length. A fresh clone of 24e35de took 43 minutes and 130 CPU-minutes for it.

CI needs the 8-core machine. The three transistor relocks alone take about 105 CPU-minutes and the whole run about 400 CPU-minutes, so on 2 cores `make check` would take well over two hours, past CI's limit of 120 minutes.

Every deck of the command benches is a plain file under `benches/` with `.param` defaults and is listed in `signoff/dratank.toml`, so you can rerun it alone, for example `signoff sim signoff/dratank.toml osc --corner ss` or `signoff sim signoff/dratank.toml loop_deck --corner tt`. The scripts in `dratank/` pass parameters to these decks and measure their output. A command bench (gain, model, loop, tail_step) runs its independent decks side by side, one ngspice thread each, each deck in a folder of its own under the bench's run folder, and its log gives each deck's CPU time. Every deck of every bench waits in one queue of your own runs (`/tmp/dratank-decks-UID`, or `DRATANK_POOL`). A `signoff run -j N` may run N benches at once, and a command bench holds one of those N slots while its decks run in the queue, so signoff itself can run at most N less the live command benches as deck runs of its own. The queue starts a deck only while its own runs stay under the cores less the shares of the live signoff runs plus the live command benches, so signoff's decks and the queue's never run more ngspice than cores between them. Other benches' decks may run on a command bench's slot, so a bench that ends keeps its slot until the queue's runs fit without it, since signoff hands a freed slot to one of its own decks at once. `make check`, `make results` and `make plant-cases` register each signoff run's share in the queue's folder for as long as it runs, and a command bench under a signoff run that registered none (a `signoff sim` typed by hand) takes signoff's default share, all the cores, so its decks then run one at a time beside its own slot. Decks start by rank and then in arrival order: the transistor relocks first, because they set the sign-off's wall time, then the other decks of the loop and model benches, whose chains of rounds are the longest, then the rest. The queue counts only the runs that it started itself and never signals a process. `make check` runs `signoff/dratank.toml` and then `signoff/vco_core.toml`, each with all the cores, and prints the most ngspice runs of the queue at once and the most that signoff's own share could have added to them, which must not exceed the cores.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `dratank.spice`, the top level of the loop |
| `benches/` | ngspice decks of the benches, and `clock_driver.spice`, the one clock and enable driver |
| `dratank/` | measurements, the sampled loop model, the deck runner (`decks.py`), the bench scripts and the wiring report of an extraction |
| `signoff/` | the two configurations, the locked specification tables and the pending list |
| `layout/` | the klayout.db script that draws the oscillator core, and the script of its picture |
| `rtl/` | the control logic |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for the logic, and its corner report script |
| `tests/` | pytest tests of the measurements and the model, the plant models of the logic bench in `tests/cases/`, and the planted faults in `tests/faults/` |
| `corners/` | the corner crossings, run outside CI |
| `doc/` | datasheet, design review, failures and attempts |
| `results/` | committed results of the make targets |
