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

@RESULTS@

## Release

@RELEASE@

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
