# Corner crossings

The sign-off corners pair slow transistors with high resistors and capacitors, 1.71 V and 105 °C, and fast transistors with low passives, 1.89 V and -40 °C. The specification's ranges (1.8 V ±5 %, -40 to 105 °C) also allow the four crossings below, and the shortest bench of the bias generator, the divider chain and the peak detector runs once at each of them, outside CI. The crossings are defined in `corners/crossings.toml`, which keeps the bench names of `signoff/dratank.toml`, so you can run any block bench there with `signoff sim corners/crossings.toml BENCH --corner NAME`.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot | ff | 1.71 V | 105 °C | low |
| ss_low_rc | ss | 1.71 V | 105 °C | low |
| ff_high_rc | ff | 1.89 V | -40 °C | high |

`make crossings` writes `crossings-BENCH-CORNER.txt` here, with the `name = value` lines of each run, in about 13 CPU-minutes. The tt, ss and ff rows come from the same benches at the sign-off corners, as `make blocks` runs them. Every figure is from the schematic. The configuration also holds the `vco` and `pump_dc` benches, whose crossings are not part of these tables.

## Bias generator

| Corner | ibias_vco (µA) | ibias_cp (µA) | vmid (V) | vmid source (kΩ) | Compliance (%) | Start-up from en (ns) | Start-up from supply (ns) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | 49.9 | 20.0 | 0.900 | 7.66 | 0.14 | 471 | 318 | 0.415 |
| ss | 50.5 | 20.2 | 0.855 | 9.02 | 0.26 | 510 | 356 | 0.377 |
| ff | 49.9 | 20.0 | 0.945 | 6.42 | 0.17 | 409 | 264 | 0.465 |
| ss_cold | 33.6 | 13.4 | 0.855 | 8.38 | 0.15 | 495 | 388 | 0.285 |
| ff_hot | 75.9 | 30.4 | 0.855 | 6.91 | 0.49 | 435 | 226 | 0.550 |
| ss_low_rc | 83.6 | 33.4 | 0.855 | 6.76 | 0.68 | 432 | 236 | 0.595 |
| ff_high_rc | 31.6 | 12.7 | 0.945 | 8.57 | 0.27 | 477 | 336 | 0.313 |

The generator starts from en and from the supply ramp at every crossing, and vmid stays at vdd/2. It works there. Its output currents, however, move from 0.63 to 1.67 times their typical value. The current of a constant-gm core scales as 1/(µR²). The sign-off corners pair low mobility with high resistance and high mobility with low resistance, so the two errors cancel and the currents stay within 1 % there. The crossings add them instead. The ibias_cml and ibias_pd outputs follow ibias_vco and ibias_cp in the same ratio.

## Divider chain

| Corner | Output (MHz) | TSPC at 2.0 GHz (MHz) | Least input (V) | 2.9 and 3.5 GHz | clk_out duty (%) | clk_out swing (V) | First edge (ps) | Chain delay (ps) | ibias_cml (µA) | cml_div2 (mW) | cml_to_cmos (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100.00 | 125.0 | 0.15 | divide | 51.5 | 1.83 | 455 | 676 | 49.9 | 1.04 | 3.09 |
| ss | 100.00 | 125.0 | 0.15 | divide | 50.6 | 1.60 | 644 | 929 | 50.5 | 1.01 | 2.68 |
| ff | 100.00 | 125.0 | 0.15 | divide | 50.3 | 1.96 | 336 | 500 | 49.8 | 1.08 | 3.53 |
| ss_cold | 100.00 | 125.0 | 0.15 | divide | 50.0 | 1.64 | 599 | 1012 | 33.6 | 0.67 | 2.41 |
| ff_hot | 100.00 | 125.0 | 0.30 | divide | 50.7 | 1.71 | 416 | 608 | 75.8 | 1.50 | 3.01 |
| ss_low_rc | 100.00 | 125.0 | 0.40 | divide | 50.5 | 1.60 | 644 | 892 | 82.9 | 1.62 | 2.68 |
| ff_high_rc | 100.00 | 125.0 | 0.10 | divide | 50.3 | 1.96 | 336 | 529 | 31.6 | 0.69 | 3.53 |

The least input is the smallest peak differential tank swing, in steps of 0.5, 0.4, 0.3, 0.2, 0.15 and 0.1 V, at which the converter's output spans exactly twelve input periods. The chain divides by 32 at every crossing, the first TSPC stage divides at 2.0 GHz, and clk_out keeps its duty cycle within 50 ±1 % into 100 fF at every crossing, so the chain works there. Note that the least input rises to 0.3 V at ff_hot and 0.4 V at ss_low_rc. There the CML tails carry 1.5 to 1.7 times their current and the load resistors are at their low corner, so the latch swings harder and needs a larger clock to flip. The set-point swing of the oscillator (0.65 V or more at every sign-off corner) still leaves a margin of 1.6 times.

## Peak detector

| Corner | Code 0 (V) | Code 4 (V) | Code 8 (V) | Code 12 (V) | Code 15 (V) | Hysteresis (mV) | Response (ns) | Duty at 0.80 V (%) | Duty at 1.20 V (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.401 | 0.721 | 1.042 | 1.359 | 1.601 | 21.0 | 12.4 | 56.0 | 51.2 | 0.382 |
| ss | 0.446 | 0.763 | 1.081 | 1.389 | 1.624 | 20.9 | 17.4 | 57.2 | 51.3 | 0.359 |
| ff | 0.374 | 0.705 | 1.040 | 1.376 | 1.634 | 21.2 | 9.6 | 55.2 | 51.6 | 0.415 |
| ss_cold | 0.343 | 0.578 | 0.825 | 1.054 | 1.220 | 18.9 | 30.3 | 52.1 | 44.2 | 0.253 |
| ff_hot | 0.491 | 0.859 | 1.229 | 1.624 | 1.974 | 19.1 | 17.7 | 60.0 | 55.4 | 0.528 |
| ss_low_rc | 0.554 | 0.877 | 1.205 | 1.515 | 1.754 | 17.9 | 15.6 | 61.4 | 56.1 | 0.577 |
| ff_high_rc | 0.330 | 0.658 | 0.985 | 1.309 | 1.553 | 24.3 | 18.4 | 52.2 | 44.2 | 0.271 |

Thresholds are the rising amplitude, peak differential, at which `amp_high` is set, with the sweep lag removed. The response is the slower of the two edges for a step of 0.36 V either side of the code 8 threshold. The duty is the share of the cycle in which one follower carries more than 5 % of its peak current.

The detector switches at every crossing, with monotonic thresholds and a hysteresis of 18 to 25 mV, but it misses at three of them. At the sign-off corners the thresholds of codes 8 to 15 stay within 4 % of typical, and those of codes 0 and 4 within 12 %. At ss_cold the thresholds fall by 15 to 24 %, and at ff_hot and ss_low_rc they rise by 10 to 38 %. At ff_high_rc codes 8 to 15 stay within 6 %, and code 0 falls by 18 %. The amplitude trim follows the threshold, so at these crossings the oscillator is held up to about a fifth away from the swing that the set point names. At ss_cold and ff_high_rc each follower also conducts less than half the cycle at 1.20 V, against the design's aim of half the cycle up to 1.2 V. At 0.80 V, near the set point, it conducts more than half at every crossing.

Two causes add up:
- The follower tail and the comparator are mirrored from `ibias_pd`, which follows the bias generator's spread (0.63 to 1.67 times). A smaller tail lets the source lag the falling half-wave, which raises the detector output and lowers the thresholds, and a larger tail does the opposite through the followers' overdrive. With an ideal 20 µA in place of the generator, the code 8 threshold moves by -8 % at ss_cold (instead of -23 %) and by +7 % at ff_hot (instead of +18 %), and the duty at 1.20 V at ss_cold is 51.7 %.
- The ladder current is (vdd - Vsg)/R of a low-threshold PMOS diode. It falls by about 14 % at 1.71 V and -40 °C with slow devices, and rises by about 7 % at 1.89 V and -40 °C with fast devices. At the sign-off corners the temperature term largely cancels the supply term, and at the crossings it does not.

Neither cause can be removed inside the detector without a reference that is independent of the supply, temperature and process, and the architecture has no such block. This stays open (see below).

## Open items

| Item | Figure | Remedy that would close it |
|---|---|---|
| Peak detector thresholds at ss_cold, ff_hot and ss_low_rc | code 8 at -21 %, +18 % and +16 % of typical | A bandgap-referenced current for the ladder and for the detector's tail, or a bias generator whose current does not depend on mobility times resistance squared. Both change the architecture and need its review. |
| Follower duty at 1.20 V at ss_cold and ff_high_rc | 44.2 % | The same tail current as at typical, which the remedy above gives. |
| Bias currents at the crossings | 0.63 to 1.67 times typical | Inherent in the constant-gm core. Read its effect on the oscillator's tail DAC and on the pump from their own benches at these crossings. |
| Divider sensitivity at ff_hot and ss_low_rc | least input 0.3 and 0.4 V | None needed while the set-point swing stays above 0.65 V. |
