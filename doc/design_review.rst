Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the
plan, each working concrete failing cases through it. A second reading of the plan and the
specification added case S1. Each line gives the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and its state. "Run A" is the whole
``signoff run signoff/astgate.toml`` on the sources of commit 44e9223, on the schematic.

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
     - Fingers met. Qg is 14.65 pC at tt (run A), so the load is real, but it lies under the 15 pC
       bound. The bound came from a hand estimate of 5.5 pF, and the kit's model of the specified
       switch gives 14.7 pC with an ideal ramp drive in a scratch run
       outside the project. The row stays open in the pending list.
   * - R2
     - An interlock through whole predriver chains stacks the turn-off of one chain and the turn-on
       of the other, 2.4 ns at ss_hot.
     - serious
     - Both chains run in parallel from DRV, and only the final stages wait for the opposite gate
       to be sensed off.
     - delay_rise and delay_fall at ss_hot and fs_hot, dead times printed by the switching bench.
     - Met. Delays 1.37 ns and 1.60 ns at ss_hot, 1.22 ns and 1.42 ns at fs_hot, dead times
       216 ps and 204 ps at ss_hot (run A).
   * - R3
     - Odd and even chains with the stated polarities deadlock with both output devices off.
     - serious
     - Both chains are non-inverting, and the final stages are a NAND for PG and a NOR for NG.
     - function_tt and function.
     - Met, 8 of 8 cycles at every corner (run A).
   * - R4
     - A shoot-through window that starts at the input edge holds the turning-off device's own
       gate charge, so a clean stage reads negative and real crowbar can hide.
     - serious
     - Crowbar is the integral of max(0, min(i_p, i_n)), which a current in one path alone cannot
       raise (see S1 for which currents).
     - pytest known answers (displacement-only pulse, overlapping pulses in both orders), and the
       planted interlock fault on shoot_rise.
     - Met. The fault reads 6.9 % to 15.6 % against 0.085 % at most without it (run A).
   * - R5
     - The arming latch sets on the gated input right after release, so a release during a PWM
       high gives a runt pulse.
     - serious
     - Power-down holds S high through HOLD, and the latch sets only on a real low of S.
     - Wake bench and its own row wake_runts; the logic bench once the RTL exists.
     - Wake met, no runt at any corner (run A). The logic bench is not built yet.
   * - R6
     - With the first threshold targets, VTH(0) at sf_cold leaves under 0.5 V of headroom and the
       range at fs_hot falls to 0.38 V.
     - serious
     - The window is placed low with a strong nMOS stack (VTL about 1.1 V at 3.0 V).
     - Thresholds bench at all five corners with 30 mismatch samples.
     - Met. Range at least 0.756 V (fs_hot), headroom at least 0.875 V (sf_cold, 3.0 V), VTL
       spread at most 6.7 mV (run A).
   * - R7
     - At 450/220 um with a taper of 3 the driver takes about 42 pJ at tt.
     - minor
     - Output stage 300/150 um, taper of 4 or more.
     - Row energy at tt.
     - Met, 30.7 pJ (run A).
   * - R8
     - About 160 CPU-minutes of simulation would push CI past its aim.
     - minor
     - Short benches with a bounded maximum time step, and the time of each CI run recorded.
     - Wall time of the CI run.
     - Run A took 7.1 minutes on 8 cores (55 CPU-minutes). The first whole CI run on a fresh
       clone took 461 s on 8 cores.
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
     - Under 1e-4 pC at every corner (run A).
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
       at a corner with a little less crowbar.
