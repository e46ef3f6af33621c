Corner crossings
================

The locked corners tie supply, temperature and passives to the process: ss_hot is slow devices at
3.0 V and 100 C with the passives at wcs, and ff_cold is fast devices at 3.6 V and 0 C with the
passives at bcs. The crossing corners below break one of those ties at a time. Each block's shortest
bench is run once at every crossing corner, without mismatch, before the corners are taken as
closed. The runs are not part of CI.

The configuration is benches/crossings.toml, of kind models. Its cells, layouts and simulator
options are those of signoff/astgate.toml, so the Schmitt trigger, the power-down control and the
core are each simulated as extracted from their own layouts. It includes none of the locked files,
so its own rows restate the binding limits of the figures that these benches print. The
thresholds bench covers the Schmitt trigger and the power-down control, the power-down bench
covers the whole driver with PWM held low and SLOW tied low, and the core bench covers the
predriver, non-overlap generator and output stage driving the switch from DRV with SLOW tied low.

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

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command and sources
     - Netlist
   * - M2
     - ``make crossings`` on the sources of commit d548402, which runs ``signoff sim
       benches/crossings.toml BENCH --corner NAME --samples 0`` for every bench and crossing
       corner, and ``signoff sim signoff/astgate_core.toml core --corner tt,ss_hot,ff_cold
       --samples 0`` for the core at the locked corners
     - every block drawn and extracted, the output stage in two segments with SLOW tied low and
       the sense gates sized for 1 ns pulses

Figures
-------

The figures are those of run M2. The headroom row is judged at VDDH = 3.0 V at every corner, and the
other threshold rows at the corner's own supply.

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
     - 0.808 V
     - 0.930 V
     - 0.818 V
     - 1.195 V
     - 0.818 V
   * - vth_headroom
     - thresholds.vth_headroom_v
     - at least 0.5 V
     - 1.058 V
     - 0.969 V
     - 1.033 V
     - 0.987 V
     - 1.033 V
   * - vtl_span
     - thresholds.vtl_span_v
     - at most 0.1 V
     - 2.2 mV
     - 5.6 mV
     - 3.1 mV
     - 7.3 mV
     - 3.1 mV
   * - pd_gate_low
     - powerdown.sg_max_v
     - at most 0.5 V
     - 1.1 mV
     - 1.6 mV
     - 1.3 mV
     - 1.9 mV
     - 1.3 mV
   * - wake_delay
     - powerdown.tpd_wake_ns
     - at most 2.0 ns
     - 1.393 ns
     - 1.338 ns
     - 1.673 ns
     - 0.961 ns
     - 1.674 ns
   * - core_edge_time
     - core.t_edge_ns
     - at most 1.0 ns
     - 0.416 ns
     - 0.378 ns
     - 0.494 ns
     - 0.261 ns
     - 0.497 ns

Every row is met at every crossing corner. The rise time sets the core's edge time at each of them
(fall times 0.285 ns, 0.318 ns, 0.370 ns, 0.205 ns and 0.369 ns in the order of the table). The
core alone gives 0.345 ns at tt, 0.494 ns at ss_hot and 0.261 ns at ff_cold in run M2, so
ss_hot_vsw goes past ss_hot by 3 ps, ss_hot_bcs equals it within 0.1 ps, and ff_cold_wcs equals
ff_cold within 0.1 ps. The wake delay at ss_hot_bcs and ss_hot_vsw is 1.673 ns and 1.674 ns,
that of ss_hot in run W (README). ss_hot stays the corner that sets the edge and delay rows, and
the crossings show no case that the five locked corners miss.

The crossings were first run with the core extracted and the Schmitt trigger and power-down control
schematic, on commit 670b288. Against that run, the drawn blocks and the segmented core add 51 ps to
68 ps to the wake delay at the ss corners (34 ps and 50 ps at the ff corners) and 6 ps to 11 ps to
the core's edge time. The VTH range rises by 25 mV to 35 mV, and by 55 mV at ff_cold_wcs, and the
headroom falls by 26 mV to 41 mV.
