# Results

Every file here is generated and committed with its generator. They come from schematic simulations.

| Files | Generator |
|---|---|
| `tail_sweep_CORNER.csv`, `.txt`, `.png` | `make tail-sweep CORNER=...` (the tail_sweep bench, then `python3 -m dratank.sweep`) |
| `BENCH-CORNER.txt` for the divider, bias, peak and pump_dc benches | `make blocks`, the `name = value` lines of each bench's ngspice log |
| `tuning_tt.png`, `lock_tt.png` | `python3 -m dratank.plots` on the vco and loop runs of a `signoff run` or of `make results` |
| `BENCH-tt.txt` for vco, pump, model and loop | `make results` (not committed; the README's figures come from the whole sign-off run) |
