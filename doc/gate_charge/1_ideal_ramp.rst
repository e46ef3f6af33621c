Gate charge, attempt 1: the switch alone under an ideal ramp
============================================================

The bench benches/load_charge.sp drives the gate of the specified switch (sg13_hv_nmos,
w = 2000u, l = 0.45u, ng = 200) on its 330 ohm rsil drain load from an ideal ramp of 0 to VDDH in
1 ns, with no driver, and integrates the gate current over the 5 ns rising half period as the
switching bench does.

Run: ``signoff sim signoff/astgate.toml load_charge --corner tt`` on the sources of the commit that
adds this record.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - qg_pc, on the 330 ohm load
     - 14.661 pC
   * - drain voltage at the end of the half period
     - 7.0 mV

Under the driver the switching bench reads 14.65 pC at tt. The load takes the same charge from an
ideal source, so no change of the driver can bring it to the 15 pC bound of the row gate_charge.
