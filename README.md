# astgate_driver

astgate_driver is a gate-driver macro for the power switch of an on-chip buck regulator, on IHP
SG13G2. It drives the gate of a 2 mm by 0.45 um sg13_hv nMOS switch rail to rail from a 3.3 V PWM at
100 MHz. Its input is a CMOS Schmitt trigger whose upper threshold VTH is tuned by a control voltage
VPX, after "CBiCMOS Driver for Switching Power MOSFET Transistors" (Section 4, Figure 3). A power-down
pin gates the input and clamps the switch gate low. Every device is sg13_hv MOS on VDDH = 3.3 V
(3.0 V to 3.6 V, 0 C to 100 C).

The whole macro is drawn in Magic, one Tcl script a cell: the Schmitt input, the power-down control
and the core (predriver, non-overlap generator and output stage) as blocks, and astgate_driver as the
top cell that places and joins them and carries the nine ports and the LEF. Each block and the macro
pass the kit's DRC and LVS, and every bench simulates the blocks as extracted, with their wiring
capacitance. The macro's own bench simulates it as extracted from its top cell, wiring between the
blocks included.

A behavioural model (model/) fitted to block simulations predicts the delays within 1 % of the
transistors at every corner, and gives the threshold law, duty-cycle distortion and a jitter
estimate. The power-down pin comes with a logic view of the power-down control and a phase-shed
sequencer for the regulator's controller, in SystemVerilog (rtl/). For the integrator's timing,
`make lib` characterises the extracted macro into a Liberty view at tt, ss_hot and ff_cold, which
signoff judges against ngspice together with the macro's Verilog view (doc/liberty.rst). The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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
| SLOW | input | slow-edge mode, active high: segment A of the output stage alone; tie to VSS for the full-strength mode |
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
for the opposite output gate to be sensed off before turning their device on. Each sense reports
its gate on within a 1 ns input pulse, so the order holds at both ends of the duty range. The clamp's gate is
CLAMP and PG sensed high, so the clamp never fights the output pMOS. The output stage is two
segments on one SG strap, A (90 um pMOS, 50 um nMOS) and B (210 um, 100 um). SLOW high holds B off
through its own final stages, since SLOW gates the second predriver stage of B's chains, and the
interlock senses both segments' gates, so SLOW may change at any time.

## Views

Every view is built by `make` from the sources, and only the sources are committed.

| View | Made by | Checked by |
|---|---|---|
| schematic | xschem schematics of the five leaf cells (cells/), hand-written SPICE levels of the core and the macro (netlist/); `make netlist` writes build/netlist/ | signoff's lvs of each drawn block and of the macro against it |
| SPICE | `signoff extract` of each drawn block and of the macro's top cell, inside each `signoff run` | every row of the specification on the extracted blocks (signoff/astgate.toml), the macro's own row (signoff/astgate_driver.toml) |
| GDS | `make layout`: one Magic Tcl script a cell (layout/) | signoff's drc and lvs of each block and of the macro, and `make rules` (wide-metal spacing) |
| LEF | `make layout`: `lef write -hide` on the macro's top cell, each pin its label with its direction and use | signoff's lef check, and `make lef-check` (OpenROAD reads it, places the macro and reaches its four supplies with a TopMetal1 grid) |
| Liberty | `make lib`: liberty/characterise.py on the macro extracted from its top cell, one library a corner (tt, ss_hot, ff_cold) under build/lib/ | signoff/astgate_lib.toml (logic, liberty and arcs against ngspice), and `make lib-check` (every stated constraint simulated in both modes) |
| Verilog | rtl/astgate_driver.sv, the macro's arming latch and ports | the logic check of signoff/astgate_lib.toml, against ngspice and the Liberty's function |
| model | model/ (the fitted threshold law and stage delays), fitted by the model bench of signoff/astgate.toml | its model_delay row against the transistors at every corner, and `make law-check` |
| datasheet | doc/datasheet.rst, with tables written by doc/datasheet_table.py, doc/ratings_table.py and doc/liberty_table.py from signoff's values | the runs that each table and plot names |

## Results

Figures at the five corners of the specification (tt 3.3 V 27 C, ss_hot 3.0 V 100 C, ff_cold
3.6 V 0 C, sf_cold 3.0 V 0 C, fs_hot 3.0 V 100 C), worst corner first, from run W unless a row
names another run. Rows with mismatch hold in every sample. Every block is drawn and extracted as
committed, and SLOW is low in every row of the specification. The runs of earlier designs are
listed in doc/runs.rst.

| Run | Command | Sources | Netlist |
|---|---|---|---|
| W | `make check` in a used working tree with signoff's runs and the libraries removed first, 28 min 57 s on 8 cores with nothing else running | commit d548402 | every block drawn and extracted, the macro extracted from its top cell with its LEF and Liberty view, every planted fault; SIGNOFF PASS for the core, Schmitt, pdctl, macro and Liberty view, SIGNOFF OPEN for the driver on gate_charge and stress_excess_v alone |
| M2 | `make crossings`, and `signoff sim signoff/astgate_core.toml core` at tt, ss_hot and ff_cold | sources of commit d548402 | the crossing corners of doc/corners.rst |
| vpx2 | `make vpx-delay` | sources of commit d548402 | the macro extracted from its top cell, its delay at tt into 4.4 pF against VPX (doc/datasheet.rst) |
| L2 | `make model-sweep` | sources of commit d548402 | the model bench at tt on the extracted blocks, and the model's PWM sweep in both modes |
| pd1 | `signoff sim signoff/astgate.toml powerdown --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 0` | commit 8143202 | as run W; the power-down current averaged over a window that ends before the release edge |

| Figure | Limit | Value, worst corner |
|---|---|---|
| PWM cycles reproduced rail to rail, of 8 | at least 8 | 8, every corner |
| SG rise time, 10 % to 90 % | at most 1.0 ns (stretch 0.7) | 0.494 ns, ss_hot |
| SG fall time, 90 % to 10 % | at most 1.0 ns (stretch 0.7) | 0.369 ns, ss_hot |
| propagation delay, rising | at most 2.0 ns | 1.673 ns, ss_hot |
| propagation delay, falling | at most 2.0 ns | 1.692 ns, ss_hot |
| rise-to-fall delay difference | at most 0.5 ns | 0.053 ns, ff_cold |
| the same, 20 mismatch samples at each corner | at most 0.5 ns | 0.059 ns, ff_cold sample 20 |
| shoot-through, rising edge | at most 5 % | 0.0001 %, fs_hot |
| shoot-through, falling edge | at most 5 % | 0.0055 %, ff_cold |
| driver energy per cycle | at most 36 pJ at tt | 33.6 pJ, tt |
| VTH range, VPX 0 to VDDH, 30 samples | at least 0.4 V | 0.786 V, fs_hot sample 13 |
| VDDH less the highest VTH at 3.0 V, 30 samples | at least 0.5 V | 0.826 V, sf_cold sample 4 |
| VTL spread over VPX, 30 samples | at most 0.1 V | 7.2 mV, ff_cold sample 19 |
| SG through power-down and wake, PWM low | at most 0.5 V | 1.9 mV, ff_cold |
| wake edge delay, 5 ns after release | at most 2.0 ns | 1.673 ns, ss_hot |
| power-down supply current at 100 C (run pd1) | at most 1 uA (stretch) | 0.020 uA, ff_cold |
| runt pulses at SG on wake and power-down entry, PD asserted with PWM low or after SG has risen (own row) | none | 0, every corner |
| switch-gate charge Qg (own row, tt) | 15 pC to 21 pC | 14.65 pC, missed |
| band of high input pulses reaching SG part way, VPX at 0 (own row) | reported | 0.25 ns (tt, ff_cold, sf_cold) to 0.35 ns (fs_hot) |
| band of low input pulses reaching SG part way, VPX at 0 (own row) | reported | 0.10 ns (ff_cold) to 0.20 ns (ss_hot, fs_hot) |
| 1 ns pulses at 10 % and 90 % duty, VPX at 0 and at VDDH, macro extracted from its top cell: overlap on each edge (own rows) | at most 5 % of the edge's SG charge | 0.0055 %, ff_cold (90 % duty, falling edge, VPX at VDDH) |
| the same: SG's peak in a high pulse (own rows) | at least 90 % of VDDH | 93.0 %, ss_hot, VPX at 0 |
| the same: SG's trough in a low pulse (own rows) | at most 10 % of VDDH | 6.4 %, ss_hot, VPX at VDDH |
| SLOW high: SG rise time (own row) | at most 2.0 ns | 1.391 ns, ss_hot |
| SLOW high: SG fall time (own row) | at most 2.0 ns | 0.853 ns, ss_hot |
| SLOW high: delay, rising (own row) | at most 3.0 ns | 2.264 ns, ss_hot |
| SLOW high: delay, falling (own row) | at most 3.0 ns | 2.016 ns, ss_hot |
| SLOW high: shoot-through, rising and falling edge (own rows) | at most 5 % | 0.0001 % (fs_hot) and 0.0024 % (ff_cold) |
| SLOW high: peak VDDO current over the full mode's (own row) | at most 0.5 | 0.462, ff_cold (26.0 mA against 56.4 mA) |
| SLOW high: driver energy per cycle (own row, tt) | at most 24 pJ | 21.2 pJ |
| SLOW toggled at ten phases, rising and falling: runts (own row) | none | 0, every corner |
| the same: worst shoot-through around a change (own row) | at most 5 % | 0.0055 %, ff_cold |
| core edge time, the core alone (core_edge_time) | at most 1.0 ns | 0.494 ns, ss_hot |
| Schmitt alone, VTH range (schmitt_vth_range) | at least 0.4 V | 0.818 V, ss_hot |
| pdctl alone: S to DRV delay, function errors (own rows) | at most 0.15 ns, none | 0.145 ns, 0 |
| macro extracted from its top cell, worse delay (macro_delay, here at all five corners) | at most 2.0 ns | 1.713 ns, ss_hot (falling; rising 1.697 ns) |
| area: Schmitt, pdctl, core, macro | reported | 524, 421, 12132 and 14458 um2 |
| model's delay against the transistors, worse edge of both modes | at most 15 % | 0.49 %, fs_hot |
| logic bench and reset test: failures, unknown outputs | none | 0 and 0 |
| sequencer's flow: setup slack (slow), hold slack (fast), 5 % derate | at least 0 | 0.274 ns and 0.124 ns |
| sequencer's flow: routing violations | none | 0 |
| replay of the pdctl view against the transistor cell (own row, tt) | no mismatch | 0 |

Device voltages against the kit's ratings (stress bench; the specification gives no limit, the
rows are the project's own, design review R28 to R33):

| Figure | Limit | Value |
|---|---|---|
| largest gate voltage, \|VGS\|, \|VGD\| or \|VGB\| (stress_gate_v) | reported | 3.529 V at tt, 3.813 V at ff_cold |
| largest drain-source voltage (stress_drain_v) | reported | 3.625 V at tt, 3.932 V at ff_cold |
| largest device voltage less VDDH (stress_excess_v) | at most 0.1 V | 0.332 V, sf_cold and ff_cold (0.273 V to 0.325 V elsewhere), missed |
| SG highest and lowest over switching | reported | 3.377 V and -0.133 V at tt |
| VDDO and VSSO mean, SG rms at ff_cold | reported, against the DC figures of doc/layout.rst | 1.79 mA, 1.80 mA and 10.56 mA |

The excess over VDDH is open in signoff/pending. Its worst device at every corner is the middle
node of segment B's final NAND, which floats to -0.27 V to -0.33 V once its lower device, gated by
NGOFF, turns off after the upper one. The sense gates sized for 1 ns pulses make NGOFF fall faster,
which deepened that node from the 0.222 V to 0.264 V of the design before them (doc/failures.rst
records the attempts, doc/datasheet.rst the device ratings). Every device stays at the layout
rules' minimum length: the rated lengths were tried and cost delay that the slow mode needs
(doc/rated_length_trial.rst).

The integrator's views (design review R23 to R26):

| Figure | Result |
|---|---|
| LEF pins read by OpenROAD (`make lef-check`) | IN, PD, SLOW input signal, VPX input analog on Metal3 at the left edge; SG output signal, the 15.2 um Metal5 strap at the right edge; VDDH, VDDO inout power and VSS, VSSO inout ground, 4 um Metal5 rails along the top and bottom edges |
| supply pins reached by a TopMetal1 macro grid | VDDH and VSS by 6 vias each, VDDO and VSSO by 1 each |
| Liberty and Verilog views against ngspice (signoff/astgate_lib.toml) | SIGNOFF PASS at tt, ss_hot and ff_cold: logic 6 of 6, liberty 25 of 25, arcs 102 of 102 |
| Liberty IN to SG delay at 4.4 pF and a 0.1 ns input, SLOW low, worst corner | 1.835 ns rising and 1.804 ns falling at ss_hot; read at the switching bench's 0.15 ns input edge, 0.18 ns and 0.13 ns over that bench's delays into the switch (doc/datasheet.rst) |
| the same with SLOW high | 2.442 ns and 2.150 ns at ss_hot |
| recovery, removal, minimum low and high pulse on IN at ss_hot | 1.590 ns, -1.216 ns, 1.069 ns and 1.026 ns; every one simulated at its value in both modes and 30 % short by `make lib-check` |

The delay margin left at ss_hot is 0.31 ns in the driver's run and 0.29 ns in the macro's own
(1.713 ns). SLOW enters the predriver's second stage for segment B, not B's final stages, which
kept the cost of the segmented output stage down (doc/failures.rst, doc/design_review.rst S2). The
macro's longest strap between blocks is the HOLD track, 56 um.

Every planted fault is caught in run W. The interlock fault, the NG sense of both PG stages tied
high in the layout and the schematic alike, reads shoot_rise 10.7 % to 16.6 %. Segment B's NOR
ignoring the sensed PG (SLOW low) reads shoot_fall up to 7.6 % (ff_cold, and over 5 % at three
corners). The sense gates' weak sides put back at 1.5 um read 6.3 % overlap on the falling edge
after a 1 ns high pulse at ss_hot in the macro's run. The arming latch set while S is high reads
1887 failures in the logic bench. In the core's own run, both output nMOS drawn without their
substrate ties fail drc on LU.b. The VPX branch halved in the Schmitt's schematic and layout
together is rejected by `make law-check` (VTH at VPX = 0 1.786 V against 2.19 V).

The crossing corners (slow and cold, fast and hot at low supply, passives against transistors, and
the switch drain at 3.6 V) are recorded in doc/corners.rst, every row met with every block drawn
and extracted (run M2). The core's edge time at ss_hot_vsw, 0.497 ns, is 3 ps over that of ss_hot.

The switch-gate charge misses the project's own bound of 15 pC. The bound came from a hand
estimate of 5.5 pF for the switch, and three recorded attempts in doc/gate_charge/ (the switch
alone under an ideal ramp, a hand calculation from the kit's model parameters, and a check of its
fingering and drain load), named in the row's out_of_reach, show that the kit's model of the
specified switch takes 14.66 pC on its own. The figure belongs to the load and not to the driver,
and the row stays open in signoff/pending.

![SG in both modes at tt](doc/slow_modes_tt.png)

SG and the VDDO current over one cycle in each mode at tt (run W), drawn by doc/plot_slow.py.

![switching at tt](doc/switching_tt.png)

One PWM cycle at tt with every block extracted (run W), drawn by doc/plot_switching.py. PG and NG
are segment A's output gates.

![layout of astgate_core](doc/astgate_core_layout.png)

astgate_core as built by `make layout`, drawn by doc/plot_layout.py. doc/layout.rst describes it.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command: runs the benches at every corner and mismatch sample, the kit's DRC and LVS and the extraction, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failed stands in signoff/pending |
| ngspice 45 | simulation, one thread a run |
| xschem | netlists the leaf cells from source |
| Magic 8.3 | draws the core from layout/astgate_core.tcl |
| KLayout Python module ($PYTHON_EXE) | the wide-metal spacing check and the layout plot |
| IHP SG13G2 under PDK_ROOT | models (ngspice, with OSDI), xschem symbols, Magic tech and device generators |
| Icarus Verilog 13 | the logic bench, the reset test and the replay's logic side |
| Yosys with read_slang, OpenROAD, OpenROAD flow scripts ($FLOW_HOME) | the sequencer's flow on the kit's ihp-sg13g2 platform, and the LEF check (OpenROAD with the platform's technology LEF) |
| Python 3 with numpy, pytest | measurement module, probe finder, model and their tests |
| matplotlib | the plots of doc/ and `make model-sweep` (not needed by the tests) |

## Use

The driver switching at tt on the extracted core, printing its figures and rows and naming the
rows missed (it fails only when the run fails or a figure is missing):

    make tt

The tests (netlists, layout, pytest, the wide-metal check, the LEF check, the sequencer's flow, the
Liberty view with its constraint check, a `signoff run` of each of the six configurations, the
pending list and the stress rows at each corner):

    make check

`bash .ci/run` installs what the tests need and calls `make check`. It fails unless the runs of
signoff/astgate_core.toml, astgate_schmitt.toml, astgate_pdctl.toml and astgate_driver.toml
(the drawn blocks and the macro) and astgate_lib.toml (the macro's Liberty and Verilog views, after
`make lib` and `make lib-check`) end SIGNOFF PASS and the run of signoff/astgate.toml (the driver,
every locked row of the specification) ends SIGNOFF PASS or SIGNOFF OPEN. What is not met or not
built yet stands in signoff/pending, which CI prints. Other targets:

| Target | What it does |
|---|---|
| `make layout` | runs the layout scripts of the Schmitt, pdctl, core and macro in batch Magic, writing each cell's .mag and .gds, and the macro's LEF, to build/layout/ |
| `make rules` | the project's own wide-metal spacing check on the GDS of every drawn cell |
| `make lef-check` | the macro's LEF in OpenROAD: each pin's direction and use against the port table, and pdngen with a TopMetal1 grid over the placed macro, which must reach all four supply pins |
| `make crossings` | the crossing corners of benches/crossings.toml, bench by bench, outside CI |
| `make signoff` | the six `signoff run`s, without the tests |
| `make lib` | the macro's Liberty view at tt, ss_hot and ff_cold, characterised on its extracted top cell by liberty/characterise.py, the three corners at once (4 min 39 s alone, run lib3); writes build/lib/CORNER/astgate_driver.lib (doc/liberty.rst) |
| `make lib-check` | each constraint of the libraries (recovery, removal, low and high pulse width on IN) simulated at its stated value with SLOW low and high, and 30 % short of it |
| `make vpx-delay` | the IN to SG delay at tt into 4.4 pF against VPX, which the libraries hold at 0 V, outside CI; writes build/lib/vpx_delay/tt.json for doc/liberty_table.py |
| `make flow` | the sequencer through the stock OpenROAD flow at its slow and fast corners (53 s on 2 cores); `make check` runs it |
| `make model-sweep` | the model bench at tt, then the model's PWM sweep from 10 % to 90 % duty, 1000 cycles each, in both modes (about 4 minutes); writes build/model/sweep.txt and doc/model_sweep.png |
| `make law-check` | the model bench at tt, and the fitted threshold law held to its typical values |

## Files

| Folder | Contents |
|---|---|
| cells/ | the five leaf cells as xschem schematics and symbols, drawn by hand |
| netlist/ | astgate_core and astgate_driver, hand-written SPICE |
| layout/ | draw.tcl (the drawing procedures that every script sources), astgate_schmitt.tcl, astgate_pdctl.tcl and astgate_core.tcl (the blocks), astgate_driver.tcl (the macro's top cell), wide_metal_space.py (the wide-metal spacing check) and lef_check.tcl (the LEF check in OpenROAD) |
| benches/ | ngspice decks (switching, thresholds, powerdown, wake, slow, slow_toggle, pulses, duty_ends, core, macro, load_charge, stress, the driver fixture and the model bench's block decks model_*.sp), crossings.toml, and the benches' Python: measure.py (figures from the saved waveforms), probes.py (output devices by their nets), stress.py (every device's voltages and the straps' currents), run_bench.py (writes and runs the switching, wake, slow, slow_toggle and stress decks), pulse_sweep.py (the pulses bench) and duty_ends.py (the duty_ends bench on the macro) |
| model/ | the behavioural model: astgate_model.py (its equations), edges.py (its measurement code), model_bench.py (the fit and the comparison with the transistors), sweep.py and law_check.py |
| rtl/ | astgate_pdctl.sv (logic view of the power-down control), astgate_driver.sv (the macro's Verilog view) and astgate_seq.sv (phase-shed sequencer) |
| liberty/ | the Liberty characteriser: characterise.py, its ngspice session (session.py), its measurement code (waveform.py) and its Liberty writer (writer.py), and vpx_delay.py (the delay against VPX) |
| tb/ | the logic bench, the reset test and the replay bench, with their runners |
| flow/ | the sequencer's ORFS configuration, constraints, run script and report reader |
| signoff/ | configurations of the driver, each drawn block, the macro and its Liberty view, the locked limits, the pending list |
| tests/ | pytest, cases/ (own inputs), faults/ (planted faults as patches) |
| doc/ | datasheet (with datasheet_table.rst, datasheet_modes.rst and datasheet_ratings.rst, generated by datasheet_table.py and ratings_table.py), design review, failure notes, the runs, layout notes, the Liberty view, corner crossings, the rated-length trial, the threshold-ramp trial, and the plots with their scripts |

## Measurement notes

Shoot-through on an edge is the integral of max(0, min(i_p, i_n)) over the half period after the
edge, where i_p and i_n are the channel currents of the output pMOS and nMOS taken from the device
models, over the switch-gate charge of that edge. The extraction writes one device a gate stripe
and renumbers them, so benches/probes.py finds every output finger by its nets in the simulated
netlist (VDDO to SG, SG to VSSO, and SG to VSS for the clamp) and the bench sums their currents.
Each role's fingers must add up to that role's width in the core's schematic netlist, which
`make netlist` writes to build/netlist/astgate_core.spice and the same walker reads, so a resized
stage needs no edit of the probes. A missing schematic, or one without a role, fails the bench.
The VDDO and VSSO pin currents
carry the output devices' gate displacement current and read low (see doc/design_review.rst), so
the switching bench prints them only for comparison (shoot_rise_pin_pct, shoot_fall_pin_pct).
Driver energy is the energy from VDDH and VDDO over one period less the switch-gate charge times
VDDH.
