Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the requirements and the plan. The table keeps each fault they showed with numbers, its fix and what covers it now. A row whose cover is a part that is not built yet says so, and the part stands in ``signoff/pending``.

Faults of the first review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search with 64- and 128-cycle windows and "raise while above" ends two bands fast in about 65 % of starts when the target sits at code 17.1.
     - blocks cold start, relock, lock
     - Divider restarted on a reference edge each window, both feedback edges counted over 256 cycles, threshold one count below target, final neighbour comparison, band span of at least 2.5 steps.
     - Not covered yet. The logic and the model's cold start are not built, so the logic case with the target within 0.1 step of each band and the model sweep of the target stand in ``signoff/pending``. The loop bench's own band search (``find_band`` in ``dratank/bench.py``) uses the same rule on transistors.
   * - 2
     - A railed loop 0.2 % off frequency passes a 64-cycle count, so ``locked`` rises on a false lock.
     - blocks cold start, loss of lock
     - Accumulated edge difference, never cleared, with both window comparators clear. Comparators ``vt_low`` and ``vt_high`` added to the pump.
     - Not covered yet. The comparators are in the pump, but the logic case with a railed loop is pending with the logic.
   * - 3
     - The -3 dB bandwidth is 1.6 to 1.7 times the crossover, so the old filter gave up to 5.7 MHz.
     - blocks bandwidth high
     - Icp 350 uA with a 2-bit trim, filter unchanged.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` of the model bench, from the measured pump, filter and oscillator gain at every corner.
   * - 4
     - A pump current mirrored from the constant-gm core makes Icp R move by about 1.25 to 0.76 times over corners.
     - blocks bandwidth high at ss
     - Pump reference forced from vmid across res_high_po by an op-amp.
     - The model bench prints ``icp_ua`` and the fitted filter resistor at every corner, and the bandwidth rows hold the product.
   * - 5
     - K_VCO at lock anywhere from 30 to 60 MHz/V, because the lock point could lie anywhere in the window.
     - blocks bandwidth low, relock
     - Nearest-band search, staggered varactor bias, span of at least 2.5 steps.
     - The vco bench prints the K_VCO around vmid at band 16, the band span in steps and the overlap row. The model bench prints K_VCO at the lock point.
   * - 6
     - An NMOS-only core gives (2/pi) I Rp, so a 6 mA DAC leaves the set point nearly out of reach.
     - degrades margin, may block cold start at ss
     - Tail DAC of 0.5 to 10 mA.
     - The model bench prints the set-point code and its margin to full scale (``tail_code``, ``tail_margin_pct``) at every corner.
   * - 7
     - Held codes drift with temperature after calibration, so the trim loses the K_TAIL minimum and a held band can rail vtune on relock.
     - degrades margin, field failure of relock
     - Tracking trim while locked, band span covering the drift, relock modelled across the whole temperature range.
     - Not covered yet. The tracking trim is logic, and the model's relock case is pending.
   * - 8
     - Full characterisation in every bench takes over 45 minutes of CI on 8 cores.
     - blocks lock and power rows on a time-out
     - CI measures only what each figure needs, full sweeps are make targets, the loop bench gets 60 minutes.
     - The CPU time of each bench is printed (``bench_cpu_s``, ``loop_cpu_s``) and recorded in the README.
