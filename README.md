# astgate_driver

astgate_driver is a gate-driver macro for the power switch of an on-chip buck regulator, on IHP
SG13G2. It drives the gate of a 2 mm by 0.45 um sg13_hv nMOS switch rail to rail from a 3.3 V PWM at
100 MHz. Its input is a CMOS Schmitt trigger whose upper threshold VTH is tuned by a control voltage
VPX, after "CBiCMOS Driver for Switching Power MOSFET Transistors" (Section 4, Figure 3). A power-down
pin gates the input and clamps the switch gate low. Every device is sg13_hv MOS on VDDH = 3.3 V
(3.0 V to 3.6 V, 0 C to 100 C).

This first cut is the whole driver as schematic transistors. The core (predriver, non-overlap
generator and output stage) is not drawn yet, so every figure below is from the schematic.

## Block diagram

```
        VPX (through the user's resistor)
         |
 IN ---> schmitt --S--> pdctl --DRV--> predrv p chain --PA--> nog: NAND --PG--> out: pMOS ---+
           ^             |  |       +-> predrv n chain --NB--> nog: NOR  --NG--> out: nMOS ---+-- SG
           +----HOLD-----+  |                                 ^  PG, NG sensed               |
 PD ----------------------->+-- CLAMP --------------------> nog: AND ---CG--> out: clamp ----+
                                        |<------------------ astgate_core ------------------->|
```

| Pin | Kind | Description |
|---|---|---|
| IN | input | PWM, 0 to VDDH, high turns the switch on |
| VPX | input | threshold control, 0 to VDDH; at VDDH the input has one threshold |
| PD | input | power-down, active high |
| SG | output | switch gate |
| VDDH | supply | Schmitt, power-down logic, interlock and predriver |
| VDDO | supply | output pMOS source and n-well, the same 3.3 V rail as VDDH outside the macro |
| VSSO | ground | output nMOS source only, joined to VSS outside the macro |
| VSS | ground | substrate, body ties, clamp source and every other source |

The input stage is a NOR of IN and HOLD with a series pMOS pair in parallel with its IN pMOS. The
pair's upper device is gated by VPX and its lower device by the trigger's output, so it adds pull-up
only on a rising input and raises VTH as VPX falls. VTL is the plain stage threshold. The arming latch
in pdctl is reset by PD and set only by a real low of S, so a release during a PWM high withholds that
pulse. Both predriver chains run in parallel from DRV, and the final NAND (PG) and NOR (NG) each wait
for the opposite output gate to be sensed off before turning their device on. The clamp's gate is
CLAMP and PG sensed high, so the clamp never fights the output pMOS.

## Results

Figures from the schematic, at the five corners of the specification (tt 3.3 V 27 C, ss_hot 3.0 V
100 C, ff_cold 3.6 V 0 C, sf_cold 3.0 V 0 C, fs_hot 3.0 V 100 C). Rows with mismatch hold in every
sample. "run A" is `signoff run signoff/astgate.toml` on the sources of commit 44e9223
(7.1 minutes on 8 cores).

| Figure | Limit | Value | Worst corner | Netlist | Run |
|---|---|---|---|---|---|
| PWM cycles reproduced rail to rail, of 8 | at least 8 | 8 | every corner | schematic | A |
| SG rise time, 10 % to 90 % | at most 1.0 ns (stretch 0.7) | 0.500 ns | ss_hot | schematic | A |
| SG fall time, 90 % to 10 % | at most 1.0 ns (stretch 0.7) | 0.360 ns | ss_hot | schematic | A |
| propagation delay, rising | at most 2.0 ns | 1.372 ns | ss_hot | schematic | A |
| propagation delay, falling | at most 2.0 ns | 1.600 ns | ss_hot | schematic | A |
| rise-to-fall delay difference | at most 0.5 ns | 0.228 ns | ss_hot | schematic | A |
| rise-to-fall delay difference, 20 mismatch samples at each corner | at most 0.5 ns | 0.238 ns | ss_hot, sample 19 | schematic | A |
| shoot-through, rising edge | at most 5 % | 0.085 % | ff_cold | schematic | A |
| shoot-through, falling edge | at most 5 % | 0.687 % | ff_cold | schematic | A |
| driver energy per cycle | at most 36 pJ at tt | 30.7 pJ | tt | schematic | A |
| VTH range, VPX 0 to VDDH, 30 mismatch samples at each corner | at least 0.4 V | 0.756 V | fs_hot, sample 23 | schematic | A |
| VDDH less the highest VTH at 3.0 V, 30 samples | at least 0.5 V | 0.875 V | sf_cold, sample 1 | schematic | A |
| VTL spread over VPX, 30 samples | at most 0.1 V | 6.7 mV | ff_cold, sample 17 | schematic | A |
| SG through power-down and wake, PWM low | at most 0.5 V | 2.5 mV | ff_cold | schematic | A |
| wake edge delay, 5 ns after release | at most 2.0 ns | 1.371 ns | ss_hot | schematic | A |
| power-down supply current at 100 C | at most 1 uA (stretch) | 0.128 uA | ff_cold | schematic | A |
| runt pulses at SG on wake and power-down entry (own row) | none | 0 | every corner | schematic | A |
| switch-gate charge Qg (own row, tt) | 15 pC to 21 pC | 14.65 pC, missed | tt | schematic | A |
| model's delay against the transistors | at most 15 % | not built | | | |
| power-down logic bench, reset test, flow slack and routing | as locked | not built | | | |
| core area | reported | not drawn | | | |

Other figures of run A at tt: delays 0.992 ns rising and 1.110 ns falling, dead time at the output
gates 152 ps on the rising edge and 133 ps on the falling edge (ss_hot 216 ps and 204 ps), clamp
crowbar charge under 1e-4 pC at every corner, and power-down current 0.09 uA at 100 C. Thresholds
of `signoff sim signoff/astgate.toml thresholds --corner tt` on the same sources (3.3 V): VTL 1.18 V at every VPX, VTH 2.13 V, 1.97 V, 1.57 V,
1.20 V and 1.19 V at VPX = 0, 1/4, 1/2, 3/4 and 1 of VDDH.

The switch-gate charge misses the project's own bound of 15 pC. That bound came from a hand
estimate of 5.5 pF for the switch, and the kit's model of the specified switch gives 14.7 pC with
an ideal ramp drive (a scratch run outside the project), so the figure belongs to the load and not
to the driver. The row stays open in signoff/pending.

![switching at tt](doc/switching_tt.png)

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: runs the benches at every corner and mismatch sample and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failed stands in signoff/pending |
| ngspice 45 | simulation, one thread a run |
| xschem | netlists the leaf cells from source |
| IHP SG13G2 under PDK_ROOT | models (ngspice, with OSDI) and xschem symbols |
| Python 3 with numpy, pytest | measurement module and its tests |

## Use

The driver switching at tt, printing its figures:

    make tt

The tests (netlist, pytest, the whole `signoff run`, and the pending list):

    make check

`bash .ci/run` installs what the tests need and calls `make check`. It fails unless the last line of
`signoff run` is SIGNOFF PASS or SIGNOFF OPEN. What is not met or not built yet stands in
signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols, generated by cells/generate_cells.py from its size table |
| netlist/ | astgate_core and astgate_driver, hand-written SPICE |
| benches/ | ngspice decks: switching, thresholds, powerdown, wake, and the driver fixture that the three whole-driver decks include |
| model/ | measure.py, which computes the switching, powerdown and wake figures from the saved waveforms |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest, cases/ (own inputs), faults/ (planted faults as patches) |
| doc/ | design review, failure notes, and the switching plot with its generator plot_switching.py |

## Measurement notes

Shoot-through on an edge is the integral of max(0, min(i_p, i_n)) over the half period after the
edge, where i_p and i_n are the channel currents of the output pMOS and nMOS taken from the device
models, over the switch-gate charge of that edge. The VDDO and VSSO pin currents carry the output
devices' gate displacement current and read about 2 points low (see doc/design_review.rst), so the
switching bench prints them only for comparison (shoot_rise_pin_pct, shoot_fall_pin_pct). Driver
energy is the energy from VDDH and VDDO over one period less the switch-gate charge times VDDH.
