Runs
====

The runs of the driver, in the order in which they were made. The README gives the figures of the
current design, each with its run, and the older runs made the figures of earlier designs. Runs
that only the design review or a failure note names are listed there.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Sources
     - Netlist
   * - A
     - ``signoff run signoff/astgate.toml``
     - commit 44e9223
     - all schematic (7.1 minutes on 8 cores)
   * - B
     - ``signoff run signoff/astgate.toml``
     - commit 670b288
     - core extracted, Schmitt and pdctl schematic (8.7 minutes on 8 cores)
   * - D
     - ``signoff run signoff/astgate.toml``, then the same for astgate_core
     - commit 6f43414
     - as B, with the model, logic, flow and every planted fault (13.0 minutes on 8 cores)
   * - E
     - ``make model-sweep``
     - commit 6f43414
     - the model bench at tt and the PWM sweep of the model
   * - G
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 29 min 26 s on 8 cores
     - commit 3971fdf
     - every block drawn and extracted, the macro extracted from its top cell, every planted fault; SIGNOFF PASS for the core, Schmitt, pdctl and macro, SIGNOFF OPEN for the driver
   * - H
     - ``make law-check``
     - commit 3971fdf
     - the model bench at tt on the extracted blocks
   * - I
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 26 min 11 s on 8 cores
     - commit 9ee83b1
     - as G, with the shorter threshold triangles and the five configurations started together
   * - J
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 30 min 16 s on 8 cores with two cores busy with other simulations
     - commit ea548df
     - the segmented output stage and SLOW, every block drawn and extracted, five planted faults; SIGNOFF PASS for the core, Schmitt, pdctl and macro; the driver's run ended SIGNOFF FAIL only because the model bench stopped on a fault of its own script (fixed in 7dc8721)
   * - K
     - ``signoff sim signoff/astgate.toml model`` and ``slow_toggle`` at each corner
     - commit 7dc8721
     - as J
   * - L
     - ``make model-sweep``
     - sources of commit dc605fb
     - the model bench at tt on the extracted blocks, and the model's PWM sweep in both modes
   * - M
     - ``make crossings``, and ``signoff sim signoff/astgate_core.toml core`` at tt, ss_hot and ff_cold
     - commit b9b1430
     - the crossing corners of doc/corners.rst, every block drawn and extracted
   * - N
     - ``signoff sim signoff/astgate.toml BENCH --corner C --samples 0``: switching at tt and ss_hot, model, powerdown and wake at the five corners; then ``make law-check``
     - sources of commit b9b1430
     - every block drawn and extracted, as run J; the datasheet's plots, threshold law, power-down current and jitter estimate
   * - P
     - ``signoff sim signoff/astgate.toml stress --corner C --samples 0`` at the five corners
     - commit 576a743
     - every block drawn and extracted, before any attempt at the device stress
   * - Q
     - as P
     - commit a00369c
     - every block drawn and extracted, with the Schmitt's VPX decap, pdctl's exchanged gates and the final NOR's and NAND's input orders; the datasheet's device ratings and doc/layout.rst's currents
   * - R
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 29 min 53 s on 8 cores with two cores busy with another signoff run throughout
     - commit a00369c
     - as Q, the macro extracted from its top cell, every planted fault; SIGNOFF PASS for the core, Schmitt, pdctl and macro; the driver's spec group OPEN on gate_charge and stress_excess_v alone, and its run SIGNOFF FAIL because the VPX-branch patch no longer applied (fixed in c0c30bf)
   * - S
     - ``bash .ci/run`` on a fresh clone with an empty HOME, 24 min 26 s on 8 cores with nothing else running
     - commit 56e0565
     - as R, with the model bench's parallel decks; SIGNOFF PASS for the core, Schmitt, pdctl and macro, SIGNOFF OPEN for the driver on gate_charge and stress_excess_v alone, every planted fault caught
   * - V
     - ``make check`` in a used working tree with signoff's runs and the libraries removed first, 25 min 27 s on 8 cores with nothing else running
     - commit 843b2af
     - as S, with the macro's supply rails on Metal5, its LEF as an abstract and its Liberty view; SIGNOFF PASS for the core, Schmitt, pdctl, macro and Liberty view, SIGNOFF OPEN for the driver on gate_charge and stress_excess_v alone, every planted fault caught
   * - lib3
     - ``make lib``, ``make lib-check`` and ``signoff run signoff/astgate_lib.toml``
     - commit c7c5374
     - as V, with the high pulse width taken in both modes and every constraint simulated by the project's own check
   * - vpx1
     - ``make vpx-delay``
     - sources of commit c7c5374
     - the macro extracted from its top cell, its delay at tt into 4.4 pF against VPX (doc/datasheet.rst)
   * - duty0
     - ``signoff sim signoff/astgate_driver.toml duty_ends --corner C`` at each corner
     - sources of commit d85184e
     - the macro extracted from its top cell, before the sense gates were sized for 1 ns pulses
   * - duty1
     - ``signoff sim`` of duty_ends (signoff/astgate_driver.toml) and switching (signoff/astgate.toml) at ss_hot with ``--schematic``, on scratch copies of the netlist with the candidates of doc/failures.rst
     - commit d85184e and the candidates
     - schematic
   * - W
     - ``make check`` in a used working tree with signoff's runs and the libraries removed first, 28 min 57 s on 8 cores with nothing else running
     - commit d548402
     - every block drawn and extracted with the sense gates sized for 1 ns pulses, the macro extracted from its top cell with its LEF and Liberty view, every planted fault
   * - M2
     - ``make crossings``, and ``signoff sim signoff/astgate_core.toml core`` at tt, ss_hot and ff_cold
     - sources of commit d548402
     - as run W
   * - vpx2
     - ``make vpx-delay``
     - sources of commit d548402
     - the macro extracted from its top cell, its delay at tt into 4.4 pF against VPX
   * - L2
     - ``make model-sweep``
     - sources of commit d548402
     - the model bench at tt on the extracted blocks, and the model's PWM sweep in both modes
   * - pd1
     - ``signoff sim signoff/astgate.toml powerdown --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 0``, 17 s on 8 cores
     - commit 8143202
     - as run W; the power-down current averaged from 1 us into power-down to 5 ns before PD begins to fall for the release
