# Dratank

Dratank is a 3.2 GHz LC clock PLL for the DRAM PHY of a SKY130 memory controller. It multiplies a 100 MHz reference by 32 and clocks the command, data and strobe paths at 6400 MT/s, and it comes back from the PHY's self-refresh standby within a microsecond. The oscillator is an NMOS cross-coupled LC core whose tail current is trimmed to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL is smallest, because above that amplitude the upconverted tail noise grows faster than the carrier (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle reads the amplitude, so its own switched noise stays low (same work, section 5.11). Every analog block is a hand-written SPICE subcircuit on sky130 devices, at 1.8 V ±5 % from -40 to 105 °C, the oscillator core is drawn with klayout.db and simulated as its extraction, and the control logic is SystemVerilog, routed by the kit's stock OpenROAD flow. The datasheet, `doc/datasheet.rst`, is what you integrate from: pins, sequences, registers, performance, power, the physical views and the limits of this release.

```
            +-----+ up/dn +-------------+ vtune +----------+  outp/outn  +----------+
 ref ------>| pfd |------>| charge_pump |--+--->| vco_core |<------------| coil (pi)|
 100 MHz    +-----+       +-------------+  |    | bank,tail|------+      +----------+
               ^           vt_low/high loop_filter +---------+      |
               | fb                                  ^   ^          +--> cml_to_cmos --> clk_out 3.2 GHz
          +------------+   +-------------+   +----------+            +--> peak_detector --> amp_high
          | tspc_div16 |<--| cml_to_cmos |<--| cml_div2 |<-----------+
          +------------+   +-------------+   +----------+
 bias_gen: currents and vmid to every block; dratank_ctrl: codes, enables, lock, standby, registers
```

The project needs the sign-off command `signoff`, which is installed on the machine and which the project neither installs nor changes. It judges every configuration in `signoff/` against the locked specification tables there, and only the last line of its run says what is signed off: `SIGNOFF PASS` is signed off, and nothing else is. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`, which CI prints.

## Results

The figures below come from `signoff run signoff/dratank.toml --release` on a clean clone of commit 30abd40 with an empty HOME, on 8 cores (the release run, "the sign-off run" in the datasheet), at the three locked corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C). The gain bench's rows come from the clean-clone run of `.ci/run` on c9baa67, where the gain bench reads the tuning port on the oscillating core, and the loop bench's from that of 9a23170, where two runs serve in place of the whole transistor relock. In every bench the oscillator core is its extracted layout (capacitance only) and the other blocks are their schematics, which is what "extraction" means below; the pump bench holds no core, so its figures are schematic. Jitter, phase noise and the spur are estimates from simulated sensitivities and device noise (`.noise`), because ngspice has no periodic noise analysis. `doc/datasheet.rst` gives these rows with their margins, the figures behind them and the plots.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| band_high_edge of the drawn core, GHz | at least 3.28 | 3.516 | 3.385 | 3.657 | core of `signoff/vco_core.toml`, extraction |
| band_low_edge, GHz | at most 3.12 | 2.869 | 2.736 | 3.014 | vco, extraction |
| band_high_edge, GHz | at least 3.28 | 3.523 | 3.389 | 3.665 | vco, extraction |
| band_overlap, % | at least 30 | 68.4 | 57.6 | 74.7 | vco, extraction |
| static_phase_error (worst of vmid, vdd/4, 3 vdd/4), ps | -40 to 40 | -4.8 | -4.8 | -13.4 | pump, schematic |
| static_phase_error_mismatch, mean minus and plus 3 sigma of 15 samples, ps | -40 to 40 | -26.3 to 17.2 | -28.7 to 24.2 | -27.9 to 0.4 | pump, schematic |
| bandwidth, MHz | 2.5 to 5 | 4.03 | 3.51 | 4.28 | gain, model on the tuning port read on the oscillating core (extraction), clean-clone run of c9baa67 |
| phase_margin, degrees | at least 50 | 54.5 | 56.8 | 50.3 | gain, model on the tuning port read on the oscillating core (extraction), clean-clone run of c9baa67 |
| phase_margin_boost (project's own), degrees at the boost code 1 | at least 50 | 53.2 | 55.1 | 49.6 (open) | gain, model on the tuning port read on the oscillating core (extraction), clean-clone run of c9baa67 |
| phase_margin_fast_hot (project's own), degrees at ff with 105 °C and 1.89 V | at least 50 |  |  | 49.6 (open) | gain, model on the tuning port read on the oscillating core (extraction), clean-clone run of c9baa67 |
| jitter, 10 kHz to 50 MHz, ps rms | at most 1.5 at ss |  | 0.62 |  | model, extraction, estimated |
| oscillator_phase_noise_stretch at 1 MHz, dBc/Hz | -115 (stretch) | -114.9 | -114.3 | -109.9 | model, extraction, estimated |
| reference_spur, dBc | at most -40 | -72.5 | -82.2 | -67.0 | model, extraction, estimated |
| lock_typical and lock_corners, ps | at most 40 | 15.2 | 18.0 | 14.6 | loop, twelve cycles on transistors started in lock 20 ps off, extraction, clean-clone CI run of 9a23170 |
| model_agreement, % of the first error | at most 20 | 13.3 | 7.6 | 16.3 | loop, settling run (PFD, pump and filter on transistors, behavioural oscillator and dividers) against the model, clean-clone CI run of 9a23170 |
| power, mW | at most 36 at tt | 13.1 |  |  | loop, run started in lock, extraction, clean-clone CI run of 9a23170 |
| standby_power (project's own), µW | at most 2000 | 1218 | 1012 | 1492 | power_split, extraction |
| relock, µs, every exit | at most 1 | 0.7055 | 0.9355 | 0.5655 | model with the logic under cocotb, extraction |
| relock_hold (project's own), exits that hold vtune, µs | at most 0.6 | 0.5955 | 0.5755 | 0.5355 | model with the logic under cocotb, extraction |
| relock_ready_time (project's own), latest after the exit, µs | at most 0.8 | 0.6655 | 0.6955 | 0.6655 | model with the logic under cocotb, extraction |
| relock_ready_settled (project's own), lead of relock_ready over the settle, every exit, µs | at most 0 | 0.27 | 0.24 | 0.13 | model with the logic under cocotb, extraction |
| relock_ready_settled_hold (project's own), the same on held exits, µs | at most 0 | -0.07 | -0.09 | -0.13 | model with the logic under cocotb, extraction |
| standby_frequency (project's own), largest offset before the release, % | at most 0.05 | 0.0040 | 0.0018 | 0.0067 | model's standby-exit deck, extraction |
| standby_frequency_far (project's own), the same at the far temperature, % | at most 0.05 | 0.0068 | 0.0025 | 0.0151 | model's standby-exit deck, extraction |
| hold_drift (project's own), vtune's move over a 20 µs hold at the hotter end, mV | at most 5 | 3.79 | 3.38 | 4.28 | model's hold deck, extraction, with the varactor well estimate |
| cold_start, µs | at most 40 | 27.00 | 27.05 | 26.95 | model with the logic under cocotb, extraction |
| logic bench: failed cases, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 52, 0 |  |  | RTL under cocotb against the plant models |
| routed logic: violations, worst slack at slow and fast, ns | 0, at least 0 | 0, 0.238, 0.110 |  |  | stock OpenROAD flow |

The stretch row of oscillator phase noise is missed at every corner, by 0.1, 0.7 and 5.1 dB at tt, ss and ff; a stretch row gates nothing. At ff the tail sets it, because the trim settles at 0.82 V of swing where K_TAIL is still +1.9 MHz/mA, and the ff tail sweep puts the null at 0.63 V. The tail sweeps on the extracted core (`make tail-sweep`, `results/tail_sweep_*`) put the K_TAIL null at 0.753, 0.942 and 0.625 V at tt, ss and ff, and the set-point default stays at 0.80 V (the datasheet gives the reasons).

Every item not met or not built yet stands in `signoff/pending`, which CI prints: `relock_ready_settled`, the phase margin at ff at the boost code and at 105 °C, the peak detector's thresholds at the corner crossings, the 25 ps target for the pump's mismatch, and the CI time.

| Bench | Limit, minutes | Time a corner in the release run of 30abd40 (tt, ss, ff): wall from the first to the last file of its run folder, queue waits included, and the bench's own CPU |
|---|---|---|
| loop, characterisation, tuning lag, two short transistor runs, the settling run with behavioural oscillator and dividers, and twelve cycles on transistors started in lock | 120 | not in that run; in the clean-clone CI run of 9a23170, 34.0, 31.0 and 40.9 minutes wall (2052, 1934, 2671 CPU-s, `bench_cpu_s`), of which the settling run is 141, 135 and 142 CPU-s (`settling_cpu_s`) and the run started in lock 734, 688 and 918 CPU-s (`lock_cpu_s`) |
| model, characterisation, tuning lag, noise estimate, standby-exit and hold decks, plant runs and the logic's cold start and 40 relock exits | 110 | 19.5, 18.9 and 21.9 minutes wall (2229, 2192, 2682 CPU-s) |
| gain, pump current, filter with the idle pump, tuning curve and the tuning port on the oscillating core at the lock point | 90 | not in that run; in the clean-clone CI run of 9a23170, 12.4, 10.5 and 20.8 minutes wall, and 9.0 at ff with 105 °C (800, 838, 1025 and 723 CPU-s, of which the tuning port's two runs side by side 600, 629, 521 and 618) |
| tail_step, tail trim and five runs of a code step and back | 60 | 15.2, 15.2 and 16.3 minutes wall (552, 493, 744 CPU-s) |
| logic, 52 cocotb cases | 30 | 3.9 minutes wall, one run |
| flow, the stock OpenROAD flow on 2 cores, the corner report and the routed netlist's reset test and cold start | 60 | 11.3 minutes wall, one run (760 CPU-s, `flow_cpu_s`) |
| vco, 78 oscillator runs of 2.4 ns | 25 | 5.5, 5.3 and 6.7 minutes wall, one ngspice run each |
| power_split, each block on its own meter, running and in standby, and the standby runs at -40 and 105 °C | 20 | 1.3, 1.2 and 2.1 minutes wall for the corner, 0.2 to 0.7 for each temperature end, one ngspice run each (133, 160 and 229 CPU-s a corner with its ends, `signoff sim` on the tree of 0826511) |
| pump, each of the 16 runs a corner | 30 | under a minute wall each |
| lock_detect and retime | 30 | under a minute wall each |
| core of `signoff/vco_core.toml`, 64 oscillator runs of 2.4 ns | 30 | 2.8 minutes for the whole configuration |

The whole `.ci/run` on a clean clone of 9a23170 (empty HOME, nothing else on the machine) took 64.2 minutes wall and 399 CPU-minutes on 8 cores and passed: 387 tests, `signoff/dratank.toml` SIGNOFF OPEN with 49 of 52 spec items (`relock_ready_settled`, `phase_margin_boost` and `phase_margin_fast_hot` open, each in `signoff/pending`) and four faults caught in 524 s, and `signoff/vco_core.toml` SIGNOFF OPEN on its `tool:` row. The spec check took 3172 s. The queue recorded at most 8 ngspice runs at once, and a count of the machine's ngspice processes every second never saw more than 8. Every bench took under 40 % of its limit in that run, the loop bench at ff the most (34 %), but the run is over the 60 minutes and 240 CPU-minutes that CI aims at, and the tail_dac and filter faults took 8.7 and 6.3 minutes against 5 (`ci-time` in `signoff/pending`). Each whole transistor relock took over 30 minutes a corner, and with them the clean-clone runs of 80a260a, 95737f7, 1467e51 and c9baa67 did not end within CI's 120 minutes (155.6 minutes and 816 CPU-minutes for c9baa67); the specification's two runs now serve in their place (`doc/attempts/ci_time.rst`). A second clean-clone run, of 563288e (documents and comments changed from 9a23170), took 59.2 minutes and 371 CPU-minutes and passed alike, its spec check 2946 s and its faults 486 s. The release run of `signoff/dratank.toml` took 73.5 minutes and 437 CPU-minutes, and its four faults 633 s side by side.

## Release

Both configurations were run with `--release`, which applies the release bars (nothing may stand open), on a clean clone of commit 30abd40:

| Configuration | Verdict | Refused |
|---|---|---|
| `signoff/dratank.toml` | SIGNOFF FAIL: lock, 46 of 48 spec items and 4 of 4 faults passed | `relock_ready_settled`, open in `signoff/pending`, and `standby_power_ends`, whose standby run at tt and -40 °C met an ngspice error; the power bench's deck was mended after that run and now converges at every corner and temperature end |
| `signoff/vco_core.toml` | SIGNOFF FAIL: lock, LVS, PEX, 2 of 2 spec items and 1 of 1 fault passed | `vco_core/licon.16`, the `tool:` row of Magic's markers on the varactors, which the kit's KLayout deck does not raise |

So this release is not signed off. A row may stand at a release only where the specification's owner marks it out of reach in the locked table, and none is marked so. `signoff/pending` lists the candidates, each with three or more recorded attempts under `doc/attempts/` and its analysis: `relock_ready_settled`, `crossing-peak-detector`, `static-phase-mismatch-25ps` and `ci-time` (`bench-time` has left the list: every bench stayed under 40 % of its limit in the clean-clone CI run of 9a23170).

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
| `make gain-crossings` | the gain bench at ff with 105 °C at 1.89 and 1.71 V, and at ss with -40 °C, side by side (about 25 CPU-minutes each) |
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
| `make loop-logic` | the whole transistor loop at tt with the RTL under ngspice's `d_cosim`, one standby exit, about 53 CPU-minutes (`results/loop-logic-tt.txt`, last run on the work tree of aeed996) |

The main command, `make setup results`, took 31.7 minutes wall and 105 CPU-minutes on a fresh clone of a4035d5 with an empty HOME and nothing else running on the 8 cores, and ended with exit 0, every row at tt measured and met. In that run the whole transistor relock at tt, on one core, set its length; the loop bench's two runs that now serve in its place have not been timed in `make setup results`. A fresh clone of 24e35de took 43 minutes and 130 CPU-minutes for it.

CI needs the 8-core machine. The whole run took 399 CPU-minutes in the clean-clone run of 9a23170, so on 2 cores `make check` would take over three hours, past CI's 120 minutes.

Every deck of the command benches is a plain file under `benches/` with `.param` defaults and is listed in `signoff/dratank.toml`, so you can rerun it alone, for example `signoff sim signoff/dratank.toml osc --corner ss` or `signoff sim signoff/dratank.toml loop_deck --corner tt`. The scripts in `dratank/` pass parameters to these decks and measure their output. A command bench (gain, model, loop, tail_step) runs its independent decks side by side, one ngspice thread each, each deck in a folder of its own under the bench's run folder, and its log gives each deck's CPU time. Every deck of every bench waits in one queue of your own runs (`/tmp/dratank-decks-UID`, or `DRATANK_POOL`). A `signoff run -j N` may run N benches at once, and a command bench holds one of those N slots while its decks run in the queue, so signoff itself can run at most N less the live command benches as deck runs of its own. The queue starts a deck only while its own runs stay under the cores less the shares of the live signoff runs plus the live command benches, so signoff's decks and the queue's never run more ngspice than cores between them. Other benches' decks may run on a command bench's slot, so a bench that ends keeps its slot until the queue's runs fit without it, since signoff hands a freed slot to one of its own decks at once. `make check`, `make results` and `make plant-cases` register each signoff run's share in the queue's folder for as long as it runs, and a command bench under a signoff run that registered none (a `signoff sim` typed by hand) takes signoff's default share, all the cores, so its decks then run one at a time beside its own slot. The same holds for a command bench left alone in signoff's fault runs, whose share stays registered. Decks start by rank and then in arrival order: the transistor relocks first, because they set the sign-off's wall time, then the other decks of the loop and model benches, whose chains of rounds are the longest, then the rest. The queue counts only the runs that it started itself and never signals a process. `make check` runs `signoff/dratank.toml` and then `signoff/vco_core.toml`, each with all the cores, and prints the most ngspice runs of the queue at once and the most that signoff's own share could have added to them, which must not exceed the cores.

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
