Rated gate lengths (R32)
========================

"SG13G2 Process Specification" (Sections 2.4 and 2.5) gives the hv devices their 3.3 V maximum
VGS for gate lengths of at least 0.6 um (nMOS) and 0.5 um (pMOS). The layout rules allow 0.45 um
and 0.40 um, and every device of the macro is drawn at those minima. The devices gated by PG, PGB,
NG and NGB see the largest gate voltages, because the output stage's gate-drain capacitance carries
the SG swing onto its own gates.

The trial set the output stage and every device of astgate_nog gated by PG, PGB, NG or NGB (M9,
M29, M10, M30, M11, M31, M12, M32 of the interlock's sense gates, and M19, M33, M20, M34 of the
clamp's PGHIN sense) to 0.5 um pMOS and 0.6 um nMOS. The predriver and the final NAND and NOR
stages kept their lengths and widths. Three sizings were tried on the schematic only. No layout was
drawn for them, and their schematics were not kept.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Output pMOS, A and B
     - Output nMOS, A and B
     - Clamp
     - Sense series pairs (M9, M29 and M12, M32)
   * - today
     - 90u and 210u at 0.4u
     - 50u and 100u at 0.45u
     - 20u at 0.45u
     - 30u at 0.4u and 24u at 0.45u
   * - 1, widths kept
     - 90u and 210u at 0.5u
     - 50u and 100u at 0.6u
     - 20u at 0.6u
     - 30u at 0.5u and 24u at 0.6u
   * - 2, gate area kept
     - 72u and 168u at 0.5u
     - 37.5u and 75u at 0.6u
     - 20u at 0.6u
     - 30u at 0.5u and 24u at 0.6u
   * - 3, sense W/L kept
     - 80u and 187u at 0.5u
     - 45u and 90u at 0.6u
     - 20u at 0.6u
     - 37.5u at 0.5u and 32u at 0.6u

Segment A stays 0.30 of the pMOS width in every sizing, so the slow mode's peak-current ratio keeps
its margin. Each sizing and today's design were run on the schematic with the same commands, at
ss_hot, tt and ff_cold:

.. code-block:: sh

   signoff sim signoff/astgate.toml switching --corner CORNER --samples 0 --schematic --out build/sim_NAME
   signoff sim signoff/astgate.toml slow --corner CORNER --samples 0 --schematic --out build/sim_NAME

Today's extracted figures were run the same way without ``--schematic`` (switching at ss_hot and tt).
The stress figures are the extremes of the ``pg``, ``ng``, ``sg`` and ``vddh`` columns of the
switching bench's switching.dat from 30 ns to the end of the run.

.. list-table:: Figures on the schematic
   :header-rows: 1

   * - Figure
     - Limit
     - Today
     - Sizing 1
     - Sizing 2
     - Sizing 3
   * - delay, rising, ss_hot
     - 2.0 ns
     - 1.556 ns
     - 1.722 ns
     - 1.697 ns
     - 1.708 ns
   * - delay, falling, ss_hot
     - 2.0 ns
     - 1.569 ns
     - 1.756 ns
     - 1.734 ns
     - 1.736 ns
   * - rise time, ss_hot
     - 1.0 ns
     - 0.500 ns
     - 0.616 ns
     - 0.719 ns
     - 0.668 ns
   * - fall time, ss_hot
     - 1.0 ns
     - 0.365 ns
     - 0.474 ns
     - 0.560 ns
     - 0.508 ns
   * - driver energy, tt
     - 36 pJ
     - 31.66 pJ
     - 34.94 pJ
     - 31.79 pJ
     - 34.39 pJ
   * - shoot-through, rising and falling edge, worst of the three corners (ff_cold)
     - 5 %
     - 0.019 % and 0.34 %
     - 0.0068 % and 0.18 %
     - 0.0007 % and 0.088 %
     - 0.015 % and 0.20 %
   * - SLOW high: rise and fall time, ss_hot
     - 2.0 ns
     - 1.377 and 0.834 ns
     - 1.710 and 1.111 ns
     - 2.075 and 1.436 ns
     - 1.896 and 1.222 ns
   * - SLOW high: delay, rising and falling, ss_hot
     - 3.0 ns
     - 1.882 and 1.729 ns
     - 2.166 and 1.990 ns
     - 2.267 and 2.077 ns
     - 2.229 and 2.020 ns
   * - SLOW high: peak VDDO current ratio, worst of the three corners (ff_cold)
     - 0.5
     - 0.463
     - 0.418
     - 0.388
     - 0.402
   * - SLOW high: driver energy, tt
     - 24 pJ
     - 16.65 pJ
     - 17.97 pJ
     - 16.69 pJ
     - 18.07 pJ
   * - highest PG, tt and ff_cold
     -
     - 3.38 and 3.68 V
     - 3.37 and 3.67 V
     - 3.39 and 3.68 V
     - 3.37 and 3.67 V
   * - highest PG less SG, tt and ff_cold
     -
     - 3.46 and 3.74 V
     - 3.49 and 3.78 V
     - 3.49 and 3.80 V
     - 3.48 and 3.77 V
   * - highest SG less NG, tt and ff_cold
     -
     - 3.41 and 3.72 V
     - 3.42 and 3.73 V
     - 3.43 and 3.74 V
     - 3.42 and 3.73 V
   * - VDDH less the lowest NG, tt and ff_cold
     -
     - 3.36 and 3.67 V
     - 3.35 and 3.65 V
     - 3.35 and 3.66 V
     - 3.35 and 3.66 V

The extracted figures below are today's extracted run plus each sizing's difference from today on
the schematic. Today's extracted run gave 1.725 ns and 1.770 ns at ss_hot and 33.04 pJ at tt, as in
run J. The slow-mode rise time adds the 8 ps that extraction added in run J (1.385 ns against
1.377 ns).

.. list-table:: Extracted figures predicted from the schematic's differences
   :header-rows: 1

   * - Figure
     - Needed
     - Sizing 1
     - Sizing 2
     - Sizing 3
   * - delay, rising and falling, ss_hot
     - 1.85 ns for the slow mode's room (2.0 ns locked)
     - 1.891 and 1.958 ns
     - 1.867 and 1.935 ns
     - 1.877 and 1.937 ns
   * - driver energy, tt
     - 34 pJ for the slow mode's room (36 pJ locked)
     - 36.31 pJ
     - 33.16 pJ
     - 35.76 pJ
   * - SLOW high: rise time, ss_hot
     - 2.0 ns
     - 1.718 ns
     - 2.083 ns
     - 1.904 ns

Today's lengths are kept. No sizing keeps the delay within 1.85 ns at ss_hot, and each misses a
second bound as well. Sizing 1 predicts 36.3 pJ against the locked 36 pJ, sizing 2 misses the slow
mode's 2.0 ns rise time, and sizing 3 predicts 35.8 pJ against the 34 pJ the slow mode needs.

The delay grows in two places, found from the PG and NG crossings at ss_hot. In sizing 2 the time
from the first output gate's crossing to the second's grew by 0.06 ns on both edges, and the time
from the second gate to SG by 0.08 ns (rising) and 0.10 ns (falling). At equal gate area a longer
channel gives less current. Sizing 1 kept the widths and still added 0.05 ns and 0.06 ns in the
output stage, with 0.08 ns and 0.09 ns in the interlock from the heavier PG and NG. Widening the
sense pairs to today's W/L (sizing 3) did not shorten the interlock's part, because their added gate
load slowed NG and PG by about 0.03 ns.

The review had estimated that today's widths at the rated lengths would hold the energy and add
0.15 ns to 0.2 ns of delay at ss_hot. Sizing 1 added 0.17 ns and 0.19 ns, and 3.3 pJ at tt.

The stress figures differ by at most 0.06 V between sizings, since they are set by the supply and
by the SG swing coupled onto the gates. At ff_cold the supply alone is 3.6 V, so these gates see
more than 3.3 V at either length.
