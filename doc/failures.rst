Design failures
===============

Each entry is a failure met while the first-cut blocks and benches were built, with its cause and the fix. Figures come from schematic runs at the corner named.

Bias generator
--------------

Output current 12 % low, drooping 4 % across compliance
   The cascode bias diode was too wide and left 0.1 V across the mirror, which then ran in triode. A narrow cascode-bias diode leaves about 0.2 V.

Start-up took about 1 us
   The start-up current went into ``nbias``, which clamps at one diode drop, so about 2 uA charged 6 pF on ``pbias``. The start-up device now pulls ``pbias`` to vss, and start-up takes 0.47 us at tt.

vmid source impedance 10.6 kOhm at ss
   The 18 kOhm divider legs were too large for the high resistor corner. The legs are now 15 kOhm.

Peak detector
-------------

Hysteresis 5.5 mV instead of 20 mV
   A minimum-size switch across the bottom ladder segment had a resistance close to the 0.8 kOhm segment. The switches are now 4 um low-threshold devices and the segment is resized.

Follower duty cycle 42 % at 1.2 V peak differential
   A large tail device loaded the common source node, which then could not follow the falling half-wave. The followers are 2 um wide and the mirrors 0.5 um long.

Threshold at code 8 moved +74 mV at ss and -55 mV at ff
   A ladder hung from vdd scaled with the replica's gate-source voltage. The ladder is now fed by a PMOS diode and a resistor, and the spread is +23 mV and +8 mV.

Divider and converters
----------------------

cml_div2 never toggled at 1.2 V
   With 0.8 mA tails and standard-threshold devices the stack had no headroom, and the tails sat in triode at 0.24 V. The clocks are now AC-coupled and re-biased, and the latch devices are LVT.

A perfectly symmetric divider stayed at its balance point
   Under a purely differential clock the simulated latch never left the metastable point. One master load is 3 % longer than its twin.

No division at 0.5 V input
   The latch pair self-oscillated at 7 GHz, far above half the input. Tails of 0.3 mA with 1.7 kOhm loads bring the self-oscillation to 4.6 GHz at tt and 3.6 GHz at ss.

ff runs stopped with "Pclm not positive"
   The ff models fail for some multi-finger devices (nfet_01v8 w=6 nf=2, nfet_01v8_lvt w=4 nf=2, pfet_01v8 w=4 nf=4). The latch devices and one output device are single-finger.

clk_out duty cycle 23.5 % at ss with 0.5 V input
   The input stage's footer moved its bias away from the trip point of the second stage, which also had too little gain at 3.2 GHz. Matching footers, larger first stages and a stronger output chain give 48.9 to 51.4 % at every corner.

A reset released 142 ps before a clock edge lost two counts
   The first TSPC stage evaluated partly. A reset synchroniser now releases on a clock edge.

Slow divider phase drift after enable
   200 fF of decoupling on the bias pin of cml_div2 settled over tens of ns. It was removed.

Loop bench
----------

Filter fit saw a 5 kOhm load on vtune
   With the reference and feedback at rest, the PFD's DC state left both pump sources on. The filter is now characterised with the pump disabled.

Varactor model overflows cosh in gmin stepping
   ngspice reports "out of range for cosh" from the cap_var_lvt model while gmin stepping tries far-off voltages, and the stepping then completes. The bench accepts that message only when the stepping completed.

Filter fit failed above 1 GHz
   The MIM and resistor bodies are distributed there. The fit stops at 1 GHz, 500 times the crossover.

Feedback edges on the release breakpoint stalled the time step
   A behavioural feedback edge that fell on the PWL corner of the release made the pump's body nodes stall the step ("Timestep too small"). The behavioural oscillator now starts a quarter period later.
