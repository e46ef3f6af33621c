Gate charge, attempt 3: the switch's fingering and drain load
==============================================================

benches/load_charge.sp also drives three variants of the switch from the same ideal ramp, so that
the fingering and the drain load of the simulated switch can be checked against the
specification's 2 mm by 0.45 um switch with its drain pulled to 3.3 V through 330 ohm.

Run: ``signoff sim signoff/astgate.toml load_charge --corner tt``, as attempt 1.

.. list-table::
   :header-rows: 1

   * - Switch
     - Drain
     - Gate charge, tt
   * - ng = 200 (as specified and simulated)
     - 330 ohm rsil to vsw
     - 14.661 pC
   * - ng = 200
     - grounded
     - 13.244 pC
   * - ng = 1
     - 330 ohm rsil to vsw
     - 1.854 pC
   * - ng = 1
     - grounded
     - 1.865 pC

The 1.42 pC between the first two lines is the Miller charge of the drain swing, so the drain load
is in the figure. As one finger the switch has 7.0 kohm of gate resistance and charges only
1.85 pC in the half period, so ng = 200 is the right fingering and is the one simulated. Both are
as specified, and 14.66 pC is the charge of the specified load.
