# Results

Every file here is generated and committed with its generator. `tuning_tt.png`, `lock_tt.png`, `phase_noise_ss.png` and `phase_noise_ff.png` come from the release sign-off run of commit 30abd40 on a clean clone (vco, loop and model benches of `signoff run signoff/dratank.toml --release`, on the extraction of the drawn oscillator core, the phase noise as the model's estimate), drawn by `python3 -m dratank.plots` or by the model bench itself. `tail_sweep_tt.*`, `tail_sweep_ss.*` and `tail_sweep_ff.*` come from `make tail-sweep` at each corner on commit 8aea763 (the deck with vtune on the loop filter, held at vdd/2 through 1 MΩ as in the vco bench), run on the extraction of the drawn core with the other blocks as schematics. Their summaries were written again by `python3 -m dratank.sweep --table` of commit c1e9fb6. `pump_dc-*.txt` and `crossings-pump_dc-ss_cold.txt` come from the pump and PFD of 1d68627, and the other three `crossings-pump_dc-*.txt` from the pump before that change. `pump_mismatch_ss.*` also comes from the pump before that change and has not been rerun. `peak-*.txt` and `crossings-peak-*.txt` come from the detector with its reordered set-point ladder, and the peak table of `crossings.md` was written again from them. `divider-*.txt` comes from the divider with its inverted TSPC output and the rising-edge retiming flop. The other files come from schematic simulations of blocks that have not changed since. `loop-logic-tt.txt` comes from a run on the work tree of aeed996, before the rising-edge release and the hold, and has not been rerun.

| Files | Generator |
|---|---|
| `tail_sweep_CORNER.csv`, `.txt`, `.png` | `make tail-sweep CORNER=...` (the tail_sweep bench, then `python3 -m dratank.sweep`) |
| `BENCH-CORNER.txt` for the divider, bias, peak and pump_dc benches | `make blocks`, the `name = value` lines of each bench's ngspice log |
| `crossings-BENCH-CORNER.txt`, `crossings.md` | `make crossings` on `corners/crossings.toml` (bias, divider, peak); `crossings-pump_dc-*.txt` from the same corners; the table in `crossings.md` is written from those files |
| `pump_mismatch_ss.txt`, `.csv` | `make pump-mismatch`, 100 mismatch samples of the pump bench at ss |
| `phase_noise_ss.png`, `phase_noise_ff.png` | the model bench at that corner (`make phase-noise` at ss), which draws the plot itself |
| `tuning_tt.png`, `lock_tt.png` | `python3 -m dratank.plots` on the vco and loop runs of a `signoff run` or of `make results` |
| `BENCH-tt.txt` for vco, pump, model and loop | `make results` (not committed; the README's figures come from the whole sign-off run) |
