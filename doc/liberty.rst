Liberty view
============

The Liberty view lets a regulator team time the paths from its controller into IN, PD and SLOW in
a flow that never opens the transistors. ``make lib`` writes one library a corner,
build/lib/CORNER/astgate_driver.lib, at tt, ss_hot and ff_cold, the corners of
signoff/astgate_driver.limits.toml. It characterises the netlist that signoff extracts from the
drawn top cell (build/extracted/astgate_driver.spice, so the target runs the extraction first),
and the libraries are built, never committed. rtl/astgate_driver.sv is the Verilog view, with the
same latch and the same ports. signoff/astgate_lib.toml, of kind models, judges both against
ngspice.

Characterisation
----------------

liberty/characterise.py reads the three corners from signoff/astgate_driver.limits.toml and runs
one ngspice process a corner, the three at once. Each process is driven through ngspice's pipe
mode: the characteriser sends each run's sources, load and transient, and reads its waveform back,
so that a bisection can choose its next run from the last. Every run of a corner shares one deck
and one model load.

The deck loads the models that signoff loads at that corner (the kit's MOS, resistor, capacitor,
HBT and diode sections, ``.temp`` and ``.param vdd``, ``.option seed=1 method=gear reltol=1e-4``),
with the OSDI models loaded from a .spiceinit in the run folder and one thread. The transient
options are those of signoff's own arc runs (KLU, gear, reltol 1e-3, chgtol 1e-16), except that
trtol is 1 instead of 0.15. At ss_hot with 4.4 pF that halves the time points of a run, and moved
the delays by 0.3 ps and the transitions by 2 ps at most.

The macro is driven as signoff drives it. Every input edge is a straight ramp from ideal sources
between VSS and VDDH, and its transition is the time from 20 % to 80 %, so a ramp lasts the
transition over 0.6. Delays run from 50 % of the input to 50 % of SG. VDDH and VDDO are ideal
sources at the corner's supply, VSS and VSSO are at 0 V, VPX is held at 0 V (the widest hysteresis
and the slowest rising delay) and SG drives a capacitor.

Each table spans input transitions of 0.1 ns, 1 ns and 3 ns and loads of 1 pF, 4.4 pF and 10 pF,
once with SLOW low and once with SLOW high. The grid was chosen from a scratch sweep at ss_hot of
transitions from 0.1 ns to 2.2 ns and loads from 1 pF to 10 pF, 45 points in both modes (run
dense, a script outside the project on the characteriser's own session, not kept). In that sweep
SG's transition did not move with the input's (94.5 ps at 1 pF from 0.1 ns and from 0.4 ns), the
delay grew by 0.43 ns to 0.33 ns for each ns of input transition, since the Schmitt trigger's
thresholds lie away from 50 %, and both grew almost linearly with the load. The tables of run lib1
interpolate every point of the sweep within 2.4 % (the worst are PD to SG with SLOW high, 46 ps of
delay at 2.2 ns and 2 pF and 6.6 ps of transition at 0.1 ns and 2 pF), and signoff's own between-point comparisons
of run lib1 found the tables within 2.1 % of ngspice (PD to SG at ff_cold with SLOW low, 1309 ps
against 1337 ps, at 2 ns and 2.7 pF).

A grid run starts from the operating point with IN and PD low, where the latch is set. IN rises,
falls and rises again, and then PD rises, each edge at the grid's transition and 9 ns plus one
ramp after the last. The first rise, the fall and the PD edge give the three arcs and the
energies, so a corner takes 18 grid runs, and 72 runs in all with the constraints (the high pulse
bisected in both modes), capacitances and leakage.

Pins and function
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Liberty
     - Notes
   * - IN
     - input, capacitance
     - related to VDDH and VSS; minimum pulse widths
   * - PD
     - input, capacitance
     - recovery and removal against IN rising
   * - SLOW
     - input, capacitance
     - selects each arc's table through ``when``
   * - VPX
     - input, no arc
     - a bias, held at 0 V by signoff (``bias``) and by the characteriser
   * - SG
     - output, ``IQ & IN``
     - related to VDDO and VSSO, ``max_capacitance`` 10 pF
   * - VDDH, VDDO
     - ``pg_pin``, primary_power
     - ``voltage_map`` at the corner's supply
   * - VSS, VSSO
     - ``pg_pin``, primary_ground
     - ``voltage_map`` at 0 V

SG's function holds pdctl's arming latch as ``latch (IQ, IQN)`` with ``enable : "!IN"``,
``data_in : "1"`` and ``clear : "PD"``. PD high clears the latch and holds SG low, a low IN with PD
low sets it, and SG follows IN while it is set. A PWM high that is under way when PD falls is
withheld, and the next one passes. The function was checked against the extracted macro before it
was written down: in the characteriser's first runs at tt and ss_hot, SG followed IN once PD had
been low through a low of IN, stayed low when PD was released after IN rose, and followed IN again
after the next low pulse of IN. signoff's logic check then ran 44 steps at each corner in which the
transistors, the function and the Verilog view agreed.

Arcs
----

SG has three arcs, each twice, with ``when : "!SLOW"`` and ``when : "SLOW"`` (and the matching
``sdf_cond``), because signoff takes the slowest side state that a ``when`` allows and SLOW high
is much slower. IN to SG is positive unate with rising and falling tables, and PD to SG is
negative unate with a falling table alone, the clamp. Each has delay and transition tables over
the grid, and ``internal_power`` of SG related to IN holds the energies of both edges.

The rising energy is what VDDH and VDDO deliver over the edge, less each supply's standing current
at the window's end and less the load's C times VDD squared. The falling energy is what they
deliver over the falling edge, less the standing current. Their sum is then the energy of a whole
cycle less the load's CV2, which is what signoff compares.

Constraints
-----------

Each constraint is the boundary of a bisection, after 8 halvings, taken with 50 ps edges. The
recovery, the removal and the low pulse are taken with SLOW low, since SLOW acts only on the output
stage after the latch. The high pulse is taken in both modes and the longer kept, because the slow
mode's edges can need a longer pulse to pass whole. The stated value
lies past the boundary by 5 % and 5 ps, on the side where the macro works. Each is a scalar.

liberty/check_constraints.py (``make lib-check``, which ``make check`` runs before signoff's run of
the libraries) simulates every stated constraint at its value with SLOW low and high, where the
macro must work, and 30 % short of it (a negative removal further below zero), where it must fail
in at least one mode. In run W all 36 cases passed at the three corners.

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - Boundary
   * - ``recovery_rising`` of PD to IN, falling
     - the shortest time from PD falling to IN rising after which SG rises within 1 % of its delay
       with PD released 5 ns earlier
   * - ``removal_rising`` of PD to IN, falling
     - the latest time of PD falling, before IN rises, at which the latch stays clear and SG moves
       by less than 2 % of its swing more than with PD released 5 ns after IN
   * - ``min_pulse_width`` of IN, falling
     - from IN high with PD just released, the shortest low pulse after which SG rises within 1 %
       of its delay after a 5 ns pulse, so the pulse has set the latch
   * - ``min_pulse_width`` of IN, rising
     - with the latch set, the shortest high pulse that SG passes whole, above 80 % of its swing
       and back under 20 %

A removal below zero means that PD may fall that long before IN rises and the latch still stays
clear. A release between the removal and the recovery may or may not set the latch. At ss_hot a
scan of the recovery run over nine gaps (run scan, a scratch script on the characteriser's recovery
run, not kept) showed no SG edge at all with PD released 1.2 ns or less before IN rose, 1.9 %
push-out at 1.4 ns, 1.0 % at 1.5 ns and none past 2 ns. The latch is set only through HOLD
falling, S falling in the Schmitt trigger (slowest with VPX at 0 V) and S held low long enough, so
the recovery is longer than the latch's own set. Which stage takes the most of it was not
measured.

Leakage and capacitance
-----------------------

Leakage is the power from VDDH and VDDO at DC operating points, in the states whose operating
point the inputs decide: PD high (the mean of IN and SLOW at each level), and PD and IN low with
SLOW low or high. ``cell_leakage_power`` is the mean of the three. The state with IN high and the
latch set is left out, because there the latch's state and not the inputs decides the operating
point. An input's capacitance is its source's charge over the swing, the mean of a rising and a
falling edge of 50 ps (IN at 0.1 ns into 1 pF, PD and SLOW with IN low).

Results
-------

Figures of run W (``make lib`` inside ``make check``, README), at 4.4 pF and a 0.1 ns input, read
from the libraries, in ns unless marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - IN to SG rise, SLOW low: delay, transition
     - 1.306, 0.179
     - 1.835, 0.266
     - 1.047, 0.134
   * - IN to SG fall, SLOW low: delay, transition
     - 1.262, 0.157
     - 1.804, 0.220
     - 0.986, 0.126
   * - IN to SG rise, SLOW high: delay, transition
     - 1.706, 0.558
     - 2.442, 0.836
     - 1.334, 0.408
   * - IN to SG fall, SLOW high: delay, transition
     - 1.510, 0.397
     - 2.150, 0.549
     - 1.185, 0.323
   * - PD to SG fall, SLOW low: delay, transition
     - 1.362, 0.155
     - 1.919, 0.218
     - 1.080, 0.124
   * - PD to SG fall, SLOW high: delay, transition
     - 1.573, 0.315
     - 2.220, 0.441
     - 1.247, 0.254
   * - recovery, PD falling to IN rising
     - 1.045
     - 1.590
     - 0.772
   * - removal, PD falling to IN rising
     - -0.804
     - -1.216
     - -0.593
   * - minimum low pulse on IN
     - 0.690
     - 1.069
     - 0.495
   * - minimum high pulse on IN
     - 0.729
     - 1.026
     - 0.586
   * - leakage with PD high, nW
     - 0.200
     - 5.13
     - 1.56
   * - leakage with PD and IN low, SLOW low, nW
     - 0.194
     - 4.87
     - 1.52
   * - capacitance of IN, PD, SLOW, fF
     - 17.5, 13.0, 25.9
     - 16.9, 12.6, 25.6
     - 18.2, 13.5, 26.1

The delays are those of a capacitor and an ideal 0.1 ns edge. The switching bench drives the real
switch on its drain load through 100 ohm, with VPX through 10 kohm, and its delays are 0.10 ns to
0.20 ns shorter; the datasheet gives both at each corner, and the delay against VPX.

Verilog view
------------

rtl/astgate_driver.sv has the netlist's nine ports and the same latch in ``always_latch``, and SG
is the latch and IN. Its ``specify`` block gives the tt library's delays at 4.4 pF and 0.1 ns with
SLOW low, which signoff holds inside the tables' range. Yosys maps it to one latch and three gates.

What signoff judges
-------------------

``signoff run signoff/astgate_lib.toml`` judges the logic (transistors against the function and the
Verilog view at each corner), the Liberty files (OpenSTA and Yosys read them, conditions, pins,
senses, and the area against the macro's LEF) and the arcs (each table at a grid point and between
points within 5 % or 2 ps of fresh ngspice runs, each constraint worked at and disturbed 30 % short,
capacitance, energy and three leakage states within a factor of 1.35). On the libraries of run
W it ended SIGNOFF PASS, with logic 6 of 6, liberty 25 of 25 and arcs 102 of 102, in 285 s on 8 cores
beside the other runs of ``make check``. signoff does not simulate the high pulse width, since
no input sequence that it walks makes a high pulse of IN change a stored state, and it says so in
a note; the project's constraint check above covers it. signoff notes too that it compares the
constraints, capacitance, leakage and energy only roughly. The project has its own check of the
constraints and none of capacitance, leakage or energy, whose definitions are given above.
