Corner crossings
================

The locked corners tie supply, temperature and passives to the process: ss_hot is slow devices at
3.0 V and 100 C with the passives at wcs, and ff_cold is fast devices at 3.6 V and 0 C with the
passives at bcs. The crossing corners below break one of those ties at a time. Each block's shortest
bench is run once at every crossing corner, without mismatch, before the corners are taken as
closed. The runs are not part of CI.

The configuration is benches/crossings.toml, of kind models, with the core extracted from its
layout and the Schmitt trigger and power-down control schematic, as in sign-off. It includes
none of the locked files, so its own rows restate the binding limits of the figures that these
benches print. The thresholds bench covers the Schmitt trigger and the power-down control, the
power-down bench covers the whole driver with PWM held low, and the core bench covers the
predriver, non-overlap generator and output stage driving the switch from DRV.

Crossing corners
----------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 10 30

   * - Corner
     - Process
     - VDDH
     - Temperature
     - res, cap
     - vsw
     - Goes beyond
   * - ss_cold
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - 3.3 V
     - ss_hot, at the cold end
   * - ff_hot
     - ff
     - 3.0 V
     - 100 C
     - bcs
     - 3.3 V
     - ff_cold, at low supply and the hot end
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 100 C
     - bcs
     - 3.3 V
     - ss_hot, with fast passives
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - 0 C
     - wcs
     - 3.3 V
     - ff_cold, with slow passives
   * - ss_hot_vsw
     - ss
     - 3.0 V
     - 100 C
     - wcs
     - 3.6 V
     - ss_hot, with the switch drain at the top of its range

ss_cold takes the slow devices of ss_hot to 0 C, where their threshold voltage is highest, and
ff_hot takes the fast devices of ff_cold to the low supply and 100 C. ss_hot_bcs and ff_cold_wcs pair the transistors with
the other end of the resistor and capacitor corners, which moves the 100 ohm input resistors and the
330 ohm drain load against the devices. ss_hot_vsw raises the switch's drain supply to 3.6 V at
ss_hot, which adds Miller charge to every switch-gate edge.

Figures
-------

Each figure comes from one run of
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`` for every bench and corner
(``make crossings``), on the sources of commit 670b288, with the core extracted. The headroom row
is judged at VDDH = 3.0 V at every corner, and the other threshold rows at the corner's own
supply.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 11 11 11 11 11

   * - Row
     - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
     - ss_hot_vsw
   * - vth_range
     - thresholds.vth_range_v
     - at least 0.4 V
     - 0.778 V
     - 0.895 V
     - 0.793 V
     - 1.141 V
     - 0.792 V
   * - vth_headroom
     - thresholds.vth_headroom_v
     - at least 0.5 V
     - 1.088 V
     - 1.004 V
     - 1.059 V
     - 1.028 V
     - 1.059 V
   * - vtl_span
     - thresholds.vtl_span_v
     - at most 0.1 V
     - 2.0 mV
     - 5.4 mV
     - 3.0 mV
     - 6.7 mV
     - 3.0 mV
   * - pd_gate_low
     - powerdown.sg_max_v
     - at most 0.5 V
     - 0.9 mV
     - 1.3 mV
     - 1.0 mV
     - 1.5 mV
     - 1.0 mV
   * - wake_delay
     - powerdown.tpd_wake_ns
     - at most 2.0 ns
     - 1.386 ns
     - 1.330 ns
     - 1.656 ns
     - 0.961 ns
     - 1.660 ns
   * - core_edge_time
     - core.t_edge_ns
     - at most 1.0 ns
     - 0.407 ns
     - 0.365 ns
     - 0.480 ns
     - 0.254 ns
     - 0.483 ns

Every row is met at every crossing corner, so no block needed mending. The rise time sets the
core's edge time at each of them (fall times 0.272 ns, 0.305 ns, 0.354 ns, 0.193 ns and
0.353 ns in the order of the table). Against the core's own figures at the locked corners
(0.335 ns at tt, 0.480 ns at ss_hot and 0.254 ns at ff_cold, run C of the design review),
ss_hot_vsw goes past ss_hot by 3 ps and ss_hot_bcs by less than 1 ps. The wake delay at ss_hot_vsw equals
that of ss_hot (1.660 ns). ss_hot stays the corner that sets the edge and delay rows, and the
crossings show no case that the five locked corners miss.
