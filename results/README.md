# Results

Every file here is generated and committed with its generator. `tuning_tt.png`, `lock_tt.png` and `phase_noise_ss.png` come from the sign-off run of commit fa4efb4 on the extraction of the drawn oscillator core (vco, loop and model benches, the phase noise as the model's estimate), with vtune on the loop filter. `tail_sweep_tt.*`, `tail_sweep_ss.*` and `tail_sweep_ff.*` come from `make tail-sweep` at each corner on commit 8aea763 (the deck with vtune on the loop filter, held at vdd/2 through 1 MΩ as in the vco bench), run on the extraction of the drawn core with the other blocks as schematics. Their summaries were written again by `python3 -m dratank.sweep --table` of commit c1e9fb6. `peak-*.txt` and `crossings-peak-*.txt` come from the detector with its reordered set-point ladder, and the peak table of `crossings.md` was written again from them. The other files come from schematic simulations made before the core was drawn.

| Files | Generator |
|---|---|
| `tail_sweep_CORNER.csv`, `.txt`, `.png` | `make tail-sweep CORNER=...` (the tail_sweep bench, then `python3 -m dratank.sweep`) |
| `BENCH-CORNER.txt` for the divider, bias, peak and pump_dc benches | `make blocks`, the `name = value` lines of each bench's ngspice log |
| `crossings-BENCH-CORNER.txt`, `crossings.md` | `make crossings` on `corners/crossings.toml` (bias, divider, peak); `crossings-pump_dc-*.txt` from the same corners; the table in `crossings.md` is written from those files |
| `pump_mismatch_ss.txt`, `.csv` | `make pump-mismatch`, 100 mismatch samples of the pump bench at ss |
| `phase_noise_ss.png` | `make phase-noise` or the model bench at ss of the sign-off run (`python3 -m dratank.plots`, called by the bench) |
| `tuning_tt.png`, `lock_tt.png` | `python3 -m dratank.plots` on the vco and loop runs of a `signoff run` or of `make results` |
| `BENCH-tt.txt` for vco, pump, model and loop | `make results` (not committed; the README's figures come from the whole sign-off run) |
