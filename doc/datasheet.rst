astgate_driver
==============

astgate_driver is a gate-driver macro for the power switch of an on-chip buck regulator on IHP
SG13G2. It drives the gate of a 2 mm by 0.45 um sg13_hv nMOS switch rail to rail from a 3.3 V PWM at
100 MHz, with edges well under 1 ns and a propagation delay under 2 ns. Its input is a CMOS Schmitt
trigger whose upper threshold VTH is set by a control voltage VPX, after "CBiCMOS Driver for
Switching Power MOSFET Transistors" (Section 4, Figure 3). A power-down pin gates the input and
clamps the switch gate low. Every device is sg13_hv MOS on one 3.3 V supply. The whole macro is
drawn, with its LEF. A SLOW pin drives a third of the output stage alone, for gentler edges at
light load. The table of electrical characteristics simulates its blocks as drawn and extracted
(run W), and every other figure names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Description
   * - IN
     - input
     - 0 to VDDH
     - PWM; high turns the switch on. VTL and VTH below.
   * - VPX
     - input
     - 0 to VDDH
     - threshold control, a gate input with no DC current; fed through a resistor
   * - PD
     - input
     - 0 to VDDH, logic threshold near VDDH/2
     - power-down, active high; clamps SG low and gates IN
   * - SLOW
     - input
     - 0 to VDDH, logic threshold near VDDH/2
     - slow-edge mode, active high; drives segment A of the output stage alone. Tie to VSS for the
       full-strength mode. May change at any time.
   * - SG
     - output
     - 0 to VDDO
     - switch gate
   * - VDDH
     - supply
     - 3.0 V to 3.6 V
     - Schmitt trigger, power-down control, interlock and predriver
   * - VDDO
     - supply
     - same rail as VDDH
     - output pMOS source and its n-well
   * - VSSO
     - ground
     - 0 V
     - output nMOS source only; joined to VSS outside the macro
   * - VSS
     - ground
     - 0 V
     - substrate, body ties, clamp source and every other source

Block diagram
-------------

.. code-block:: text

           VPX (through the user's resistor)
            |
    IN ---> schmitt --S--> pdctl --DRV--> predrv p chain --PA--> nog: NAND --PG--> out: pMOS ---+
              ^             |  |       +-> predrv n chain --NB--> nog: NOR  --NG--> out: nMOS ---+-- SG
              +----HOLD-----+  |                                 ^  PG, NG sensed               |
    PD ----------------------->+-- CLAMP --------------------> nog: AND ---CG--> out: clamp ----+
                                           |<------------------ astgate_core ------------------>|

    in astgate_core, SLOW gates the second stage of each chain for segment B:
    SLOW --> FAST, SLOWD --> predrv: PAB = NOR(PAN, SLOWD) --> nog: NAND --PGB--> out: pMOS B
                             predrv: NBB = NAND(NBN, FAST) --> nog: NOR  --NGB--> out: nMOS B

The input stage is a NOR of IN and HOLD with a series pMOS pair beside its IN pMOS. The pair's upper
device is gated by VPX and its lower device by the trigger's output, so the pair adds pull-up on a
rising input only and raises VTH as VPX falls. VTL is the plain stage threshold. The arming latch in
pdctl is reset by PD and set only by a low of S, so a release during a PWM high withholds that pulse.
Both predriver chains run in parallel from DRV, and the final NAND (PG) and NOR (NG) each wait for the
opposite output gate to be sensed off before turning their device on. Each sense gate reports its
output gate on within a 1 ns input pulse, so the order holds at both ends of the duty range. The
clamp's gate is CLAMP and PG sensed high, so the clamp never fights the output pMOS.

The output stage is two segments on one SG strap: segment A (90 um pMOS, 50 um nMOS) and segment B
(210 um and 100 um), each with its own final NAND and NOR. SLOW low drives both. SLOW high holds
B's pMOS gate PGB at VDDH and its nMOS gate NGB at VSS through B's own final stages, because SLOW
enters one stage earlier, in the predriver's second stage for B. The interlock senses both
segments: no pMOS segment turns on while either nMOS gate is sensed on, no nMOS segment while
either pMOS gate is, and the clamp waits for both pMOS gates. SLOW needs no synchroniser, since a
segment joins or leaves only through its own interlocked final stages.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDH, VDDO
     - 3.0
     - 3.3
     - 3.6
     - V
   * - temperature
     - 0
     - 27
     - 100
     - C
   * - PWM frequency at IN
     -
     - 100
     - 100
     - MHz
   * - PWM duty at IN
     - 10
     -
     - 90
     - %
   * - VPX
     - 0
     -
     - VDDH
     - V
   * - load: sg13_hv nMOS switch, 200 fingers, drain through 330 ohm to 3.3 V
     -
     - 2000 by 0.45
     -
     - um

Every figure below was taken with these sources and loads: PWM and PD from ideal pulses of 0 to
VDDH with 0.25 ns edges through 100 ohm rppd resistors, VPX through a 10 kohm rppd resistor, and the
switch above as the load. The five corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 100 C, passives
wcs), ff_cold (3.6 V, 0 C, passives bcs), sf_cold (3.0 V, 0 C) and fs_hot (3.0 V, 100 C).

Device ratings
--------------

"SG13G2 Process Specification" (Sections 2.4 and 2.5) gives the hv nMOS and pMOS a maximum VGS of
3.3 V, stated for gate lengths of at least 0.6 um (nMOS) and 0.5 um (pMOS). The kit's layout rules
allow 0.45 um and 0.40 um for 3.3 V devices (Gat.a3 and Gat.a4), and every device of the macro is
drawn at those minima. The output stage and the interlock's sense gates were tried at the rated
lengths on the schematic: every sizing tried predicts 1.87 ns to 1.96 ns of delay at ss_hot
extracted, past the 1.85 ns that the slow mode leaves under the 2.0 ns limit, so today's lengths are
kept (doc/rated_length_trial.rst). The operating range above takes VDDH and VDDO to 3.6 V, over the
kit's 3.3 V at any length: at ff_cold (3.6 V) the worst device spends 99.98 % of the switching
cycles over 3.31 V, the supply alone being over the rating, and at 3.3 V a device that is off rests
at the rating.

The stress bench drives the macro with every block extracted at 100 MHz into the switch, with SLOW
raised and lowered, then holds it in power-down. For every device it takes the largest |VGS|,
|VGD|, |VGB| and |VDS| (gate voltages measured from the source and drain as the diffusion nearer the
body's rail), the share of the switching cycles that the device spends over 3.31 V, and, as a
static state after 20 ns in power-down, the largest voltages over the last 10 ns. SG's highest and
lowest voltage over the switching cycles is what the switch's own gate sees. Run Q: ``signoff sim
signoff/astgate.toml stress --corner CORNER --samples 0`` at each corner on commit a00369c.

.. include:: datasheet_ratings.rst

The excess over VDDH, the largest device voltage less VDDH, is over the project's own 0.1 V bound at
every corner and is listed as unmet (doc/failures.rst records the attempts). The output nMOS sees at
most 0.060 V to 0.086 V over VDDH and the output pMOS 0.107 V to 0.149 V; the largest figures are
on internal nodes of the core. The final NANDs' middle nodes are taken to -0.26 V when their lower
device turns off after the upper one, and they float there through power-down, which is where the
power-down drain figure over VDDH comes from: the drain of an off device, with no current. The
predriver's SLOWD node reaches 0.24 V over VDDH at ss_hot and fs_hot, and the arming node ARMED
0.23 V over VDDH at tt. Each block's worst device at tt: the core's PA-gated nMOS of segment B's
final NAND (3.558 V drain to source), pdctl's nMOS of the inverter from ARM to CLAMP (3.447 V gate to source)
and the Schmitt's S-gated pMOS (3.439 V drain to source).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five corners and, where the conditions say so, over the
fixed-seed mismatch samples at each corner, with the corner of each named. Typical is the tt value
(for rows judged only with mismatch, the median of the tt samples). Every value comes from run W,
``make check`` on commit d548402, which runs ``signoff run`` on each configuration, but for the
three rows of the powerdown bench, which come from run pd1: that bench at the five corners on commit
8143202, the same circuit, with the power-down current averaged over a window that ends before the
release edge. SLOW is low in every row of the table. Rows marked extracted blocks simulate the
Schmitt trigger, the power-down control and the core each as extracted from its own layout, with its
wiring capacitance; the straps between the blocks are in the macro's own run only (macro delay 1.713
ns at ss_hot against 1.692 ns here). Rows marked extracted macro simulate the macro as extracted
from its top cell. The core edge time simulates the core alone. The switching and slow-mode plots
are drawn from run W. The threshold and wake plots, the threshold law and the jitter estimate below
come from run N: ``signoff sim signoff/astgate.toml BENCH --corner C --samples 0`` on the sources of
commit b9b1430, for the benches switching (tt and ss_hot), wake, powerdown and model (each at the
five corners), every block drawn and extracted. Run N came before the Schmitt's VPX decap, pdctl's
exchanged gates, the final NOR's and NAND's input orders and the sense gates sized for 1 ns pulses,
with delays at ss_hot of 1.725 ns and 1.770 ns against 1.673 ns and 1.692 ns in run W; those figures
were not taken again. The model table below comes from run K, on commit 7dc8721.

.. include:: datasheet_table.rst

The switch-gate charge is a figure of the load, not of the driver. It misses the 15 pC lower bound
of the project's own row, which came from a hand estimate, because the kit's model of the specified
switch takes 14.66 pC even from an ideal ramp (doc/gate_charge/ holds the three records). Other
figures of run W: dead times between segment A's output gates of 229 ps on the rising edge and
213 ps on the falling edge at tt (326 ps and 308 ps at ss_hot), and a clamp crowbar charge in the
wake bench under 1e-4 pC at every corner.

Input thresholds
----------------

VTL is the plain threshold of the input stage and does not depend on VPX. VTH rises as VPX falls,
because the VPX pair adds pull-up while the input is low. Above VPX = VDDH - :math:`|V_{tp}|` the pair is off
and the input has the single threshold VTL. The law below is fitted by least squares to the Schmitt
trigger alone (loaded by the power-down control) at 11 VPX points, in the form of equations (1) and
(2) of "CBiCMOS Driver for Switching Power MOSFET Transistors", Section 4. Vtn and :math:`|V_{tp}|` come from a
device simulation at the same corner, the strength ratio of equation (1) from VTL, and an offset and
a gain that lump the width and threshold terms of equation (2) from the VTH points.

.. math::

   V_{TL} = V_{tn} + \frac{V_{DD} - |V_{tp}| - V_{tn}}{1 + \sqrt{r}}, \qquad
   V_{TH} = a + b \, \frac{V_{DD} + |V_{tp}| - V_{PX}}{2 V_{DD} + 2 |V_{tp}| - V_{PX}}

.. list-table:: Fitted law at tt (run N)
   :header-rows: 1

   * - Vtn
     - abs(Vtp)
     - r
     - a
     - b
     - VTH residual, rms
     - VTL residual, rms
   * - 0.602 V
     - 0.591 V
     - 7.01
     - -0.095 V
     - 4.65 V
     - 33.7 mV
     - 1.6 mV

.. list-table:: Thresholds at tt against VPX (run N, transistors)
   :header-rows: 1

   * - VPX (V)
     - 0
     - 0.66
     - 1.32
     - 1.98
     - 2.64
     - 3.3
   * - VTH (V)
     - 2.166
     - 2.052
     - 1.792
     - 1.395
     - 1.191
     - 1.190
   * - VTL (V)
     - 1.180
     - 1.180
     - 1.180
     - 1.180
     - 1.178
     - 1.176

The form of equation (2) follows the simulated curve within 34 mV rms but cannot follow its
S shape. It puts VTH at VPX = 0 at 2.23 V against 2.17 V simulated, and the range at 1.05 V
against 0.98 V. ``make law-check`` holds the fitted law at tt within 0.1 V of 2.19 V and 1.01 V,
the values of the same fit with the Schmitt trigger schematic (run E, ``make model-sweep`` on
commit 6f43414), and run N's fit lies 0.04 V above both. Over the corners the fitted VTH(0) runs
from 1.93 V (fs_hot) to 2.51 V (ff_cold, 3.6 V).

.. figure:: thresholds_tt.png

   VTH and VTL against VPX at tt, transistors and fitted law, every block extracted. Run N, the
   model bench at tt; drawn by doc/plot_thresholds.py.

Switching
---------

.. figure:: switching_tt.png

   One PWM cycle at tt with every block extracted: IN, segment A's output gates PG and NG and the
   switch gate SG above, the channel currents of the output pMOS and nMOS and the current into
   the switch gate below. Run W, bench switching; drawn by doc/plot_switching.py.

Delay and duty-cycle distortion
-------------------------------

The behavioural model in model/ builds each edge's delay from the input pin's time to its threshold
(100 ohm source, 15 fF pin capacitance at tt, 0.25 ns edge), the Schmitt trigger, the power-down
control and the core into the switch. Each stage has an intrinsic delay and a slope term fitted to a
simulation of that block alone, and passes its output slope to the next. The model bench then
simulates the whole driver at the same corner and compares.

.. list-table:: Model against the whole driver in both modes (run K)
   :header-rows: 1

   * - Corner
     - SLOW low: model rise / fall (ns)
     - transistors (ns)
     - error, worse edge
     - SLOW high: model rise / fall (ns)
     - transistors (ns)
     - error, worse edge
     - Distortion, SLOW low (ps)
     - Shortest pulse high / low, SLOW low (ns)
     - the same, SLOW high (ns)
   * - tt
     - 1.227 / 1.216
     - 1.231 / 1.216
     - 0.35 %
     - 1.577 / 1.423
     - 1.581 / 1.423
     - 0.22 %
     - -10.4
     - 0.73 / 0.68
     - 1.44 / 0.96
   * - ss_hot
     - 1.717 / 1.774
     - 1.724 / 1.771
     - 0.43 %
     - 2.284 / 2.078
     - 2.290 / 2.076
     - 0.28 %
     - 56.7
     - 0.98 / 0.97
     - 1.95 / 1.39
   * - ff_cold
     - 0.994 / 0.938
     - 0.995 / 0.938
     - 0.14 %
     - 1.218 / 1.091
     - 1.218 / 1.092
     - 0.05 %
     - -55.9
     - 0.61 / 0.46
     - 1.14 / 0.78
   * - sf_cold
     - 1.276 / 1.233
     - 1.279 / 1.234
     - 0.24 %
     - 1.580 / 1.456
     - 1.582 / 1.457
     - 0.15 %
     - -43.4
     - 0.76 / 0.65
     - 1.43 / 0.97
   * - fs_hot
     - 1.530 / 1.576
     - 1.537 / 1.574
     - 0.46 %
     - 2.052 / 1.831
     - 2.058 / 1.829
     - 0.31 %
     - 46.0
     - 0.86 / 0.94
     - 1.86 / 1.27

Distortion is the fall delay less the rise delay, by which a high pulse widens at SG. The shortest
pulse is the shortest input pulse (at the pin's 50 % points) that still takes SG from below 10 % to
above 90 % and back, from a pulse-width sweep of each block. At 90 % duty and 100 MHz the input's low
pulse lasts 1 ns. The model puts the shortest low pulse at ss_hot at 0.97 ns with SLOW low, just
under that, and the pulses bench of run W finds 0.95 ns on the transistors with VPX at 0. The model is
conservative, because it asks every stage to pass the pulse whole. With SLOW high the model's
shortest whole high pulse is 1.95 ns at ss_hot (1.45 ns at tt in run L2), so a controller that runs the slow
mode at 100 MHz should keep its duty between about 20 % and 86 % at ss_hot; the transistors' band
with SLOW high has not been swept.

The model's PWM sweep runs 17 duties from 10 % to 90 % at 100 MHz, 1000 cycles each, with the edge
jitter estimate below drawn on every edge from fixed seeds, in each mode. At tt (run L2) the output
duty is the input duty less 0.160 points with SLOW low and less 1.66 points with SLOW high, at
every duty, with a spread under 2 ppm. No pulse is lost. With SLOW high the 10 % duty's 1 ns high
pulses are all cut, being shorter than the slow mode's shortest whole pulse of 1.45 ns at tt.

.. figure:: model_sweep.png

   Duty at SG and distortion against duty at IN, model at tt in both modes. Run L2: ``make
   model-sweep`` on the sources of commit d548402 (the work tree differed from it only in the
   documents, hence "dirty" in the title); drawn by model/sweep.py.

Short pulses
------------

An input pulse shorter than the shortest pulse that the driver passes whole, and longer than the
longest that it swallows, reaches the switch gate part way. The switch then conducts in
saturation with the full drain voltage across it, which heats it and draws a current spike from
the regulator's input. The table gives both edges of that band from single input pulses swept
from 0.1 ns to 1.5 ns in 50 ps steps (widths at the pin's 50 % points, 0.25 ns edges), with VPX at
0 and every block extracted (run W, bench pulses, SLOW low). A pulse is swallowed when SG stays
within 0.5 V of its rail, and whole when SG passes from 10 % to 90 % of VDDH and back.

.. list-table:: Single pulses with VPX at 0 (run W)
   :header-rows: 1

   * - Corner
     - High pulse: longest swallowed (ns)
     - High pulse: shortest whole (ns)
     - Low pulse: longest swallowed (ns)
     - Low pulse: shortest whole (ns)
   * - tt
     - 0.45
     - 0.70
     - 0.50
     - 0.65
   * - ss_hot
     - 0.65
     - 0.95
     - 0.75
     - 0.95
   * - ff_cold
     - 0.35
     - 0.60
     - 0.35
     - 0.45
   * - sf_cold
     - 0.50
     - 0.75
     - 0.45
     - 0.60
   * - fs_hot
     - 0.55
     - 0.90
     - 0.65
     - 0.85

With VPX at 0 the modulator should therefore give no high pulse shorter than 0.95 ns and no low
pulse shorter than 0.95 ns, or skip such a pulse whole. VPX above 0 lowers the threshold that a
rising input crosses, so high pulses reach SG longer and low pulses shorter than with VPX at 0.

The ends of the duty range are held at both ends of VPX by the bench duty_ends, on the macro
extracted from its top cell: 1 ns high pulses at 10 % duty and 1 ns low pulses at 90 % duty, at
100 MHz with 0.25 ns edges (run W). Every pulse passes whole at every corner, with VPX at 0 and at
VDDH. The closest cases are at ss_hot, where SG peaks at 93.0 % of VDDH in a high pulse with VPX at
0 and falls to 6.4 % in a low pulse with VPX at VDDH. The output stage's overlap stays under
0.01 % of each edge's SG charge. The operating conditions' duty range, 10 % to 90 % at 100 MHz,
therefore holds at both ends of VPX; values of VPX between them were not simulated at the duty
ends. The table of electrical characteristics gives each duty-end row. With SLOW high the edges are slower and the band has not been swept (see
Not characterised).

Slow-edge mode
--------------

With SLOW high only segment A switches, about a third of each output device, so the edges at SG
are slower and the peak currents in VDDO, VSSO and the switch node are less than half of the full
mode's. The driver energy falls by about 12 pJ a cycle, because segment B's gates no longer switch.
The table compares both modes from one run of the bench slow at each corner (run W): five cycles
with SLOW low, then five with SLOW high, the first two of each left to settle. The peak VDDO current
with SLOW high is 0.387 (ss_hot) to 0.462 (ff_cold) of the full mode's at the same corner, against
a bound of 0.5. Energy is stated at tt.

.. include:: datasheet_modes.rst

.. figure:: slow_modes_tt.png

   SG and the VDDO pin current over one PWM cycle in each mode at tt, every block extracted. Run W,
   bench slow; drawn by doc/plot_slow.py.

SLOW may change at any time. A change during an SG edge makes that edge part fast and part slow, and
never makes a runt or a crowbar path, because segment B joins or leaves through its own final
stages under the interlock. In the bench slow_toggle SLOW changes 20 times at each corner, rising
and falling at ten phases of the 100 MHz cycle (1.1 ns to 2.1 ns and 6.1 ns to 7.1 ns after the
PWM edge, 0.25 ns apart), six to nine of them inside an SG edge. No runt was found at any corner,
and the worst shoot-through of any edge from the cycle of a change to the next is 0.0055 % at
ff_cold (run W).

Power-down and wake
-------------------

PD high resets the arming latch, which drops DRV, raises CLAMP and then HOLD, so the input stage
holds S high and the clamp holds SG low. At a release with PWM low, the latch sets after the Schmitt
delay and the clamp lets go within a few gate delays, and a PWM rising edge 5 ns after the release
reaches SG within the wake delay of the table. At a release with PWM high, the latch waits for the
next low of S, so the first pulse at SG is whole. PD asserted during a PWM high cuts that pulse at
SG: DRV falls as the latch resets, and the clamp takes over once PG is sensed high. PD asserted
while SG is still rising, within about one propagation delay of a PWM rising edge, leaves a partial
pulse at SG. Every bench starts with PD high, and so should the system, because the latch has no
defined state at power-up with PD low. VDDH must be up, with PD high, before the switch's drain
supply rises, because nothing holds SG while VDDH is absent.

Supply current in power-down is 0.0024 uA (ss_hot) to 0.020 uA (ff_cold) at 100 C over the corners
(run pd1, VDDH and VDDO together, averaged from 1 us into power-down to 5 ns before PD begins to
fall for the release).

.. figure:: wake_tt.png

   PD released during a PWM high (30 ns), asserted during a high (62 ns), released inside a 10 %
   pulse (100.5 ns) and inside a 90 % pulse (164 ns) at tt, every block extracted. Run N, bench
   wake; drawn by doc/plot_wake.py.

Jitter estimate
---------------

ngspice has no noise in transient, so the edge jitter is an estimate from .noise and has not been
measured. The input-referred noise of the Schmitt trigger is taken at each threshold, on a copy
with its feedback opened so that the operating point is stable at the trip, with the 100 ohm source
resistor and the 10 kohm VPX resistor included (their noise was checked against 4kTR). Integrated
from 1 MHz to 685 MHz (the Schmitt trigger's own bandwidth), it is 204 uV rms at VTH and 130 uV rms
at VTL at tt. Over the pin's slope at the threshold this gives an estimate of 15.4 fs rms on the
rising edge and 9.8 fs rms on the falling edge at tt, and 15 fs to 17 fs on the rising edge over the
five corners (run N). Jitter of the PWM source and of the supplies is not included and will dominate
in a system.

Layout
------

.. figure:: astgate_driver_layout.png

   astgate_driver as built by ``make layout`` at commit d548402, drawn by doc/plot_layout.py. doc/layout.rst
   describes it.

The macro measures 220.7 um by 65.5 um, 14458 um2 (run W), with the Schmitt trigger (524 um2 with its VPX decap) and
the power-down control (421 um2) in a column at its left and the core (12132 um2) beside them. IN,
VPX, PD and SLOW are Metal3 pins on the left edge, SG a 15.2 um Metal5 pin on the right edge, VDDH and
VDDO Metal5 pins along the top edge, and VSS and VSSO along the bottom edge, each 4 um wide over
a rail of Metal2 to Metal5. ``make layout`` writes the LEF (build/layout/astgate_driver.lef, CLASS
BLOCK) for the regulator's floorplan as an abstract: each pin with its direction and use, and
everything else obstructed, with the supply pins open to a TopMetal1 grid (doc/layout.rst gives
the pins and ``make lef-check`` tries them in OpenROAD). The output nMOS stands apart from every other substrate tie inside its own
ring.

Integrator's views
------------------

The macro comes with an abstract LEF, a Liberty view at three corners and a Verilog view, all built
by ``make`` from the drawn macro, so that a regulator's flow can place it and time the paths from
its controller into IN, PD and SLOW without opening it. doc/layout.rst gives the LEF's pins and
doc/liberty.rst the Liberty's grid, constraints and figures. The Verilog view, rtl/astgate_driver.sv,
holds the same arming latch as the Liberty's function: PD high clears it and holds SG low, a low IN
with PD low sets it, and SG follows IN while it is set.

The Liberty's tables drive a capacitor. Into 4.4 pF, the switch's charge over VDDH, the Liberty's
IN to SG delay is longer than the switching bench's delay into the specified switch on its drain
load, by 0.10 ns to 0.20 ns at the three corners and in both modes, as the first table shows (the
Liberty read at the bench's 0.15 ns input edge). A capacitor takes half of its charge by VDDH/2;
the shorter delay suggests that the switch on this load takes less than half of its 14.65 pC below
VDDH/2, but the switch's charge below VDDH/2 was not measured. A flow that times IN to SG from the
Liberty therefore reads it longer by that difference, and the switching figures above are those of the switch
itself.

The Liberty holds VPX at 0 V, the widest hysteresis and the highest VTH. A higher VPX lowers VTH and
shortens the rising delay, by 56 ps with a 0.1 ns input edge and by 0.41 ns with a 1 ns edge from
VPX = 0 to VPX = VDDH, as the second table shows. The falling delay moves by 2 ps at most, since VTL
does not depend on VPX.

.. include:: datasheet_liberty.rst

Choosing the VPX resistor
-------------------------

VPX drives only the gate of the VPX device and a 0.5 pF decap inside the macro, so it draws no DC
current and any source between 0 and VDDH sets VTH. The decap and the resistor hold the charge that
the VPX device's gate capacitance couples in when the trigger switches: without the decap VPX fell
0.34 V below VSS at each input edge and 0.59 V at power-down entry at tt, through 10 kohm. With
10 kohm, VPX settles to a new value with a time constant of about 5 ns. Every figure here was taken with 10 kohm of rppd between an ideal source
and the pin. Other values have not been characterised. For a fixed VTH, a divider from VDDH whose
Thevenin resistance is near 10 kohm gives the characterised condition. VPX = VDDH gives the single
threshold VTL, and VPX = 0 the highest VTH.

Sequencing power-down with astgate_seq
--------------------------------------

PD must be asserted only while the PWM is low and released at least 5 ns before the next PWM
rising edge, because the wake delay is specified for that case. A release during a PWM high is
safe, since the arming latch withholds that pulse, but the pulse is then lost. rtl/astgate_seq.sv is
a phase-shed sequencer in the kit's 1.2 V standard cells that does this for the regulator's
controller. Level shifters from 1.2 V to VDDH for its pwm and pd outputs are the integrator's.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 200 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; asserts pd and holds pwm low
   * - shed
     - input
     - one-clock request to shed the phase
   * - wake
     - input
     - one-clock request to wake the phase; a shed in the same clock wins
   * - pwm_in
     - input
     - PWM from the modulator, rising on a rising edge of clk every second clock, at least 1 ns low
       before each rise
   * - pwm
     - output
     - gated PWM to IN
   * - pd
     - output
     - power-down to PD

A latch that is transparent while pwm_in is low gates the pulses, so the gate moves only between
pulses and a pulse passes whole or not at all. pd rises 3 clocks after the clock edge that samples a
shed request, by which time the last passed pulse has ended. pd falls on the clock edge that samples
a wake request, and the first pulse passes no sooner than 2 clocks (10 ns) after that edge. The logic bench (tb/logic_tb.sv) checks these
against a reference written from the ports, with the transistor cell's logic view (rtl/astgate_pdctl.sv)
behind the sequencer.

The flow of astgate_seq (``make flow``, the stock OpenROAD flow on ihp-sg13g2 at its slow
1.08 V 125 C and fast 1.32 V -40 C corners with a 5 % derate) gives 49 cells on a 100 um by 100 um
die, worst setup slack 0.274 ns (slow) and hold slack 0.124 ns (fast), and no routing violation
(run D). pwm_in is timed as a clock of 10 ns that rises with clk and falls at 90 % duty, the
tightest case for the latch.

Not characterised
-----------------

- VDDH and VDDO at different voltages, and supply ramps at power-up.
- VPX resistors other than 10 kohm, and VPX moving while the driver switches.
- PWM frequencies other than 100 MHz, source impedances other than 100 ohm, and edges other than
  0.25 ns.
- Loads other than the specified switch on its 330 ohm drain load at 3.3 V (the crossing corners
  in doc/corners.rst add vsw = 3.6 V at ss_hot).
- Wiring between the macro and the switch, and the switch's own gate wiring.
- The macro's figures other than the delay on its own extraction from the top cell; every other
  figure simulates the three blocks extracted one by one, without the straps of up to 56 um between
  them.
- Mismatch of the delays other than the rise-to-fall difference, and mismatch of the model.
- Measured jitter, supply noise and substrate coupling from the switch.
- Electromigration and self-heating beyond the DC figures that doc/layout.rst holds the supply and
  SG straps to; the Metal1 stripes over the output devices' drain fingers were not measured.
- Device lifetime under the voltages of the device ratings above: the bench measures them and
  does not judge their effect.
- The level shifters between astgate_seq and the macro.
- With SLOW high: power-down and wake, the short-pulse band, mismatch and the crossing corners.
  Every such bench ties SLOW low.
