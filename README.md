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

RESULTS_TABLE

## Setting up and running

You need the `chip` machine image (ngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11) and the sign-off command `signoff`, which the project does not install or change. Only a run of `signoff run` that ends with the line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`.

Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup results` | installs the Python packages, runs the vco, pump, model and loop benches at the typical corner, and writes the results and plots to `results/` |
| `bash .ci/run` | installs what is missing, runs the project's tests (`make check`: pytest, then `signoff run signoff/dratank.toml` over every corner) |

`make tail-sweep CORNER=tt` runs the full 64-code tail sweep at one corner and keeps its table and plot in `results/`.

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
