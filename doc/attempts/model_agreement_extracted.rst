Model agreement on the extracted core
=====================================

The row model_agreement compares the sampled loop model with the transistor loop on the same relock from standby, as the largest difference of their phase errors over the first error. On the schematic it was 12.3, 12.5 and 13.8 % at tt, ss and ff against the 20 % limit.

Attempt 1: the first extracted core
-----------------------------------

The loop bench at tt on the extraction of the core with seven, six and seven varactors a side (``signoff sim signoff/dratank.toml loop --corner tt``) gave 20.65 %. The transistor relock took 0.275 us and the model's 0.395 us from a first error of 1220 ps. At 85 ns the transistor error was 412 ps and the model's 162 ps, and from about 200 ns on the two agree within 30 ps.

The transistor loop ended at vtune 1.062 V, while the model's tuning curve puts the lock at 0.993 V. The loop deck integrates the oscillator with the trapezoidal rule at a 6 ps step, which runs a 3.2 GHz sine about 0.12 % (3.9 MHz) slow, and the oscillator deck's frequencies are corrected for that error before the model takes them. At 75 MHz/V that is about 52 mV of the 69 mV, and a starting frequency error 3.9 MHz larger on transistors, worth about 100 ps of the 250 ps difference at 85 ns. The rest is not isolated.

The row stays in ``signoff/pending``.
