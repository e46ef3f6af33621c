Design failures
===============

Each failure met while building the driver and drawing its core, with its cause and fix.

Timestep too small in the thresholds bench
   About one mismatch run in five stopped with "timestep too small" at the input pin, at the snap
   of the trigger. With the default truncation control the step stays at its maximum right up to
   the snap, and Newton then does not recover. The same happened with an ideal input resistor.
   The thresholds bench sets ``.option trtol=1 chgtol=1e-16``, which costs about 20 % more time,
   and no run has failed since (137 runs while
   designing, and the 300 mismatch runs of the thresholds bench in the whole sign-off run).

VTH at VPX = 0 too low
   A 4 um HOLD pMOS in series with the input pMOS limited the pull-up, so the VPX pair added
   little and VTH(0) was only 1.25 V. The HOLD pMOS is now 15 um at the VDDH end, and the pair is
   15 um and 15 um against a 2.5 um input pMOS.

S to DRV delay over budget
   The first pdctl gave 0.118 ns at tt and 0.172 ns at ss_hot against 0.10 ns and 0.15 ns. The
   NAND's nMOS grew to 6 um, the DRV inverter to 10/4 um, the Schmitt output inverter to 8/4 um,
   and the NAND's ARM pMOS shrank to 2 um. It is now 0.102 ns and 0.148 ns, 2 ps over at tt.

Skewed n chain stalled the NOR
   Making NB rise fast made it fall slowly, and NB gates the upper pMOS of the NG pull-up, so NG's
   rise waited for it (dead time 0.36 ns at tt, 0.51 ns at ss_hot). A balanced second stage
   (16/6 um) brings NB low before PG is sensed high.

Clamp gate rose too early
   CG built from the low-tripping PG sense began to rise at PG of about 1.2 V, while the pMOS was
   still on. CG now has its own high-tripping sense of PG (6/1 um), and the clamp crowbar is under
   1e-4 pC at every corner.

First core over its energy share
   A 300/150 um output stage with 60/60/80 um final stacks took 29.6 pJ for the core alone at tt.
   The final stacks were cut down; the output stage stayed at 300/150 um for edge margin after
   extraction, and the whole driver takes 30.7 pJ.

pMOS drain and source swapped in the schematics
   The first schematics put pMOS labels at the nMOS pin positions, which swaps drain and source
   on the kit's pMOS symbol, whose source pin is at the top. Each pMOS now has its source at the
   top pin, and the netlists were read back to confirm.

Shoot-through read zero on every edge
   The pMOS channel current had been negated, but the kit's PSP model reports it positive when the
   device conducts. The benches take it as reported, and its integral over the rising half period
   now matches the switch-gate charge.

Powerdown bench slow
   With a 10 ps output step and no maximum step, the 1.165 us powerdown run took 80 s. A maximum
   step of 1 ns (``.tran 20p 1165n 0 1n``) took 2.5 s. The wake delay moved by under 1 ps and the
   power-down current by 3 %.

Runt count and power-down entry
   A pulse cut short by PD asserted during a PWM high is the wanted behaviour, but the runt
   definition alone counts it as a runt. The measurement counts an SG pulse that ends within
   5 ns of a PD rising edge inside it as cut by power-down, printed as pd_cut_pulses.

Switch-gate charge under the bound
   Qg reads 14.65 pC at tt, under the 15 pC bound taken from a hand estimate. A scratch deck outside
   the project that drives the switch gate from an ideal 1 ns ramp gives 14.7 pC at tt (13.3 pC with
   the drain grounded), so the kit's model of the
   2 mm switch holds about 4.2 pF, not the estimated 5.5 pF. No fix in the driver applies, and the
   row stays open.

CI verdict gate read the whole verdict line
   The first CI run on a fresh clone ended in SIGNOFF OPEN but failed, because the gate matched
   only a bare "SIGNOFF OPEN" line and the tool prints the verdict with a summary after it. The
   gate now takes the verdict word followed by a space or the end of the line.

Ideal elements in the drawn core's schematic
   The first LVS of the core failed because predrv, nog and out still held their estimated wire
   loads (cparasitic), which a layout cannot draw. The loads went from those three cells, and the
   extracted capacitance takes their place.

Wide Metal1 rails against the generator's gate bars
   The first rails were 1.7 um of Metal1 laid over the ring edges. That is wide metal, whose space
   is 0.22 um, and the gate bars inside the generator's rings sit 0.185 um from the ring (twelve
   M1.e errors). The rails are now a 0.3 um Metal1 strip on the rings, joined by vias in the gaps
   between devices to Metal2 and Metal3 beyond it.

Metal5 plate over the slit width
   One Metal5 plate over both output devices was 32 um wide, past the 30 um at which Metal5 needs
   slits (Slt.c). It is now a strap over the pMOS drains and a 13.5 um bar over the nMOS.

Via pads of 1 um fingers under the minimum area
   The Metal2 and Metal3 pads over the 1 um fingers were 0.2 um by 0.6 um, under the 0.144 um2
   minimum area. The pads are 0.06 um wider.

VSSO shorted to VSS
   The Metal1 strip under the output nMOS was drawn with a Metal3 rail of its own that touched the
   VSS rail and the VSSO rail, which LVS reported as the two ports shorted. The strip under the
   output nMOS is Metal1 alone.

Narrow low pulse lost after extraction
   The first whole run on the extracted core (run 1, on commit 38edf47) missed the row
   wake_runts at ss_hot. In the 90 % duty train the 1 ns low PWM pulse took SG only down to
   0.41 V, above 10 % of VDDH, so two pulses merged. The schematic had passed (run A). The
   rising path to NG's turn-off (DRV, NBN, NB, NG) is two stages shorter than the falling path to
   NG's turn-on (DRV, PAN, PA, PG, PGON, NG), so NG's high pulse was cut, and the extraction
   added enough delay to lose it. Three widths of the n chain's second pMOS were tried at
   ss_hot: 10 um left SG at 0.115 V and 8 um at 0.086 V, and 5 um met the row too but raised the
   rising delay to 1.85 ns. It is now 8 um in one finger (from 16 um in two), which also brings the
   delay difference at ss_hot from 0.21 ns to 0.05 ns. Run B meets the row at every corner.

What the extraction moved
   Against the schematic with its estimated wire loads (run A), the extracted core (run B, with
   the n chain mended) is 0.1 ns to 0.3 ns slower on each edge at ss_hot (delays 1.66 ns and
   1.71 ns against 1.37 ns and 1.60 ns) and its dead times grow by 20 ps to 40 ps, because the
   extraction holds 553 fF of wiring against the 202 fF of estimates in the three cells. Rise
   and fall times stay within 25 ps, since the switch gate dominates them, and the energy at tt
   falls from 30.7 pJ to 30.1 pJ.


Shortest pulse of the model too short
   The first rule for the model's shortest pulse chained the stages' output slopes and gave
   0.28 ns at tt, while a whole driver at tt lost a 0.35 ns pulse at the pin and brought a 0.4 ns
   pulse to only 1.16 V at SG. Each block now has its own sweep of pulse widths (high and low),
   which gives the shortest pulse that it passes whole, and the model adds the widening of the
   stages before it. It now gives 0.63 ns at tt.

Power grid of the sequencer's flow
   On a core 45 um wide the stock power grid stopped with PDN-0185, because its TopMetal1 stripes
   need a core at least 54 um wide. The die is now 100 um by 100 um with a core of 65 um.

Clock tree on pwm_in
   With a tree built for pwm_in as well as clk, the flow put buffers on the pulse path and the
   setup slack of the latch and AND fell to 0.07 ns at the slow corner. The tree is built for clk
   alone, and the slack is 0.274 ns.

S to DRV delay over budget once drawn
   With pdctl drawn, its own row (S to DRV, DRV loaded by the predriver's input gates and HOLD by
   the Schmitt's hold devices) read 0.191 ns at ss_hot on the schematic and 0.196 ns extracted,
   against the budget of 0.15 ns. The falling edge waited on M9, the 5 um pMOS that raises DRV_N
   as S falls. M9 is now 10 um in four fingers and M14 5 um, which gives 0.143 ns extracted. The
   same row counted one function error on the schematic: HOLD crossed VDDH/2 30 ps to 40 ps
   before DRV on entry to power-down with S high, because DRV_N rose through the 2 um M10. M10 is
   now 4 um, and HOLD follows DRV by 116 ps on the schematic and 229 ps extracted at ss_hot.

Two device sizes in one generated cell
   Magic's generator names each device cell by a short hash of its parameters and draws into a
   cell of that name if one exists. A 5 um pMOS in two fingers got the name of a 1 um pMOS, so
   both became a mix of the two, which DRC and LVS of pdctl reported. The fingering was changed,
   and fet in layout/draw.tcl now stops when a cell comes back made for other parameters, in the
   same script or on disk from another.

The Schmitt's VDDH left open in the macro
   The first macro passed DRC but failed LVS: the Schmitt's whole VDDH, wells included, was a net
   of its own. Its Metal2 bridge to the VDDH track started at the column's right edge, which is
   the wider pdctl's, 6 um short of the Schmitt. Each rail bridge now starts on its own block's
   rail.

Via3 outside its Metal3
   The stubs from the pads ended at the centre of each Metal4 track, so half of every via3 stood
   outside Metal3 (V3.c1 in signoff's drc). Each landing now has a Metal3 pad around its via.

Edge time of the core bench
   ngspice reads ``>`` in a ``let`` as a redirection to a file, so ``let t_edge_ns = t_rise_ns >
   t_fall_ns ? ...`` took the rise time whatever the fall time was, and wrote a stray file. The
   core's rise time is the longer edge, so core_edge_time was right by chance. The decks now
   compare with ``gt``.

Open-loop Schmitt of the model
   With the Schmitt extracted, the model bench stopped: it looked for one pMOS gated by OUT to
   open the loop for the jitter estimate, and the extraction writes that device as six fingers.
   It now takes every OUT-gated pMOS, and refuses them when they do not all join the same two
   nets.

Third input in segment B's final stages
   The first segmented core put SLOW into B's final gates, a NAND3 for PGB and a NOR3 for NGB with
   three-device stacks 1.5 times as wide as two-device ones. On the core's schematic alone (the
   stimulus of benches/core.sp, run in ngspice outside signoff while sizing), DRV to SG took
   1.234 ns rising and 1.113 ns falling at ss_hot against 1.005 ns and 0.954 ns before the split,
   and the core's energy at tt grew from 25.5 pJ to 31.3 pJ, which would have left the driver
   about 36 pJ against the 36 pJ limit. SLOW now enters one stage earlier, in the predriver's
   second stage, where the devices are about a tenth as wide: PAB = NOR(PAN, SLOWD) and NBB =
   NAND(NBN, FAST) feed two-input final gates. The edges that the interlock times (PAB falling,
   NBB rising) go through the parallel devices, and the stacked edges have two stages of slack
   behind NGOFF and PGON. The same runs then gave 1.104 ns and 1.071 ns at ss_hot and 28.5 pJ at
   tt. A segment held off still keeps its pMOS gate at VDDH and its nMOS gate at VSS, through its
   own final gate.

Slow mode's peak VDDO current at half the full mode's
   With segment A a third of each output device (100 um pMOS), the same sizing runs gave a peak
   VDDO current with SLOW high of 0.502 of the full mode's at ff_cold (28.4 mA against 56.6 mA),
   over the bound of one half, and 0.47 at tt. With SLOW high the single segment keeps a larger
   drain voltage for longer, so its current falls by less than its width. Segment A's pMOS is now
   90 um (B 210 um), which gave 0.463 at ff_cold, 0.425 at tt and 0.39 at ss_hot, with the slow
   rise time at ss_hot 1.38 ns against the 2.0 ns bound. The nMOS stays split 50 um and 100 um,
   since no bound applies to the VSSO current.

Slow core swallowed the model's longest pulse
   The model bench's pulse sweep of the core stopped at 1.6 ns, which the slow core did not pass
   whole at ss_hot ("core_slow passes no high pulse up to 1.6 ns whole"). The sweep now reaches
   2.7 ns in 6 ns slots.

VPX kicked below VSS by its own branch
   The first stress bench on the drawn macro (commit 576a743, ``signoff sim signoff/astgate.toml
   stress --samples 0`` at each corner) put the largest device voltage 0.594 V over VDDH at tt,
   0.462 V at ss_hot and 0.717 V at ff_cold, all of it VPX's gate to body on the VPX pair. The
   pair's gates swing with the channel under them, and VPX comes through 10 kohm, so each input
   edge kicked VPX 0.34 V below VSS at tt, and power-down, which switches node A through the
   HOLD pMOS, 0.59 V. The output devices, which the plan named first, were at most 0.13 V over.
   A long-channel pMOS decap on VPX (M9, 28 um by 4 um, about 0.5 pF with VPX low) now holds
   the VPX pair's gates within 0.12 V at tt and 0.13 V at ff_cold (commit 5299828). The excess
   is 0.315 V at tt and 0.333 V at ff_cold, now set by NGOFF in the core. The delay at ss_hot
   stays 1.725 ns rising and 1.770 ns falling, and the shoot-through at ff_cold 0.0028 % and
   0.084 % (switching bench on the same commit).

Floating stack node in the HOLD_N NAND
   In the NAND that makes HOLD_N, M17 (gate PD) stood at HOLD_N over M18 (gate ARM_N) at VSS.
   While armed both are off, and PD's fall at wake left their shared node HSTACK at about -0.2 V,
   where it stayed. M17 then held 3.53 V from drain to source through the whole switching run of
   the stress bench at tt, over 3.31 V in 99.96 % of the cycles, and it was the worst device of
   pdctl at every corner. The two gates were exchanged in the schematic and the layout, so the
   ARM_N device now stands at HOLD_N and the PD device at VSS. At wake HSTACK follows HOLD_N up
   until ARM_N falls, and then stays between the rails (-0.05 V to 2.39 V at tt). The figures below come from
   ``signoff sim signoff/astgate.toml stress switching powerdown wake --corner tt,ss_hot,ff_cold
   --samples 0``. The excess is the largest device voltage less VDDH, for the macro
   (stress_excess_v) and for the worst device of pdctl in the bench's device report.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Macro excess, tt / ss_hot / ff_cold
        - pdctl excess, tt / ss_hot / ff_cold
        - pdctl's worst device
        - Delay at ss_hot, rising / falling
      * - before
        - 0.315 / 0.302 / 0.333 V
        - 0.229 / 0.210 / 0.234 V
        - M17, drain to source
        - 1.725 / 1.770 ns
      * - gates exchanged
        - 0.315 / 0.302 / 0.333 V
        - 0.199 / 0.185 / 0.214 V
        - M22 (CLAMP inverter), gate ARM to CLAMP
        - 1.725 / 1.770 ns

   The change was kept. The macro's excess did not move, because the core's NGOFF sets it, and
   pdctl's worst is now set by ARM, which rises over VDDH at each rising edge of S.

ARM kicked over VDDH by S
   While armed, ARM is held high only through the series pair M1 and M3, and it rose 0.18 V over
   VDDH at each rising edge of S at tt. Its Metal3 track ran beside the track of S for 9.8 um, and
   the extraction gave 2.35 fF between them. The devices gated by ARM (the CLAMP inverter, the
   DRV_N NAND's M12 and the latch) took the kick, with 3.50 V from ARM to CLAMP at tt. The tracks
   of the channel were put in a new order, from the nMOS row up: CLAMP, ARM_N, HOLD_N, DRV_N, S,
   PD, DRV, ARM and HOLD. ARM now lies beside HOLD, which is quiet while armed, and PD no longer
   lies beside HOLD_N. The extracted capacitance from S to ARM fell to 1.17 fF, the rest being the
   overlap of M2 and M5 (gate S, drain ARM) and their drops on Metal2. Figures from the same
   command, on top of the exchanged gates above:

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Macro excess, tt / ss_hot / ff_cold
        - pdctl excess, tt / ss_hot / ff_cold
        - pdctl's worst device
        - Delay at ss_hot, rising / falling
      * - gates exchanged
        - 0.315 / 0.302 / 0.333 V
        - 0.199 / 0.185 / 0.214 V
        - M22, gate ARM to CLAMP
        - 1.725 / 1.770 ns
      * - tracks reordered
        - 0.315 / 0.302 / 0.334 V
        - 0.147 / 0.134 / 0.159 V
        - M22, gate ARM to CLAMP
        - 1.723 / 1.768 ns

   With both changes, pdctl's own row (S to DRV, ``signoff run signoff/astgate_pdctl.toml``) reads
   0.1445 ns at ss_hot against 0.1433 ns before them, within its 0.15 ns.

   The change was kept. ARM's kick is 0.144 V at tt, and pdctl is still over the 0.1 V of
   stress_excess_v. At tt every device on ARM follows the kick (M3, M4, M7, M8, M12, M21 and M22,
   3.43 V to 3.45 V). M5 holds 3.44 V from ARM to KEEP at the first rising edge of S after wake,
   because ARM_N's fall at wake leaves KEEP, the node between M5 and M6, at -0.2 V. M6, M2, M16
   and M17 reach 3.41 V to 3.42 V at wake or at power-down entry, where ARM_N overshoots to 3.41 V
   and undershoots to -0.08 V. No change has been tried for KEEP or ARM_N.

Power-down current window at its minimum
   The powerdown bench held PD for exactly 1.1 us, and the power-down current was then averaged
   from 1 us after entry to PD's 50 % crossing at the release, over a window of at least 100 ns.
   The window was 100.0002 ns at tt.
   With the gates of the HOLD_N NAND exchanged (above), PD's load changed and the window came to
   99.9999 ns at tt and ss_hot, so i_pd_ua was not computed. PD is now released at 1160 ns (held
   1.11 us) and the PWM edge follows at 1165 ns. With the exchanged gates, the wake delay at tt
   read 1.2294 ns against 1.2296 ns before both changes, and SG stayed at 1.5 mV. The current at tt
   read 0.078 uA against 0.088 uA, and the two changes were not run apart; both figures took in
   part of the release edge, which the window no longer does.

Output nMOS gates kicked below VSS by the NOR's late input
   The stress bench puts the output devices within about 0.15 V of VDDH, short of the macro's
   worst (NGOFF), and the two output devices are limited by different kicks. In each final NOR
   the pMOS gated by PGON, the late input, stood next to the output (M6 at NG, M26 at NGB). On
   SG's falling edge PGON falls last, and that device's gate charge pulled NG to -0.060 V at tt
   on the schematic while PG's rise pushed SG to 3.387 V, so the output nMOS held up to 3.42 V
   from gate to drain. The two pMOS of each NOR were exchanged in the schematic and in the layout.
   The PGON device (M5, M25) now stands at VDDH and the NB or NBB device (M6, M26) next to the
   output, so the late edge reaches NG only through the stack's middle node. The figures below
   come from ``signoff sim signoff/astgate.toml BENCH --corner CORNER --samples 0`` for the
   switching, slow and stress benches at each of the five corners, with ``--schematic`` for the
   schematic rows. An output device's excess is the largest |VGS|, |VGD|, |VGB| or |VDS| of its
   fingers less VDDH, from the stress bench's own per-device figures, with the fingers picked by
   their nets (VDDO to SG, SG to VSSO), because the bench's report names only the worst device of
   each block. The macro's excess is stress_excess_v.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Output nMOS excess, tt / ss_hot / ff_cold
        - Output pMOS excess, tt / ss_hot / ff_cold
        - Macro excess, tt / ss_hot / ff_cold
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - before, schematic
        - 0.123 / 0.115 / 0.134 V
        - 0.179 / 0.166 / 0.194 V
        - 0.451 / 0.421 / 0.450 V
        - 1.557 / 1.568 ns
        - 0.019 / 0.342 %
        - 31.64 pJ
      * - exchanged, schematic
        - 0.099 / 0.104 / 0.099 V
        - 0.187 / 0.174 / 0.205 V
        - 0.467 / 0.398 / 0.476 V
        - 1.510 / 1.600 ns
        - 0.008 / 0.173 %
        - 31.39 pJ
      * - before, extracted
        - 0.089 / 0.081 / 0.095 V
        - 0.132 / 0.125 / 0.143 V
        - 0.315 / 0.302 / 0.334 V
        - 1.723 / 1.768 ns
        - 0.0027 / 0.084 %
        - 33.00 pJ
      * - exchanged, extracted
        - 0.069 / 0.065 / 0.088 V
        - 0.139 / 0.130 / 0.148 V
        - 0.321 / 0.306 / 0.339 V
        - 1.686 / 1.783 ns
        - 0.0011 / 0.061 %
        - 32.83 pJ

   The change was kept. NG's lowest point at tt is now -0.038 V on the schematic and -0.024 V
   extracted, the early NB edge reaching NG through M6 while M8 still holds it. The output nMOS is
   under 0.1 V at every corner extracted (0.059 V to 0.088 V), and on the schematic reaches
   0.107 V at sf_cold, where SG's own overshoot (3.107 V at 3.0 V) sets it. The exchange costs the
   output pMOS 5 mV to 8 mV and the macro 4 mV to 6 mV at every corner extracted, and the slow
   delay at ss_hot becomes 2.252 ns rising and 2.102 ns falling. Every slow row, slow_toggle and
   wake_runts hold at every corner extracted, and ``signoff run signoff/astgate_core.toml`` passes
   drc, lvs and core_edge_time. The planted faults that tie the interlock's inputs follow the new
   order (segment B's now ties the PGON gates of M25 and M28), and both are still caught
   extracted at ff_cold: shoot_rise reads 28.0 % with NG's sense tied high, and shoot_fall 17.5 %
   with segment B's NOR ignoring PGON.

Output pMOS: the NAND's late input moved to VSS
   PG rises a little over VDDH (3.381 V at tt on the schematic) at the start of SG's rising
   edge, first as PA rises through M1 and then as NGOFF rises through M3, which stood next to PG.
   In both final NANDs the NGOFF device and the PA device (M3 and M4, M23 and M24) were exchanged
   on the schematic, with the NOR as before, and the same benches were run.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Output pMOS excess, tt / ss_hot / ff_cold
        - Output nMOS excess, tt / ss_hot / ff_cold
        - Macro excess, tt / ss_hot / ff_cold
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - before, schematic
        - 0.179 / 0.166 / 0.194 V
        - 0.123 / 0.115 / 0.134 V
        - 0.451 / 0.421 / 0.450 V
        - 1.557 / 1.568 ns
        - 0.019 / 0.342 %
        - 31.64 pJ
      * - NAND exchanged, schematic
        - 0.176 / 0.142 / 0.199 V
        - 0.157 / 0.138 / 0.175 V
        - 0.472 / 0.439 / 0.457 V
        - 1.579 / 1.533 ns
        - 0.006 / 0.204 %
        - 31.43 pJ

   PG's peak did not move (3.382 V at tt), because the output pMOS is limited by SG's undershoot
   and not by PG: its worst figure is VDDO over SG or PGB over SG, with SG at -0.176 V at tt. The
   output nMOS lost 24 mV to 41 mV. The exchange was not kept for the output pMOS. It was drawn
   later for NGOFF's sake, as the entry 'NGOFF carried over VDDH by the NAND's channel' records.

Output pMOS: NG turned off more slowly
   The output pMOS is limited by SG's undershoot at the start of its rising edge, which it takes
   as VDDO over SG and as PG or PGB over SG. About two thirds of the undershoot comes as NG and NGB
   fall: the output nMOS's channel charge leaves through SG as well as through VSSO, and SG, held
   only by the switch gate, follows it down. The rest comes as PG falls before the pMOS conducts.
   A slower fall of NG lets more of the channel charge leave through VSSO. The unconditional NG
   pull-downs (M7, 5 um, and M27, 11 um in two fingers) were cut on the schematic, with the NOR
   exchanged as above, in three steps, and the same benches were run.

   .. list-table::
      :header-rows: 1

      * - M7 / M27
        - Output pMOS excess, tt / ss_hot / ff_cold
        - Output nMOS excess, tt / ss_hot / ff_cold
        - Macro excess, tt / ss_hot / ff_cold
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - 5 / 11 um (NOR exchanged)
        - 0.187 / 0.174 / 0.205 V
        - 0.099 / 0.104 / 0.099 V
        - 0.467 / 0.398 / 0.476 V
        - 1.510 / 1.600 ns
        - 0.008 / 0.173 %
        - 31.39 pJ
      * - 3.5 / 7.5 um
        - 0.169 / 0.150 / 0.166 V
        - 0.103 / 0.102 / 0.103 V
        - 0.472 / 0.402 / 0.482 V
        - 1.579 / 1.599 ns
        - 0.059 / 0.173 %
        - 31.11 pJ
      * - 5 / 5.5 um
        - 0.154 / 0.134 / 0.134 V
        - 0.106 / 0.104 / 0.107 V
        - 0.471 / 0.401 / 0.480 V
        - 1.612 / 1.599 ns
        - 0.131 / 0.175 %
        - 31.02 pJ
      * - 2.5 / 5.5 um
        - 0.130 / 0.125 / 0.123 V
        - 0.107 / 0.104 / 0.108 V
        - 0.476 / 0.404 / 0.487 V
        - 1.664 / 1.598 ns
        - 0.231 / 0.174 %
        - 30.88 pJ

   At ss_hot the output pMOS falls by 0.3 mV to 0.4 mV for each picosecond added to the rising
   delay, and the smallest pull-downs still leave it at 0.120 V to 0.136 V (fs_hot to sf_cold)
   for 154 ps of delay. At the same rate 0.1 V would take about 80 ps more, which would put the
   extracted rising delay at ss_hot near 1.92 ns, past the 1.85 ns that the slow mode leaves. Not
   kept, and not drawn.

Output pMOS: NGOFF tripped earlier
   An earlier NGOFF lets PG fall while NG's tail still keeps the output nMOS conducting, so that
   the nMOS takes part of the charge that PG's fall couples into SG. NGOFF's series pMOS (M9 and
   M29) went from 30 um to 45 um in five fingers each, on the schematic with the NOR exchanged,
   alone and with the slower NG pull-downs above.

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Output pMOS excess, tt / ss_hot / ff_cold
        - Output nMOS excess, tt / ss_hot / ff_cold
        - Macro excess, tt / ss_hot / ff_cold
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - 45 um sense, schematic
        - 0.178 / 0.164 / 0.173 V
        - 0.097 / 0.101 / 0.097 V
        - 0.467 / 0.394 / 0.470 V
        - 1.492 / 1.623 ns
        - 0.075 / 0.144 %
        - 32.03 pJ
      * - 45 um sense, M27 5.5 um, schematic
        - 0.130 / 0.126 / 0.131 V
        - 0.104 / 0.102 / 0.105 V
        - 0.470 / 0.396 / 0.475 V
        - 1.588 / 1.622 ns
        - 0.531 / 0.143 %
        - 31.65 pJ
      * - 45 um sense, M7 2.5 um, M27 5.5 um, schematic
        - 0.120 / 0.118 / 0.120 V
        - 0.105 / 0.102 / 0.105 V
        - 0.475 / 0.400 / 0.482 V
        - 1.647 / 1.621 ns
        - 1.019 / 0.142 %
        - 31.61 pJ

   With M7 at 2.5 um and M27 at 5.5 um the output pMOS comes nearest, and still stays at 0.118 V
   to 0.120 V, over 0.1 V at tt, ss_hot and ff_cold; the rising shoot-through at ff_cold grows to 1.0 %,
   and the macro's excess, set by NGOFF, does not move. A drawing of this combination was begun
   and lost, unextracted, when its machine was shut down, and it was not drawn again. Not kept.

NGOFF carried over VDDH by the NAND's channel
   With the NOR exchanged and every block drawn, the stress bench put the macro's worst device in
   the core, on NGOFF: at tt it rose to 3.621 V on each falling edge of SG, 0.321 V over VDDH. In
   both final NANDs the NGOFF device (M3, M23) stood next to PG or PGB and was on while PA fell.
   As the pMOS pulled PG up, that device's channel and its source rose with PG, and the channel
   carried NGOFF, the gate of M3 and M23 (50 um of nMOS), over VDDH while the two series pMOS
   M9 and M29 still held it. The NGOFF device and the PA device of each NAND were exchanged in
   the schematic and in the layout (M4 and M24 now take NGOFF at VSS, M3 and M23 take PA and PAB
   next to PG and PGB), so that the NGOFF device's channel stays at VSS while PG rises. The two
   planted faults that tie the interlock's inputs follow the new order. The figures come from
   ``signoff sim signoff/astgate.toml BENCH --corner CORNER --samples 0`` on the extracted macro,
   the first row at commit 616de1b and the second on the working tree that became the
   exchange's commit; the output devices' figures are read from the bench's per-device rows,
   picked by their nets.

   .. list-table::
      :header-rows: 1

      * - Netlist, extracted
        - Macro excess, tt / ss_hot / ff_cold
        - Output pMOS excess, tt
        - Output nMOS excess, tt
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - NOR exchanged
        - 0.321 / 0.306 / 0.339 V
        - 0.139 V
        - 0.069 V
        - 1.686 / 1.783 ns
        - 0.0011 / 0.061 %
        - 32.83 pJ
      * - NOR and NAND exchanged
        - 0.258 / 0.241 / 0.264 V
        - 0.132 V
        - 0.072 V
        - 1.684 / 1.744 ns
        - 0.0003 / 0.036 %
        - 32.54 pJ

   The change was kept: NGOFF no longer passes VDDH, the largest gate voltage at tt falls from
   3.621 V to 3.529 V, and the delay, shoot-through and energy all improve a little. On the
   schematic the same exchange read 0.472 V at tt against 0.451 V (the entry 'Output pMOS: the
   NAND's late input moved to VSS'), because there the macro's worst lay elsewhere. It moves the
   worst device to the NANDs' middle nodes PGM and PGMB: on SG's falling edge PA has already
   turned its device off when NGOFF falls, so the node floats and the NGOFF device's channel
   charge takes it to -0.26 V, 3.56 V from PGB across the PA device. The node stays there through
   power-down, where both devices are off, so the bench's power-down drain figure rises from
   3.300 V to 3.537 V at tt; it is an off device's drain, with no current, where before it was a
   gate. How fast the node's junction and subthreshold leakage would bring it back has not been
   measured. The next devices at tt are ARMED's clamp device (ARMED 0.229 V over VDDH), the
   PGON NAND's middle node (0.175 V) and segment B's NOR middle node (0.170 V): the excess is now
   spread over several floating stack nodes, none of which the exchanges reach.

Switch-gate undershoot with ideal parts in the output stage
   The output pMOS takes its excess as VDDO over SG while SG undershoots VSS at the start of its
   rising edge (-0.131 V at tt). benches/load_undershoot.sp drives copies of the specified switch
   on its drain load with parts of the output stage replaced by ideal conductances, which carry no
   charge of their own, ramped over 0.1 ns. Run U is ``signoff sim signoff/astgate.toml
   load_undershoot --corner CORNER --samples 0`` at commit 5862015.

   .. list-table::
      :header-rows: 1

      * - Output stage
        - SG lowest, tt / ff_cold
        - SG over VDDH, tt / ff_cold
      * - ideal, 1 ohm each way
        - 0.000 / 0.000 V
        - 0.000 / 0.000 V
      * - ideal, 20 ohm each way
        - 0.000 / 0.000 V
        - 0.000 / 0.000 V
      * - output pMOS (300 um), ideal 20 ohm pull-down
        - -0.135 / -0.144 V
        - 0.129 / 0.121 V
      * - output nMOS (150 um), ideal 20 ohm pull-up
        - -0.067 / -0.057 V
        - 0.036 / 0.038 V
      * - both pairs from ideal gate ramps of 0.15 ns, 0.2 ns dead time
        - -0.219 / -0.225 V
        - 0.225 / 0.246 V
      * - the same with NG falling in 0.5 ns, overlapping PG's fall
        - -0.042 / -0.037 V
        - 0.225 / 0.246 V

   The switch and its drain load never take SG past a rail, so the output pMOS's figure is not one
   of the load. It is set by the output devices' own charge while SG floats between NG's fall and
   the pMOS conducting: PG's fall alone, coupled through the pMOS's gate-drain capacitance, takes a
   floating SG to -0.135 V at tt. Only an overlap of the nMOS's tail with PG's fall holds SG near
   VSS, which is what the recorded NG and NGOFF attempts above traded against delay and
   shoot-through.

Floating NAND stack nodes held by keepers
   On SG's falling edge PA turns the upper device of each final NAND off before NGOFF turns the
   lower one off, so PGM and PGMB float and the NGOFF device's channel charge takes them to
   -0.24 V and -0.26 V, where they stay through power-down. Keepers were added from each node to
   VSS in the schematic and the core's layout: M35 (2 um) on PGM and M36 (4 um) on PGMB, gated by
   PAN, which is high only while PA and PAB are low, so that a keeper never conducts with the
   upper device on; and first also M37 (4 um) on PGMB, gated by SLOWD, for the slow mode, where PAB
   stays low. PAN, and for M37 SLOWD, became ports of the predriver and of the non-overlap
   generator, and the core's bottom row grew by 4.25 um a keeper. The figures come from the stress
   bench at the five corners and the switching bench at ss_hot, tt and ff_cold, extracted. Run K1
   is the working tree with all three keepers, run K2 commit c2da52f with M35 and M36. Run Q's
   row is commit a00369c.

   .. list-table::
      :header-rows: 1

      * - Netlist, extracted
        - Macro excess, tt / ss_hot / ff_cold / sf_cold / fs_hot
        - Output pMOS / nMOS excess, tt
        - Delay at ss_hot, rising / falling
        - Shoot-through at ff_cold, rising / falling
        - Energy at tt
      * - no keeper (run Q)
        - 0.258 / 0.241 / 0.264 / 0.263 / 0.222 V
        - 0.132 / 0.072 V
        - 1.684 / 1.744 ns
        - 0.0003 / 0.036 %
        - 32.54 pJ
      * - M35, M36 and M37 (run K1)
        - 0.229 / 0.288 / 0.213 / 0.226 / 0.269 V
        - 0.129 / 0.072 V
        - not run
        - not run
        - not run
      * - M35 and M36 (run K2)
        - 0.232 / 0.233 / 0.213 / 0.224 / 0.224 V
        - 0.129 / 0.072 V
        - 1.694 / 1.824 ns
        - 0.0008 / 0.035 %
        - 32.94 pJ

   The keepers take PGM and PGMB out of the worst devices, and the power-down drain figure at tt
   falls from 3.537 V to 3.300 V. With M37, SLOWD's track ran into the non-overlap generator beside
   PAN's, and PAN's rise lifted SLOWD, so the devices gated by SLOWD reached 0.288 V at ss_hot and
   0.269 V at fs_hot; M37 was taken out. With M35 and M36 alone the worst device becomes ARMED's
   inverter (ARMED 0.23 V over VDDH as CLAMP rises at power-down entry) at tt, ff_cold and sf_cold,
   and the SLOWD-gated pull-down of PAB at ss_hot and fs_hot. In slow mode PGMB still reaches
   -0.22 V. PAN's added gate load slows PA's fall, so the falling delay at ss_hot grows by 80 ps,
   and fs_hot rises by 2 mV. Every locked row held in these runs, but the change was not kept:
   it costs delay and leaves the macro more than 0.2 V over at every corner. It stays in the
   history as commit c2da52f, reverted in d698d79.

Overlap at the ends of the duty range
   At 10 % and 90 % duty and 100 MHz every input pulse lasts 1 ns. The bench duty_ends drives the
   macro extracted from its top cell with such pulses, VPX at 0 and at VDDH, and reads each edge's
   overlap of the output devices' channel currents over that edge's SG charge (run duty0:
   ``signoff sim signoff/astgate_driver.toml duty_ends`` at each corner, commit d85184e). At ss_hot
   the falling edge after a high pulse overlapped by 13.0 % (11.4 % with VPX at VDDH), the rising
   edge after a low pulse by 6.3 % (6.9 %), and with VPX at VDDH SG fell only to 15.0 % of VDDH in
   the low pulse. fs_hot overlapped by 11.3 % and 9.1 %; tt, ff_cold and sf_cold met every row.

   The cause was the weak side of each sense gate. PGON rose through 1.5 um pMOS and reached about
   1.0 V in a 1 ns high pulse, so the NOR let NG rise while PG was still at 0.6 V to 1.3 V. NGOFF
   fell through 1.5 um nMOS and reached only 1.4 V in a 1 ns low pulse, so the NAND pulled PG down
   while NG was still high. At VPX = VDDH the input's single threshold shortens DRV's low pulse
   from about 0.92 ns to 0.85 ns, and SG's fall ended early. The benches had missed it, because the
   shoot-through rows run at 50 % duty and no driver bench set VPX to VDDH.

   Candidates were compared on the schematic at ss_hot (run duty1: ``signoff sim`` of duty_ends and of
   the switching bench with ``--schematic`` on scratch copies of the netlist of commit d85184e).
   The overlap is the worst of the eight duty-end edges, and the energy is the switching bench's at
   ss_hot.

   .. list-table::
      :header-rows: 1

      * - Candidate
        - Delay rising / falling
        - Worst overlap
        - Peak, VPX 0 / trough, VPX VDDH
        - Energy
      * - as drawn
        - 1.532 / 1.564 ns
        - 20.6 %
        - 90.7 / 8.8 %
        - 24.53 pJ
      * - sense weak sides 3 um
        - 1.541 / 1.574 ns
        - 2.33 %
        - 92.1 / 9.0 %
        - 24.78 pJ
      * - sense weak sides 4 um (S)
        - 1.547 / 1.581 ns
        - 0.02 %
        - 93.3 / 10.3 %
        - 24.93 pJ
      * - 1.5 um senses, with a 6 um pMOS on PGON gated by PAN and a 3 um nMOS on NGOFF gated by NBN
        - 1.558 / 1.609 ns
        - 0.85 %
        - 93.8 / 11.8 %
        - 28.42 pJ
      * - 1.5 um senses, with series pairs gated by PAN and PG on PGON (10 um) and by NBN and NG on NGOFF (4 um)
        - 1.580 / 1.667 ns
        - 10.3 %
        - 91.6 / 21.7 %
        - 25.32 pJ
      * - S, NOR pull-ups 1.33 times wider
        - 1.638 / 1.563 ns
        - 15.9 %
        - 85.7 / 4.3 %
        - 25.95 pJ
      * - S, M7 3.5 um and M27 8 um
        - 1.612 / 1.579 ns
        - 1.10 %
        - 89.1 / 7.2 %
        - 24.74 pJ
      * - S, M1 18 um and M21 36 um (T)
        - 1.548 / 1.535 ns
        - 0.00 %
        - 92.7 / 4.6 %
        - 25.28 pJ
      * - T, NAND pull-down stacks 22 um and 42 um
        - 1.541 / 1.564 ns
        - 0.00 %
        - 93.5 / 7.2 %
        - 25.97 pJ
      * - T, M1 22 um and M21 44 um
        - 1.550 / 1.516 ns
        - 0.00 %
        - 92.5 / 3.8 %
        - 25.57 pJ
      * - T, M7 6 um and M27 13 um (U)
        - 1.524 / 1.536 ns
        - 0.00 %
        - 93.6 / 5.0 %
        - 25.40 pJ
      * - U, M1 20 um and M21 40 um, kept
        - 1.525 / 1.525 ns
        - 0.00 %
        - 93.6 / 4.4 %
        - 25.55 pJ
      * - U, NAND pull-down stacks 20 um and 38 um
        - 1.518 / 1.553 ns
        - 0.00 %
        - 94.2 / 6.5 %
        - 25.80 pJ
      * - U, sense pull-downs of NGOFF 5 um
        - 1.529 / 1.538 ns
        - 0.00 %
        - 93.5 / 5.1 %
        - 25.48 pJ

   Wider weak sides report a device on in time and raise the trip points a little, which costs
   about 15 ps an edge and lets SG's short low pulse end earlier. Devices gated by the predriver's
   command set the sense at once, but fight the sense stack until the guarded gate moves (3.9 pJ
   more) or load PAN. Wider NOR pull-ups load PGON, which undoes the sense's speed. Faster
   unconditional turn-off of PG and NG starts the opposite final stage sooner and gives back the
   delay. The kept sizing (commit d548402) holds every duty-end row at the five corners extracted,
   with the worst overlap under 0.002 % and SG's trough with VPX at VDDH at 6.4 % of VDDH at
   ss_hot; its delays and energy are in the datasheet. With the sense devices alone back at 1.5 um
   the falling edge after a high pulse overlaps by 6.3 % at ss_hot, which the planted fault
   sense_ratio_restored uses.

   The stress bench of run W (README) shows the cost of the faster NGOFF fall: the middle node of
   segment B's final NAND, which floats once NGOFF turns its lower device off after PAB has turned
   the upper one off, now goes to -0.27 V to -0.33 V, the worst device at every corner, and the
   macro's excess over VDDH is 0.273 V to 0.332 V against 0.222 V to 0.264 V in run Q. The row was
   already open; the keepers on that node (above) are the recorded attempt at it.
