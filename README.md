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

The figures below come from a whole `signoff run signoff/dratank.toml` of these netlists (the run that `make check` and CI make), on the schematics because no block is drawn yet, at the three locked corners: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C). The run ends `SIGNOFF OPEN`, so the design is not signed off. The datasheet (`doc/datasheet.rst`) gives the block figures and the plots.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| band_low_edge, GHz | at most 3.12 | 2.919 | 2.748 | 3.106 | vco, schematic |
| band_high_edge, GHz | at least 3.28 | 3.503 | 3.314 | 3.704 | vco, schematic |
| band_overlap, % | at least 30 | 64.2 | 47.2 | 73.8 | vco, schematic |
| static_phase_error, ps | -40 to 40 | 1.4 | 2.3 | -1.7 | pump, schematic |
| static_phase_error_mismatch (mean ± 3σ, 15 samples), ps | -40 to 40 | -25.6 to 27.0 | -32.2 to 34.8 | -24.6 to 20.5 | pump, schematic |
| bandwidth, MHz | 2.5 to 5 | 3.66 | 3.11 | 4.24 | model |
| phase_margin, degrees | at least 50 | 60.0 | 61.5 | 57.9 | model |
| reference_spur, dBc | at most -40 | -85.9 | -83.5 | -82.3 | model, ripple from schematic |
| lock_typical and lock_corners, ps | at most 40 | 14.1 | 21.7 | 10.8 | loop, schematic |
| model_agreement, % of the step | at most 20 | 14.3 | 12.7 | 12.4 | loop, schematic against model |
| power, mW | at most 36 at tt | 11.3 | 11.4 | 11.2 | loop, schematic |
| jitter, ps rms | at most 1.5 at ss | pending | | | model, not estimated yet |
| relock, µs | at most 1 | pending | | | model, needs the logic |
| cold_start, µs | at most 40 | pending | | | model, needs the logic |
| logic and flow rows | | pending | | | the logic is not built yet |

The loop bench runs the whole loop on transistors from a 1 ns phase step for 1.2 µs, so no two-run substitute was needed. The tail trim at each corner settles at code 16 (tt), 20 (ss) and 12 (ff), with 75, 68 and 81 % of the codes to spare. The tail sweep puts the K_TAIL null at code 18 (3.28 mA, 0.80 V peak differential) at tt, which sets the amplitude set point of 0.80 V (detector code 5).

Every item not met or not built yet stands in `signoff/pending`, which CI prints.

| Bench | Time a corner in the sign-off run |
|---|---|
| vco, 64 oscillator runs | 5 to 7 minutes wall |
| pump, one of the 16 runs a corner | 15 s wall |
| model, characterisation and model | 1.5 to 2.2 CPU-minutes (`bench_cpu_s`) |
| loop, characterisation and 1.2 µs of the whole loop | 18.4 to 22.7 CPU-minutes (`bench_cpu_s`), of which the transistor run is 16.4 to 19.7 (`loop_cpu_s`) |

The whole sign-off took 27 minutes on 8 cores.

## Setting up and running

You need the `chip` machine image (ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11) and the sign-off command `signoff`, which the project does not install or change. Only a run of `signoff run` that ends with the line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, runs the vco, pump, model and loop benches at the typical corner (about 30 minutes), and writes their figures and the plots to `results/` |
| `make setup check` | installs the Python packages and runs the tests: pytest, then the whole `signoff run signoff/dratank.toml` over every corner (about 30 minutes on 8 cores) |

`.ci/run` installs `make` and `ngspice` with apt where they are missing and then runs `make setup check`.

Longer runs are make targets whose results are committed in `results/`: `make tail-sweep CORNER=tt` (the 64-code tail sweep at one corner), `make blocks` (the divider, bias, peak detector and pump benches at every corner) and `make loop-two-run CORNER=tt` (a 7-minute settling run with a behavioural oscillator and divider, and ten cycles on transistors, for design work).

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `dratank.spice`, the top level of the loop |
| `benches/` | ngspice decks of the block benches |
| `dratank/` | measurements, the sampled loop model and the bench scripts |
| `signoff/` | the configuration, the locked specification table and the pending list |
| `tests/` | pytest tests of the measurements and the model |
| `doc/` | datasheet, design review, failures and attempts |
| `results/` | committed results of the make targets |
