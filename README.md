# Dratank

Dratank is a 3.2 GHz LC clock PLL for the DRAM PHY of a SKY130 memory controller. It multiplies a 100 MHz reference by 32 and clocks the command, data and strobe paths at 6400 MT/s. The oscillator is an NMOS cross-coupled LC core whose tail current is trimmed to the amplitude where the tail sensitivity K_TAIL = df/dI_TAIL is smallest, because above that amplitude the upconverted tail noise grows faster than the carrier (On the Development of Fully-Integrated LC-Tuned VCOs for Wireless Applications, sections 4.5 to 4.7). A source-follower rectifier that conducts most of the cycle reads the amplitude, so its own switched noise stays low (same work, section 5.11).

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

The figures below come from one whole `signoff run` of each configuration, made by `.ci/run` on a clean clone of commit 0a71ddf (the run that `make check` and CI make, called "the sign-off run" here), at the three locked corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C). In every bench the oscillator core is its extracted layout (capacitance only) and the other blocks are their schematics, which is what "extraction" means below. The pump bench holds no core, so its figures are schematic. `signoff/dratank.toml` ended `SIGNOFF OPEN` with the flow rows and model_agreement open, and `signoff/vco_core.toml` ended `SIGNOFF OPEN` with Magic's licon.16 markers open. Every failing item stands in `signoff/pending`, so the design is not signed off. The datasheet (`doc/datasheet.rst`) gives the block figures, the drawn core and the plots. Jitter and phase noise are estimates from simulated sensitivities and device noise (`.noise`), because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| band_high_edge of the drawn core, GHz | at least 3.28 | 3.520 | 3.386 | 3.664 | core of `signoff/vco_core.toml`, extraction |
| band_low_edge, GHz | at most 3.12 | 2.871 | 2.736 | 3.023 | vco, extraction |
| band_high_edge, GHz | at least 3.28 | 3.524 | 3.389 | 3.669 | vco, extraction |
| band_overlap, % | at least 30 | 63.3 | 55.9 | 68.3 | vco, extraction |
| static_phase_error (worst of vmid, vdd/4, 3 vdd/4), ps | -40 to 40 | 6.9 | 8.0 | -5.2 | pump, schematic |
| static_phase_error_mismatch (mean ± 3σ, 15 samples), ps | -40 to 40 | -21.2 to 28.8 | -20.9 to 32.9 | -24.0 to 26.8 | pump, schematic |
| bandwidth, MHz | 2.5 to 5 | 3.68 | 3.40 | 3.60 | model, extraction |
| phase_margin, degrees | at least 50 | 54.6 | 56.2 | 51.7 | model, extraction |
| jitter, 10 kHz to 50 MHz, ps rms | at most 1.5 at ss | 0.43 | 0.47 | 0.41 | model, extraction, estimated |
| jitter_stretch, ps rms | 1.2 at ss (stretch) | | 0.47 | | model, extraction, estimated |
| oscillator_phase_noise_stretch at 1 MHz, dBc/Hz | -115 (stretch) | -113.8 | -111.8 | -113.1 | model, extraction, estimated |
| reference_spur, dBc | at most -40 | -81.2 | -87.2 | -74.8 | model, extraction |
| lock_typical and lock_corners, ps | at most 40 | 5.8 | 11.1 | 4.4 | loop, extraction |
| model_agreement, % of the first error | at most 20 | 20.7 (missed) | 14.4 | 28.6 (missed) | loop, extraction against model |
| power, mW | at most 36 at tt | 13.7 | 14.1 | 14.2 | loop, extraction |
| relock, µs | at most 1 | 0.795 | 0.945 | 0.595 | model with the logic under cocotb, extraction |
| cold_start, µs | at most 40 | 26.47 | 26.47 | 26.47 | model with the logic under cocotb, extraction |
| logic_bench, failed cases | 0 | 0 | | | logic bench, RTL against the plant models |
| logic_cases | at least 6 | 26 | | | logic bench |
| logic_reset, unknown outputs | 0 | 0 | | | logic bench |
| flow rows | | pending | | | the OpenROAD flow is not built yet |

The stretch row of oscillator phase noise misses at every corner, by 3.2 dB at ss. On the extraction the trimmed codes sit farther from the K_TAIL null (-0.80, -1.02 and -1.17 MHz/mA against +0.17, -0.57 and -0.19 on the schematic), so the tail's share grew. A stretch row gates nothing.

The model misses the transistor relock by 20.7 % at tt and 28.6 % at ff on the extraction, against 12.3 and 13.8 % on the schematic. The transistor loop settles 69, 37 and 178 mV higher in vtune than the model's lock voltage at tt, ss and ff. The loop deck's 6 ps step, whose trapezoidal error runs the oscillator about 0.12 % slow, accounts for about 55 mV of that, and the rest is not isolated (`doc/attempts/model_agreement_extracted.rst`).

The loop bench runs the whole loop on transistors as a relock from standby starts. The band and tail codes are held, vtune is preset at vmid and released, and on one falling reference edge the divider is released and the PFD and pump are enabled, the pump at its highest code (523 µA at tt) for 96 reference cycles and then at the default code 0 (260 µA). The release comes just after a rising edge of the divider clock, so the divider's synchroniser waits about a whole period. Sources in the deck drive these enables through kit-device drivers until the logic exists. The run stops a tenth past the model's relock and twelve cycles more, which is before the boost ends at every corner, so the lock at the default code after the boost is seen in the model only. The model starts from the same first error with vtune at vmid and the same pump codes.

| Loop figure | tt | ss | ff |
|---|---|---|---|
| First phase error, ps | 1220 | 1367 | 1107 |
| Synchroniser wait, ps | 494 | 473 | 507 |
| Relock to within 20 ps of the final error, transistors, µs | 0.275 | 0.595 | 0.265 |
| Relock, model, µs | 0.395 | 0.625 | 0.395 |
| Settled error on transistors, ps | -4.8 | -9.0 | -3.4 |
| Phase margin at the highest pump code, degrees (model) | 49.4 | 49.2 | 50.5 |
| Loop gain Icp R K_VCO against the plan's 472 MHz | 1.06 | 1.00 | 1.01 |
| Supply pushing at the lock point, MHz/V | -57.9 | -53.1 | -38.4 |
| Jitter of 1 mV rms of white supply noise through the pushing, ps rms (not random jitter) | 0.41 | 0.39 | 0.28 |

The tail trim settles at code 23 (tt), 29 (ss) and 19 (ff), with 63, 54 and 70 % of the codes to spare. On the extraction the tail sweep at tt puts the smallest K_TAIL, 0.77 MHz/mA, at code 22 (3.90 mA, 0.770 V peak differential), just below the set point of detector code 5 (0.80 V), and K_TAIL at the trimmed codes is -0.80, -1.02 and -1.17 MHz/mA (tail sweep in `results/`; the ss and ff sweeps there are from the schematic of the earlier core).

Every item not met or not built yet stands in `signoff/pending`, which CI prints.

| Bench | Limit, minutes | Time a corner in the sign-off run (tt, ss, ff) |
|---|---|---|
| loop, characterisation and the transistor relock | 110 | 35, 47 and 43 minutes wall (2114, 2875 and 2608 CPU-s, `bench_cpu_s`), of which the transistor run is 1634, 2362 and 1903 CPU-s (`loop_cpu_s`) |
| model, characterisation, model, noise estimate, plant runs and the logic's cold start and relock | 45 | 21, 20 and 25 minutes wall (1265, 1208 and 1554 CPU-s, `bench_cpu_s`), of which the standby-exit deck is 369, 351 and 326 CPU-s |
| logic, 26 cocotb cases | 30 | 128 CPU-s, one run |
| vco, 78 oscillator runs of 2.4 ns | 15 | 6.2, 6.2 and 7.4 minutes wall |
| pump, each of the 16 runs a corner | 30 | 38 to 44 s wall |
| core of `signoff/vco_core.toml`, 64 oscillator runs of 2.4 ns | 30 | about 3 minutes wall |

The whole `.ci/run` on a clean clone of commit 0a71ddf took 95 minutes wall and 308 CPU-minutes on 8 cores, and ended with pytest passing and both configurations `SIGNOFF OPEN`: 54 minutes for the benches of `signoff/dratank.toml` at every corner, then 37 minutes for its three planted faults, then about 4 minutes for `signoff/vco_core.toml` with its layout fault. That is far over the 30 minutes that CI aims at (`ci-time` in `signoff/pending`). With the extracted core the model bench, the vco bench and the loop bench at ss run past 40 % of their limits (`bench-time`).

## Control logic

`rtl/dratank_ctrl.sv` calibrates and supervises the loop on the reference clock: bias wait, tail trim, nearest-band search, lock on the accumulated edge difference, tracking trim, standby and an APB register block (`doc/datasheet.rst` has the ports, registers and timing). After a cold start the PHY waits for `locked`. After a standby it waits for `relock_ready`, which rises 84 reference cycles after the divider and pump restart, 0.985 µs after `standby` falls.

The relock and cold start rows come from the model bench, which writes a plant model of its corner (band table, tuning curve, swing against tail code, detector and window thresholds, pump curves, filter, the drift of band and swing at the far end of the temperature range, and the standby-exit settling times) and runs the RTL against it under cocotb and Icarus. The relock is the worst of twelve standby exits: six synchroniser waits from 0 to 625 ps, at the calibration temperature and after the temperature has crossed the whole range with the codes held. The figures in the table above come from `make plant-cases` (the model bench at each corner, schematic blocks), whose plant models are committed in `tests/cases/`.

| Model bench figure | tt | ss | ff |
|---|---|---|---|
| Relock at the calibration temperature, µs | 0.695 | 0.955 | 0.615 |
| Relock after the range, µs | 0.705 | 0.945 | 0.615 |
| Pump enable after the exit, µs | 0.155 | 0.155 | 0.155 |
| Oscillator settled after `vco_en` (standby-exit deck), ns | 74.9 | 119.7 | 52.2 |
| Divider first edge after its sampling edge, ns | 0.492 | 0.685 | 0.370 |
| First pump pulse's charge against the steady one, % | 99.1 | 100.3 | 100.2 |
| Band frequency change over the range with the codes held, % | +0.049 | -0.043 | +0.061 |
| Swing change over the range at the held tail code, % | +10.4 | -20.7 | +27.9 |

The logic bench (`signoff sim signoff/dratank.toml logic`) runs 26 cases against the three plant models: cold start at each corner, the target within a tenth of a step of seven trial bands (both sides), a set point and a target out of reach (CAL_FAIL with the codes parked), a loop railed 0.2 % off frequency (never locked, `lol` raised), loss of lock and recovery, standby and relock with the enable order and `relock_ready`, a temperature ramp across the whole range in lock, a swing drift of several codes each way, registers, and the reset test. All 26 pass (127 CPU-s).

The transistor loop bench still drives the standby exit by sources. A run of the loop deck with the logic under `d_cosim` at tt gave a relock of 0.650 µs on transistors against 0.560 µs in the model and a model error of 55 %, at twice the CPU time, so it is not part of CI (`loop-logic` in `signoff/pending`).

## Setting up and running

You need the `chip` machine image (ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11, Magic and Netgen, and KLayout's Python module in `$PYTHON_EXE`) and the sign-off command `signoff`, which the project does not install or change. Only a run of `signoff run` that ends with the line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, draws the oscillator core, runs the vco, pump, gain, model, loop and logic benches at the typical corner (about 45 minutes), writes their output and the plots to `results/`, and lists every row with its figure. A row left unmeasured must stand in `signoff/pending`, and any other (a failed simulation) fails the command. |
| `make setup check` | installs the Python packages and runs the tests: pytest, then draws the oscillator core and runs the whole `signoff run` of every configuration in `signoff/` over every corner, `signoff/dratank.toml` for the whole PLL with `signoff/vco_core.toml` for the drawn core beside it (about an hour on 8 cores) |

`.ci/run` installs `make`, `ngspice` and `iverilog` with apt and KLayout's Python module with pip where they are missing, and then runs `make setup check`.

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
| `make layout` | draws the oscillator core into `build/layout/vco_core.gds` (never committed) |
| `make layout-png` | draws the layout picture `doc/vco_core_layout.png` from that GDS |
| `make core CORNER=ss` | the core bench of the drawn core at one corner |

CI needs the 8-core machine. The transistor relock at ss alone takes about 35 CPU-minutes, and the whole run about 4 CPU-hours, so on 2 cores `make check` would take about two hours, past CI's limit.

Every deck of the command benches is a plain file under `benches/` with `.param` defaults and is listed in `signoff/dratank.toml`, so you can rerun it alone, for example `signoff sim signoff/dratank.toml osc --corner ss` or `signoff sim signoff/dratank.toml loop_deck --corner tt`. The scripts in `dratank/` pass parameters to these decks and measure their output. A command bench (gain, model, loop) runs its independent decks side by side, one ngspice thread each and a third of the machine's cores for each bench, each deck in a folder of its own under the bench's run folder, and its log gives each deck's CPU time.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `dratank.spice`, the top level of the loop |
| `benches/` | ngspice decks of the benches, and `clock_driver.spice`, the one clock and enable driver |
| `dratank/` | measurements, the sampled loop model, the deck runner (`decks.py`), the bench scripts and the wiring report of an extraction |
| `signoff/` | the two configurations, the locked specification tables and the pending list |
| `layout/` | the klayout.db script that draws the oscillator core, and the script of its picture |
| `rtl/` | the control logic |
| `tests/` | pytest tests of the measurements and the model, the plant models of the logic bench in `tests/cases/`, and the planted faults in `tests/faults/` |
| `corners/` | the corner crossings, run outside CI |
| `doc/` | datasheet, design review, failures and attempts |
| `results/` | committed results of the make targets |
