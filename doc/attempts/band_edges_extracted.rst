Band edges on the extracted core
================================

The rows band_low_edge, band_high_edge and band_overlap are judged on the extracted core. These are the attempts that took the drawn core from a miss of band_high_edge at ss to the present band plan. Each figure comes from the core bench (``signoff sim signoff/vco_core.toml core --corner C``, the core with the coil model, a 50 uA bench bias and the estimated loads of its next stages) or the vco bench of ``signoff/dratank.toml``, on the extraction of ``layout/vco_core.py`` at that attempt (capacitance only). Wiring figures come from ``python3 -m dratank.wiring`` on the extracted netlist.

On the schematic, without the estimated wire loads inside the core, the core bench gave fmax 3.421 GHz at ss and fmin 3.031 GHz at ff.

Attempt 1: the first drawing
----------------------------

The first drawing kept the two tank spines 2.4 um apart over the whole cell, covered every MIM top plate with met4, and ran the varactor gate nodes beside each other and over the band lines.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, GHz
     - fmax, GHz
   * - tt
     - 2.749
     - 3.315
   * - ss
     - 2.622
     - 3.190 (missed, 2.7 % below 3.28)
   * - ff
     - 2.890
     - 3.454

The extraction held 238 fF on each tank net (55 fF between outp and outn) and 58 to 75 fF on each varactor gate node, where the schematic had estimated 15 fF and 2 fF. The gate-node wiring sat in parallel with the varactors behind their coupling capacitors, so it added fixed capacitance and cut the tuning ratio (K_VCO at ss 63 MHz/V, vco bench).

Attempt 2: less wiring capacitance
----------------------------------

Each gate resistor moved under its own coupling capacitor, so the gate node never leaves its group. The tank spines stand 6 um apart, and met4 covers each top plate only in strips over its via3 rows. Magic counts met4 over a bottom plate even through capm, so the full covers had added about 4 % to every MIM.

The tank nets fell to 129 fF each (26 fF between them) and the gate nodes to 16 to 21 fF. The core bench gave fmax 3.256 GHz at ss (still 0.75 % below 3.28) and fmin 2.952 GHz at ff.

Attempt 3: fixed capacitance resized
------------------------------------

The four fixed MIM capacitors went from 9.65 to 9.14 um squares (about 75 fF less across the tank), sized from the 1/f^2 of both edges so that both keep equal margins. The core bench gave fmax 3.387 GHz at ss (3.26 %) and fmin 3.031 GHz at ff (2.85 %), so both edge rows were met.

The vco bench at ss then showed a reach of only 1.128 and 1.116 band steps from vmid to the window ends, against the 1.13 steps of band-search error and held-band drift that the design review asks for. K_VCO was 65.8 MHz/V at ss and 60.6 MHz/V at ff.

Attempt 4: one varactor more in each tuning group
-------------------------------------------------

The tuning groups went from six, five and six a side to seven, six and seven, which restores the swing that the gate-node wiring takes. The fixed capacitors were trimmed to 9.1 um squares, so the two edges keep equal margins again.

Results are in the datasheet (section Drawn core). This attempt meets every band row and the reach at every corner.
