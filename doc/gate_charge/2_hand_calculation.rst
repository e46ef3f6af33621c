Gate charge, attempt 2: hand calculation from the kit's model parameters
========================================================================

The bound of the row gate_charge (15 pC to 21 pC at tt) came from an estimate of 5.5 pF for the
switch. The same calculation from the kit's PSP parameters of sg13_hv_nmos
(libs.tech/ngspice/models/sg13g2_moshv_parm.lib, read for this record) gives:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - oxide thickness toxo
     - 7.4256 nm, so Cox = 4.650 fF/um2
   * - channel, drawn 2000 um by 0.45 um
     - 4.185 pF
   * - channel, at the model's effective 1988 um by 0.350 um (lap 63.9 nm each end)
     - 3.237 pF
   * - overlap, lov 63.9 nm on each side
     - 0.590 pF a side
   * - gate capacitance, drawn and effective
     - 5.37 pF and 4.42 pF
   * - Miller charge, 0.590 pF over the drain swing of 3.29 V
     - 1.94 pC
   * - total at 3.3 V, drawn and effective
     - 19.7 pC and 16.5 pC

The estimate behind the bound used the drawn length and the full oxide capacitance. The model's
own gate capacitance at its operating point, 3.47 pF fully on and 0.89 pF off (2.29 pF of channel
once both overlaps are taken out, 0.71 of the effective oxide capacitance, from scratch ngspice
operating points at tt), brings the charge down to the 14.66 pC of attempt 1. The miss is a
property of the load as the kit models it.
