Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the
plan, each working concrete failing cases through it. A second reading of the plan and the
specification added case S1, the slow mode's first cut added S2, a reading before the core was drawn added R12 to R16, and a reading of
the model, logic and datasheet added R17 to R22. The time of run G in CI added R27, numbered as in the review of the whole macro drawn,
and a review of the device voltages against the kit's ratings added R28 to R33. R23 to R26, from
the review of the whole macro drawn, came with the integrator's views. Each line
gives the failing case, its severity, the fix or the reason for none, the test or run that covers
it, and its state. The runs named are these:

.. list-table::
   :header-rows: 1

   * - Run
     - Command and sources
     - Netlist
   * - A
     - ``signoff run signoff/astgate.toml`` on commit 44e9223
     - the first cut, all schematic with estimated wire loads
   * - B
     - ``signoff run signoff/astgate.toml`` on commit 670b288
     - the core extracted from its layout, the Schmitt and pdctl schematic
   * - C
     - ``signoff run signoff/astgate_core.toml`` on commit 670b288
     - the core alone, extracted
   * - D
     - ``signoff run signoff/astgate.toml`` and ``signoff run signoff/astgate_core.toml`` on commit
       6f43414, with the model, the logic, the flow and all four planted faults
     - as run B, and the core alone as run C
   * - G
     - ``bash .ci/run`` (``make check``: a ``signoff run`` of each of the five configurations) on a
       fresh clone of commit 3971fdf, with an empty HOME
     - every block drawn and extracted, the macro extracted from its top cell, all four planted
       faults
   * - H
     - ``make law-check`` on the sources of commit 3971fdf
     - the model bench at tt on the extracted blocks
   * - I
     - ``bash .ci/run`` (``make check``, with the five configurations started together) on a fresh
       clone of commit 9ee83b1, with an empty HOME
     - as run G
   * - J
     - ``bash .ci/run`` on a fresh clone of commit ea548df, with an empty HOME (30 min 16 s on 8
       cores, two of them busy with other simulations throughout)
     - every block drawn and extracted with the segmented output stage and the SLOW pin, the macro
       extracted from its top cell, all five planted faults
   * - K
     - ``signoff sim signoff/astgate.toml model`` and ``slow_toggle`` at each of the five corners on
       commit 66fc0ba with the model bench's fix of commit 7dc8721
     - as run J
   * - M
     - ``make crossings``, and ``signoff sim signoff/astgate_core.toml core`` at tt, ss_hot and
       ff_cold, on commit b9b1430
     - every block drawn and extracted, as run J
   * - N
     - ``signoff sim signoff/astgate.toml BENCH --corner C --samples 0`` (switching at tt and ss_hot;
       model, powerdown and wake at the five corners), then ``make law-check``, on the sources of
       commit b9b1430
     - as run M
   * - P
     - ``signoff sim signoff/astgate.toml stress --corner C --samples 0`` at the five corners on
       commit 576a743
     - every block drawn and extracted, before any attempt at the excess
   * - Q
     - as run P, on commit a00369c
     - every block drawn and extracted, with the VPX decap, pdctl's exchanged gates and the final
       NOR's and NAND's input orders
   * - R
     - ``bash .ci/run`` on a fresh clone of commit a00369c, with an empty HOME (29 min 53 s on 8
       cores, two of them busy with another signoff run throughout)
     - as run Q, the macro extracted from its top cell, all five planted faults (the VPX-branch
       patch did not apply)
   * - S
     - ``bash .ci/run`` on a fresh clone of commit 56e0565, with an empty HOME (24 min 26 s on 8
       cores, nothing else running)
     - as run R, with the model bench's parallel decks and the VPX-branch patch brought up to date
   * - lef2
     - ``signoff run signoff/astgate_driver.toml`` on commit cb0a2cd
     - the macro with its supply rails raised to Metal5 and its LEF written as an abstract
   * - lib1
     - ``make lib`` and ``signoff run signoff/astgate_lib.toml`` on commit 25877f5
     - the Liberty view characterised on the macro extracted from its top cell, before the rails
       were raised
   * - U
     - ``signoff sim signoff/astgate.toml load_undershoot`` at tt and ff_cold on commit 5862015
     - the specified switch driven by ideal and partly ideal output stages
   * - V
     - ``make check`` on commit 843b2af, in a used working tree (build/ emptied of signoff's
       runs and the libraries first)
     - every block drawn and extracted, the macro's LEF as an abstract, the Liberty view of the
       macro as extracted from its top cell
   * - lib3
     - ``make lib``, ``make lib-check`` and ``signoff run signoff/astgate_lib.toml`` on commit
       c7c5374
     - as run V, with the high pulse width taken in both modes
   * - vpx1
     - ``make vpx-delay`` on the sources of commit c7c5374
     - the macro extracted from its top cell, the delay into 4.4 pF at tt against VPX
   * - W
     - ``make check`` on commit d548402
     - every block drawn and extracted with the sense gates sized for 1 ns pulses, the macro
       extracted from its top cell
   * - pd1
     - ``signoff sim signoff/astgate.toml powerdown`` at the five corners on commit 8143202
     - as run W, the power-down current averaged over a window that ends before the release edge

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The 2 mm switch as one finger has about 7 kohm of gate resistance and reads about 1 pC of
       gate charge, so every edge row passes falsely. A single 300 um output finger has the same fault.
     - serious
     - The switch is w = 2000u with ng = 200, and every device wider than 10 um is split into
       fingers of at most 10 um.
     - Row gate_charge (qg_pc at tt, 15 pC to 21 pC), pytest test_no_finger_wider_than_10um.
     - Fingers met. Qg is 14.65 pC at tt (runs A and B), under the 15 pC bound. Three recorded
       attempts stand in the row's out_of_reach: the switch alone under an ideal 1 ns ramp takes
       14.66 pC, the hand estimate of 5.5 pF used the drawn length where the kit's model has an
       effective 0.350 um and less channel capacitance, and the specified ng = 200 switch on its
       330 ohm load is the one simulated (ng = 1 would read 1.85 pC). The row stays open in the
       pending list as a figure of the load.
   * - R2
     - An interlock through whole predriver chains stacks the turn-off of one chain and the turn-on
       of the other, 2.4 ns at ss_hot.
     - serious
     - Both chains run in parallel from DRV, and only the final stages wait for the opposite gate
       to be sensed off.
     - delay_rise and delay_fall at ss_hot and fs_hot, dead times printed by the switching bench.
     - Met. Delays 1.66 ns and 1.71 ns at ss_hot, 1.48 ns and 1.53 ns at fs_hot, dead times
       254 ps and 223 ps at ss_hot on the extracted core (run B); 1.37 ns and 1.60 ns at ss_hot on
       the schematic (run A).
   * - R3
     - Odd and even chains with the stated polarities deadlock with both output devices off.
     - serious
     - Both chains are non-inverting, and the final stages are a NAND for PG and a NOR for NG.
     - function_tt and function.
     - Met, 8 of 8 cycles at every corner (runs A and B).
   * - R4
     - A shoot-through window that starts at the input edge holds the turning-off device's own
       gate charge, so a clean stage reads negative and real crowbar can hide.
     - serious
     - Crowbar is the integral of max(0, min(i_p, i_n)), which a current in one path alone cannot
       raise (see S1 for which currents).
     - pytest known answers (displacement-only pulse, overlapping pulses in both orders), and the
       planted interlock fault on shoot_rise.
     - Met. The fault reads 37.5 % to 43.5 % against 0.134 % at most without it on the extracted
       core (run B); 6.9 % to 15.6 % on the schematic (run A).
   * - R5
     - The arming latch sets on the gated input right after release, so a release during a PWM
       high gives a runt pulse.
     - serious
     - Power-down holds S high through HOLD, and the latch sets only on a real low of S.
     - Wake bench and its own row wake_runts, and the logic bench with the pdctl view behind the
       sequencer and S delayed by 0.2 ns to 1.5 ns on every edge.
     - Met. No runt at any corner (runs A, B and D). The first run on the extracted core missed
       at ss_hot, where a 1 ns low pulse left SG at 0.41 V, and was mended in the n chain (see the
       design failures). The logic bench makes 96293 checks with no failure (run D), and the
       planted fault that lets the latch set while S is high reads 1887 failures.
   * - R6
     - With the first threshold targets, VTH(0) at sf_cold leaves under 0.5 V of headroom and the
       range at fs_hot falls to 0.38 V.
     - serious
     - The window is placed low with a strong nMOS stack (VTL about 1.1 V at 3.0 V).
     - Thresholds bench at all five corners with 30 mismatch samples.
     - Met. Range at least 0.756 V (fs_hot), headroom at least 0.875 V (sf_cold, 3.0 V), VTL
       spread at most 6.7 mV (runs A and B, the Schmitt being schematic in both).
   * - R7
     - At 450/220 um with a taper of 3 the driver takes about 42 pJ at tt.
     - minor
     - Output stage 300/150 um, taper of 4 or more.
     - Row energy at tt.
     - Met, 30.1 pJ on the extracted core (run B), 30.7 pJ on the schematic (run A).
   * - R8
     - About 160 CPU-minutes of simulation would push CI past its aim.
     - minor
     - Short benches with a bounded maximum time step, and the time of each CI run recorded.
     - Wall time of the CI run.
     - Run A took 7.1 minutes on 8 cores (55 CPU-minutes), run B 8.7 minutes (66 CPU-minutes)
       and run C 16 s. Run D, with the model bench at five corners (95 s to 118 s each) and the
       faults, took 13.0 minutes. The VPX-branch fault has its own command test at tt instead of
       a replay of the mismatch samples. The CI time of each landing is in its closing note.
   * - R9
     - With PD low at time zero the latch can start metastable.
     - minor
     - The latch is reset-dominant and every bench starts with PD high for 5 ns.
     - The first nanoseconds of every bench.
     - Met in every deck.
   * - R10
     - PD asserted during a PWM high turns the clamp on while the output pMOS still conducts.
     - minor
     - The clamp's gate is CLAMP and PG sensed high, from a sense that trips only once the pMOS
       is off.
     - Wake bench, clamp_crowbar_pc.
     - Under 1e-4 pC at every corner (runs A and B).
   * - R11
     - An inverted or late switch gate scores 8 good cycles.
     - minor
     - A cycle counts only with SG low at the IN rising crossing, above 90 % before the falling
       crossing, and the mirror for the low half.
     - pytest with an inverted SG, which must score 0.
     - Met.
   * - S1
     - The crowbar measure taken at the VDDO and VSSO pins loses the output devices' gate
       displacement current, which flows through the same pin as the crowbar, so real
       shoot-through reads low.
     - serious
     - Crowbar is taken from the channel currents of the output pMOS and nMOS, saved from the
       device models. The pin figures are printed for comparison only.
     - The planted interlock fault on shoot_rise, and pytest known answers for both measures.
     - Fixed. Under the fault the channel measure reads 6.94 % and the pin measure 5.01 % at
       ss_hot, 7.09 % and 5.07 % at fs_hot (run A), so the pin measure would have passed the fault
       at a corner with a little less crowbar. On the extracted core the channel currents are
       summed over every finger (R12).
   * - R12
     - The extraction writes one device a gate stripe and renumbers them, so a probe renamed to one
       finger reads one finger of thirty and lets a crowbar fifteen times too large pass.
     - serious
     - benches/probes.py finds every output finger by its nets in the simulated netlist (VDDO to
       SG, SG to VSSO, SG to VSS), and the switching and wake benches sum their channel currents.
       It fails unless each role's widths add up to the width that the core's schematic gives it
       (today 300 um, 150 um and 20 um), read from the schematic netlist that ``make netlist`` writes.
     - pytest on small netlists (schematic-style, extracted with renumbered fingers, a missing
       finger, a device on a wrong net), and the interlock fault on the extracted run.
     - Fixed. The switching decks of run B probe 30 pMOS and 15 nMOS fingers, and the fault is
       caught at every corner.
   * - R13
     - Once the core has a layout, a fault patched into the nog schematic alone no longer reaches
       the simulated netlist, and LVS mismatches.
     - serious
     - The patch ties the NG sense of the PG stage to VDDH in cells/astgate_nog.sch and in
       layout/astgate_core.tcl together.
     - The faults group of the whole run, on spec:shoot_rise.
     - Fixed. Caught on the extracted core at every corner (run B).
   * - R14
     - The pdctl logic alone has no clock, so its setup and hold rows could not fail, and its 1.2 V
       cells are not the hv cell that acts in the benches.
     - serious
     - The flow takes the phase-shed sequencer with its 200 MHz clock, and a replay bench holds the
       pdctl view to the transistor cell.
     - flow_setup, flow_hold, flow_route and the replay bench (row replay_mismatches).
     - Met. Setup slack 0.274 ns at the slow corner and hold slack 0.124 ns at the fast corner
       with a 5 % derate, no routing violation (run D). The rows can fail: with pwm_in's low time
       cut from 1 ns to 0.4 ns in the constraints, setup slack read -0.326 ns on a scratch copy.
       The replay of 320 vectors finds no mismatch between the pdctl view and the transistor cell
       at tt (run D).
   * - R15
     - The drawn core's configuration of kind analog had no locked limits to include.
     - serious
     - The lock holds astgate_core.limits.toml with the row core_edge_time, which
       signoff/astgate_core.toml includes.
     - ``signoff run signoff/astgate_core.toml`` in CI.
     - Met. core_edge_time 0.480 ns at ss_hot, with drc, lvs and pex passed (run C).
   * - R16
     - A VPX branch of half its width still passes the locked threshold rows, and a test of the
       model's fit against the thresholds bench cannot see it, because the fault moves both.
     - minor
     - An own test holds the model's fitted range and VTH at VPX = 0 to the datasheet's typical
       values.
     - The fault's entry with command and says.
     - Met. ``make law-check`` holds the law fitted at tt to its typical values, VTH(0) 2.19 V
       and range 1.01 V, within 0.1 V. The planted fault (M3 and M4 at 7.5 um) gives a fitted
       VTH(0) of 1.77 V and range of 0.60 V and is caught (run D). On the thresholds bench the
       same fault still reads a range of 0.547 V at tt, above the 0.4 V limit, and a comparison of
       the fit with that bench would not see it, since the fault moves both alike.
   * - R17
     - An input pulse a little shorter than the shortest pulse passed whole reaches the switch gate
       part way (a 0.3 ns high pulse took SG to 1.24 V at tt), so the switch conducts in saturation
       with the full drain voltage across it. The datasheet gave the shortest whole pulse only.
     - serious
     - The bench pulses sweeps single high and low input pulses from 0.1 ns to 1.5 ns in 50 ps
       steps on the driver with every block extracted, and prints the longest pulse swallowed (SG
       within 0.5 V of its rail), the shortest passed whole (10 % to 90 % and back) and the band
       between. The datasheet states the band at each corner.
     - The project's rows pulse_band_high and pulse_band_low (stretch, no bound), and pytest with
       known answers (tests/test_pulses.py).
     - Met. Run G, longest swallowed / shortest whole in ns, high then low: tt
       0.40 / 0.70 and 0.45 / 0.60, ss_hot 0.55 / 0.90 and 0.70 / 0.85, ff_cold 0.35 / 0.55 and
       0.30 / 0.45, sf_cold 0.45 / 0.70 and 0.45 / 0.55, fs_hot 0.50 / 0.85 and 0.65 / 0.80, so the
       band is 0.20 ns to 0.35 ns for high pulses and 0.10 ns to 0.15 ns for low ones. The model's shortest whole pulse (run G) against the
       transistors' is within one 50 ps step for high pulses at every corner, and longer by
       10 ps to 115 ps for low pulses (conservative). It is optimistic only inside a step: at
       fs_hot the model gives 0.81 ns where the sweep finds 0.80 ns partial and 0.85 ns whole, and
       at tt 0.68 ns where 0.65 ns is partial and 0.70 ns whole.
   * - R18
     - The benches' measurement module, probe finder and deck writer sat in model/ beside the
       behavioural model, so model/ did not say what it holds.
     - minor
     - measure.py, probes.py and run_bench.py moved to benches/ with the pulse bench's
       pulse_sweep.py; model/ keeps the model, its fit, sweep and law check.
     - The README's file table and the imports that pytest runs.
     - Fixed.
   * - R19
     - Once the Schmitt's layout key is in the driver's configuration, a VPX branch halved in the
       schematic alone no longer reaches the simulated netlist, and the fault goes uncaught.
     - serious
     - tests/faults/vpx_branch_halved.patch halves the pair (M3 and M4, 15 um to 7.5 um) in
       cells/astgate_schmitt.sch and in layout/astgate_schmitt.tcl together, with
       ``build = "make netlist layout"``. On a patched copy the Schmitt alone still passes drc and
       lvs, and its range falls from 0.976 V to 0.558 V at tt.
     - The faults group of the whole run (``make law-check``).
     - Fixed. Caught in run G: the fitted law moves to VTH(0) 1.786 V and a range of
       0.606 V, and ``make law-check`` exits 2. Clean, ``make law-check`` fits VTH(0) 2.230 V and a range of 1.051 V to
       the extracted Schmitt at tt (run H), within 0.1 V of the typical 2.19 V and 1.01 V.
   * - R20
     - The slow mode's planted fault (segment B's NOR ignores the sensed PG) cannot show with SLOW
       high.
     - serious
     - tests/faults/segment_b_sense_ignored.patch ties the PGON inputs of B's NOR (M26 to VSS, M28
       to VSS) in cells/astgate_nog.sch and layout/astgate_core.tcl together, with
       ``build = "make netlist layout"``, so LVS still matches, and it is aimed at the locked row
       shoot_fall, whose bench ties SLOW low.
     - The faults group of the whole run.
     - Fixed. Caught in run J: shoot_fall reads 12.1 % to 16.5 % (ff_cold) against the 5 %
       limit, where the clean driver reads at most 0.084 %.
   * - S2
     - With SLOW as a third input of B's final stages (a NAND3 for PGB and a NOR3 for NGB, three
       stacked devices 1.5 times as wide), the core alone on its schematic took 0.23 ns more on the
       rising edge and 0.16 ns more on the falling edge at ss_hot, and 5.8 pJ more at tt, which
       would leave the driver near 1.90 ns against 2.0 ns and near 36 pJ against 36 pJ before
       extraction.
     - serious
     - SLOW enters one stage earlier, in the predriver's second stage (PAB = NOR(PAN, SLOWD), NBB =
       NAND(NBN, FAST)), whose devices are about a tenth as wide, and B's final stages stay
       two-input. A segment held off still has its pMOS gate at VDDH and its nMOS gate at VSS from
       its own final stage, and it joins or leaves only through that stage under the interlock,
       whose sense gates (NGOFF, PGON and the clamp's PGHIN) take both segments. doc/failures.rst
       records the first cut.
     - delay_rise, delay_fall and energy, the slow rows, slow_toggle_runts and slow_toggle_shoot.
     - Fixed. Extracted, the driver's delays at ss_hot are 1.725 ns rising and 1.770 ns
       falling and its energy at tt 33.0 pJ (run J); every slow row holds at every corner (runs
       J and K).
   * - R21
     - The runt count took SG's width at 10 % of VDDH against IN's at VDDH/2, so a whole pulse with
       slow edges counted as a runt and a partial pulse (SG to 1.24 V and back) did not.
     - serious
     - Both widths are taken at VDDH/2 with 1 ns of tolerance, and any SG excursion above 10 % that
       does not pass 90 %, or fall below 90 % that does not pass 10 %, is a runt.
     - pytest cases with known answers (a whole pulse with 1.4 ns and 1.05 ns edges is none, a pulse
       that peaks at 1.24 V is one, a gap that bottoms at 2.25 V is one), and wake_runts rerun.
     - Fixed. wake_runts reads 0 at every corner (run G).
   * - R22
     - The own wide-metal check read the core's GDS alone, while the macro's SG strap and rails are
       the widest metal, where the 0.6 um rule applies.
     - minor
     - ``make rules`` runs on the GDS of every drawn cell, the macro's included.
     - make rules in CI.
     - Fixed. No violation in any of the four cells (run G).
   * - R23
     - The LEF was no abstract. ``lef write`` gave each pin its whole net (IN with gate poly and
       Metal1 fingers 11 um inside the cell, SG with 26 Metal1 stripes), and no pin but VSS had a
       direction or use, so OpenROAD read SG as an input and a router could land on any inner
       shape. signoff's lef check passed that LEF.
     - serious
     - ``lef write -hide``: each pin is its label and every other shape one obstruction a layer.
       The top script sets each port's class and use where its label is made (IN, PD and SLOW input
       signal, VPX input analog, SG output signal, VDDH and VDDO inout power, VSS and VSSO inout
       ground), and labels SG over its whole Metal5 strap.
     - ``make lef-check`` (layout/lef_check.tcl in OpenROAD) prints every pin with its direction
       and use and fails on a pin that differs from the port table, a missing pin, an error or any
       warning but LEFPARS-2008; tests/test_lef_check.py runs it on hand-written cases (SG as an
       input, SLOW missing, no directions, an unknown site). The LEF before the fix fails it with
       53 problems. signoff's lef check.
     - Fixed. Nine pins as in the table (run V).
   * - R24
     - The abstract's supplies could not be reached from the chip's grid. With ``-hide``, Metal4
       and Metal5 were obstructed over the whole cell, and VDDO and VSSO came out as 1 um Metal3
       squares (their labels), so a TopMetal1 grid had no legal via down to them.
     - serious
     - The four supply rails rise to Metal5 along their length, with via3 and via4 arrays under
       them, and each is labelled on Metal5 over its whole rail (4 um wide). Nothing is drawn on
       TopMetal1 or TopMetal2. DRC, LVS and the macro's row held (macro_delay 1.765 ns at ss_hot
       against 1.764 ns before, run lef2), and so did the wide-metal check.
     - The pdngen run of ``make lef-check``: the macro placed in a small floorplan with a TopMetal1
       macro grid, each supply pin's connection read from the database (a via of its net's
       special wiring over the pin's Metal5 shape); cases with VDDO under obstructions and a
       0.3 um VSSO pin fail it.
     - Fixed. VDDH and VSS are each reached by 6 vias to TopMetal1, VDDO and VSSO by 1 each
       (run V).
   * - R25
     - The views left out SLOW. Held at 0 like a bias, SLOW would misstate the slow mode, and with
       arcs without a ``when`` signoff takes the slowest side state and simulates SLOW high.
     - serious
     - SLOW is an input signal in the LEF, and an input with its capacitance in the Liberty and in
       the Verilog view. IN to SG and PD to SG each have tables for ``when "!SLOW"`` and
       ``when "SLOW"``. VPX alone is a bias, held at 0 V.
     - signoff's logic, liberty and arcs checks of signoff/astgate_lib.toml at tt, ss_hot and
       ff_cold, against ngspice on the macro extracted from its top cell.
     - Fixed. SIGNOFF PASS for the Liberty view in runs lib1, V and lib3 (logic 6 of 6, liberty 25
       of 25, arcs 102 of 102 in run V). At ss_hot the Liberty's IN to SG delays at 4.4 pF and a
       0.1 ns input are 2.461 ns rising and 2.201 ns falling with SLOW high, and 1.846 ns and
       1.855 ns with SLOW low (run lib3).
   * - R26
     - The Liberty timed nothing of the wake: a function alone lets STA pass any spacing between a
       release of PD and a rising IN, and pulses inside the band of R17.
     - serious
     - The libraries state a recovery and a removal from PD falling to IN rising and minimum high
       and low pulse widths on IN, each the boundary of a bisection on the extracted macro, past
       the boundary by 5 % and 5 ps. The high pulse is bisected at both SLOW levels and the longer
       kept, because the slow mode's edges need a longer pulse to pass whole.
     - signoff's arcs check simulates the recovery, the removal and the low pulse width and
       disturbs each 30 % short. It notes that no allowed sequence shows the high pulse width,
       which changes no stored state, and leaves it out, so liberty/check_constraints.py
       (``make lib-check``, in ``make check``) simulates every constraint at its stated value with
       SLOW low and high and 30 % short of it.
     - Fixed. At ss_hot the libraries state a recovery of 1.590 ns, a removal of -1.216 ns and
       minimum pulse widths of 1.069 ns low and 1.038 ns high (run lib3); the recovery is longer
       than the failing case's 0.3 ns, since the latch is set through HOLD, S and the latch in
       turn. ``make lib-check`` passed its 36 cases at the three corners and signoff's arcs check
       passed the recovery, the removal and the low pulse width (run lib3).
   * - R27
     - CI took 29 min 26 s of its 30 (run G), with no room for the slow mode's two benches, its
       planted fault and the model bench's second mode. The five configurations ran one after
       another, and the threshold rows ran 300 simulations of five 1.6 us triangles at a 2 ns
       maximum step.
     - serious
     - The triangles of the thresholds bench and of the model's thresholds bench ramp in 1.4 us
       and stop at 2.85 us, with an 8 ns maximum step. The truncation control takes the step under
       2 ns some 20 ns ahead of each snap, so the maximum step changes no threshold. Against the
       old triangles VTH moves up by 0.52 mV to 0.94 mV and VTL down by 0.62 mV to 0.75 mV, at tt,
       sf_cold and fs_hot and in mismatch samples 1 and 2 at tt (3.3 V and 3.0 V). A 1.2 us ramp
       moved them by up to 2.1 mV. A simulation takes 7,600 to 7,900 time points in place of
       13,600 to 13,900, and 10.6 s in place of 15.4 s at tt. ``make check`` starts the five
       ``signoff run`` together, each into its own log, and gates the verdicts as before.
     - ``signoff sim`` of the thresholds bench with both decks, at each of the three corners with
       ``--samples 0`` and at tt with ``--samples 2``. The four block and macro configurations
       took 64.3 s one after another and 29.3 s together. Run I.
     - Fixed. Run I took 26 min 11 s, with SIGNOFF PASS for the core, Schmitt, pdctl and macro and
       SIGNOFF OPEN for the driver, on a machine where one to four other processes were busy
       through the run. The blocks and the macro had ended 70 s after the runs started, and the
       300 threshold simulations took 550 s on eight cores (13.1 s each, median). The faults group
       ends the run with about 370 s mostly on one core, because ``make law-check`` runs on a clean
       copy and then on the patched one, 185 s each.

       With the stress bench added, run R took 29 min 53 s, with two cores busy with another
       signoff run and the faults group cut short by a stale patch; its spec group took 1620 s,
       whose last 550 s were held by the model bench, 447 s to 514 s a corner, its block and
       driver decks one after another. The model bench now runs its five independent decks at
       once and the threshold deck's eleven VPX steps as four decks: at tt it takes 160 s, with
       every model parameter equal to the sequential bench's, and ``make law-check`` 11 s to 18 s.
       A threshold triangle ramped slowly only in windows around VTH and VTL moved no threshold by
       more than 0.01 mV and saved no time, because the ramp is a small share of the work
       (doc/threshold_ramp.rst); it was not adopted. Run S, with both changes, took 24 min 26 s on
       8 cores with nothing else running: SIGNOFF PASS for the core, Schmitt, pdctl and macro,
       SIGNOFF OPEN for the driver on gate_charge and stress_excess_v alone, and the faults group
       4 of 4 in 89 s; the driver's spec group took 1278 s.

       With the views, the six runs start together and the Liberty's run first characterises its
       libraries, one ngspice process a corner over its whole grid (72 runs a corner), and checks
       their constraints. Run V, ``make check`` in a used working tree with nothing else running,
       took 25 min 27 s: the characteriser took 6 min beside the driver's run (4 min 39 s alone in
       run lib3), signoff's run of the libraries ended 13 min after the start, and the driver's
       spec group took 1368 s, so the views add no time to the longest run. The constraint check
       took 57 s alone (run lib3).
   * - R28
     - Nothing measured the voltages across the devices against the kit's ratings. Every device is
       at the layout rules' minimum length for 3.3 V devices (Gat.a3 and Gat.a4), while "SG13G2
       Process Specification" (Sections 2.4 and 2.5) states the 3.3 V maximum VGS for 0.6 um nMOS
       and 0.5 um pMOS, and the supply reaches 3.6 V. At tt the output pMOS saw 3.54 V from gate to
       drain and the output nMOS 3.43 V on the switching bench.
     - serious
     - A stress bench (benches/stress.sp and benches/stress.py) on the macro with every block
       extracted, at the five corners: switching at 100 MHz with SLOW raised and lowered, then
       power-down as a static state. It prints each device's largest |VGS|, |VGD|, |VGB| and |VDS|
       with the worst device of each block, and rows of the project's own: stress_gate_v and
       stress_drain_v with no bound, stress_excess_v at most 0.1 V. The datasheet has a section on
       the device ratings. Eight attempts at the excess are recorded in the design failures.
     - The stress rows at every corner in ``signoff run signoff/astgate.toml``; tests/test_stress.py.
       Runs P, Q and R.
     - Open, pending with its figure. stress_excess_v fell from 0.594 V, 0.462 V and 0.717 V (tt,
       ss_hot, ff_cold, run P) to 0.258 V, 0.241 V and 0.264 V (run Q); 0.263 V at sf_cold and
       0.222 V at fs_hot. The largest gate voltage at tt is 3.529 V and the largest drain voltage
       3.558 V (run Q).
   * - R29
     - The bound on the excess named half its causes: PG kicked over VDDH while SG is kicked below
       VSS (the output pMOS), and NG kicked below VSS by the final NOR's late input while PG's rise
       pushes SG over VDDH (the output nMOS).
     - moderate
     - Attempts aimed at each pair, each with its delay at ss_hot, shoot-through and energy beside
       the excess: the NOR's inputs exchanged (kept), the NAND's inputs exchanged, NG turned off
       more slowly and NGOFF tripped earlier (not kept for the output pMOS); the NAND's exchange was
       later drawn and kept for NGOFF.
     - The design failures; the stress rows. Run Q.
     - Open within stress_excess_v. The output nMOS is at 0.060 V to 0.086 V over VDDH at every
       corner, under the bound, and the output pMOS at 0.107 V to 0.149 V (run Q). The NOR's
       exchange moved the delay at ss_hot from 1.723 ns and 1.768 ns to 1.686 ns and 1.783 ns, and
       the NAND's to 1.684 ns and 1.744 ns. The macro's figure is now set by floating stack nodes
       inside the core, which neither pair covers.
   * - R30
     - The largest rated stress was gate to source on the interlock's PG sense nMOS (3.47 V at tt),
       which one figure over VGS, VGD and VGB would hide behind the output pMOS.
     - moderate
     - |VGS|, |VGD|, |VGB| and |VDS| are four figures, each with its worst device; the sense gates
       joined the rated-length trial.
     - The stress bench's figures and report; doc/rated_length_trial.rst.
     - Fixed. At tt the PG sense nMOS sees 3.342 V and 3.354 V from gate to source (run Q); the
       largest VGS, 3.529 V, is on the core's nMOS gated by ARMED.
   * - R31
     - Time over 3.3 V at tt measured solver residue, since an off device rests at 3.3 V, and a
       power-down in the same run diluted the share and the rms currents.
     - moderate
     - The share counts time over 3.31 V over whole switching cycles only; power-down is its own
       static figure, over the last 10 ns of a power-down held for at least 30 ns; the currents are
       taken over whole cycles with SLOW low.
     - tests/test_stress.py: known answers for a device whose gate passes its drain, swapped source
       and drain, a kick shorter than a step, a missing node, time counted over whole cycles only,
       currents without the slow cycles, and a power-down not held long enough.
     - Fixed. The worst device's share at tt is 45.1 %, segment B's NOR pMOS beside NGB, and
       99.98 % at ff_cold (3.6 V); at ss_hot, sf_cold and fs_hot (3.0 V) it is 0 (run Q).
   * - R32
     - The rated-length trial could not hold the energy row at widths sized for equal edges, would
       spend the slow mode's delay margin, and the probe finder accepted only today's output
       widths.
     - moderate
     - Three sizings at 0.6 um nMOS and 0.5 um pMOS (widths kept, gate area kept, sense W/L kept)
       on the schematic, judged against 1.85 ns at ss_hot and 34 pJ at tt. The probe finder takes
       the output widths from the core's schematic.
     - doc/rated_length_trial.rst; tests/test_probes.py.
     - Fixed; the lengths are kept. The sizings predict 1.87 ns to 1.96 ns at ss_hot extracted,
       and 36.3 pJ, a 2.08 ns slow rise time and 35.8 pJ as their second misses.
   * - R33
     - Peak currents held against DC lifetime figures fail by construction.
     - minor
     - The mean VDDO and VSSO currents and SG's rms current at ff_cold are held against "SG13G2
       Process Specification" (Section 2.15); peaks are printed with no bound.
     - doc/layout.rst from the stress bench's currents. Run Q.
     - Fixed. VDDO and VSSO 1.79 mA mean on 8 um (0.22 mA/um against 2 mA/um), SG 10.57 mA rms on
       a 13.65 um strap (0.77 mA/um); peaks 56.5 mA, 62.3 mA and 56.0 mA (run Q). The Metal1
       finger stripes were not measured.
   * - R34
     - 1 ns pulses (10 %, 90 % duty) overlapped 13 % at ss_hot; SG's low reached 15 %.
     - serious
     - Sense weak sides 4 um, stronger final turn-off.
     - duty_ends rows, sense_ratio_restored fault.
     - Fixed (README, run W).
   * - R35
     - Documents claimed no runt on any power-down entry, a power-down current six times the
       leakage, and no power-up order.
     - minor
     - Claim narrowed; window ends before release; VDDH first.
     - New powerdown window test; run pd1.
     - Fixed (README).
