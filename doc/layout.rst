Layout
======

Each drawn cell is one Magic Tcl script in layout/ that places the kit's hv device generators
(``sg13g2::sg13_hv_pmos`` and ``sg13g2::sg13_hv_nmos``) and straps them, through the drawing
procedures that all four scripts share (layout/draw.tcl: um, rect, text, stack and fet).
``make layout`` runs the Schmitt, pdctl and core scripts, then the macro's, in batch Magic with the
kit's magicrc, and writes each cell, its device cells and its GDS to build/layout/, and the
macro's LEF beside them. fet stops the script when the generator hands back a device cell that was
made for other parameters, because the generator names its cells by a short hash of their
parameters and draws into an existing cell of the same name.

The macro
---------

astgate_driver is 220.7 um by 65.5 um, 14458 um2 as signoff measures it. The Schmitt (bottom) and
the power-down control (top) stand in a column at the left, and the core fills the rest. Between
the column and the core runs a channel of Metal4 tracks on a 1 um pitch, one for each net between
the blocks (S, HOLD, the Schmitt's VDDH, DRV and CLAMP), and each block's Metal3 pad reaches its
track on a short Metal3 stub. DRV and CLAMP take the tracks next to the core, so that their stubs
into the core's left edge cross no other landing. The VSS of pdctl comes down a Metal4 line at the
left edge, because the DRV pad of pdctl sits over that block's VSS rail. The core's SLOW pad lies
at the height of the gap between the Schmitt and pdctl, so SLOW runs on one Metal3 strap (35 um)
from the left edge through that gap and under the channel's tracks to the pad, and needs no track
of its own. The script reads every block's box and pad positions from the built cells, so the
straps follow the blocks, but the ends of the core's VDDH and VSS rails, the x extents of its VDDO
and VSSO rails and its SG bar are written in the script as numbers and must follow a redrawn core
by hand. The longest strap between blocks
is the HOLD track (56 um).

.. figure:: astgate_driver_layout.png

   astgate_driver as built by ``make layout`` at commit d548402, drawn by doc/plot_layout.py from
   build/layout/astgate_driver.gds.

The four supply rails rise to Metal5 along their whole length. The core's VDDO and VSSO rails and
the macro's VDDH and VSS rails are 4 um of Metal2 and Metal3, and the top cell paints Metal4 and
Metal5 over each of them with via3 and via4 arrays over the whole rail, so that a chip's TopMetal1
grid can drop TopVia1 onto any point of a rail. Nothing is drawn on TopMetal1 or TopMetal2.

The LEF
~~~~~~~

``make layout`` writes the LEF with Magic's ``lef write -hide``. Each pin is the top cell's shape
under its label, on the label's layer alone, and everything else is one obstruction a layer, so a
router cannot land on a net's inner wiring. Every supply is therefore labelled on Metal5 over its whole
rail, and SG over its whole strap. The top script sets each port's direction and use right after
its label and ``port make`` (the ``text`` procedure of layout/draw.tcl takes them as optional
arguments), because Magic applied them to one label of two when they were set later. The supplies
are INOUT, as in the kit's own SRAM macros, since a supply pin neither drives nor only receives a
signal. The Metal5 obstruction covers only SG's part inside the core, so the supply pins stay open
from above.

The pins of the LEF written in run W (README), in um from the macro's lower left corner:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction, use
     - Layer
     - Edge
     - Position
     - Width
   * - IN
     - input, signal
     - Metal3
     - left, 1.5 um in
     - y 8.30 to 8.68
     - 0.38
   * - VPX
     - input, analog
     - Metal3
     - left, 1.5 um in
     - y 10.40 to 10.78
     - 0.38
   * - PD
     - input, signal
     - Metal3
     - left, 1.5 um in
     - y 56.93 to 57.31
     - 0.38
   * - SLOW
     - input, signal
     - Metal3
     - left, the whole 34.85 um strap
     - y 25.82 to 26.20
     - 0.38
   * - SG
     - output, signal
     - Metal5
     - right, x 201.59 to 220.67
     - y 25.14 to 40.38
     - 15.24
   * - VDDH
     - inout, power
     - Metal5
     - top
     - x 34.50 to 178.26
     - 4.00
   * - VDDO
     - inout, power
     - Metal5
     - top
     - x 188.63 to 219.67
     - 4.00
   * - VSSO
     - inout, ground
     - Metal5
     - bottom
     - x 200.98 to 218.47
     - 4.00
   * - VSS
     - inout, ground
     - Metal5
     - bottom
     - x 34.50 to 179.38
     - 4.00

The currents come from the stress bench at ff_cold over the same full-strength cycles as the
output straps' table below, in run W (README). The allowed current is the DC figure of "SG13G2
Process Specification" (Section 2.15) that the straps' table cites, 2 mA per um on Metal2 to Metal5,
for the Metal5 pin alone and for the whole rail of four layers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Mean at ff_cold
     - Rms at ff_cold
     - Peak
     - Allowed, Metal5 pin (4 um)
     - Allowed, rail (16 um)
   * - VDDH
     - 1.06 mA
     - 2.95 mA
     - 16.3 mA
     - 8 mA
     - 32 mA
   * - VDDO
     - 1.79 mA
     - 8.03 mA
     - 56.4 mA
     - 8 mA
     - 32 mA
   * - VSSO
     - 1.80 mA
     - 8.49 mA
     - 62.1 mA
     - 8 mA
     - 32 mA
   * - VSS
     - 1.06 mA
     - 2.97 mA
     - 20.7 mA
     - 8 mA
     - 32 mA

Every mean, the figure held against electromigration as for the straps below, is under a quarter
of what the Metal5 pin alone allows. The rms of VDDO and VSSO, for heating, is about the Metal5
pin's own figure and about a quarter of the whole rail's.

``make lef-check`` reads the platform's technology LEF and the macro's LEF in OpenROAD
(layout/lef_check.tcl), prints each pin's direction, use and shapes and fails on any that differs
from the table above or is missing. It then places the macro fixed in a die 20 um larger on every
side, with TopMetal2 stripes of the four supplies across the die, and runs pdngen with a TopMetal1
macro grid of one or more stripes over each supply pin. A supply pin counts as connected only when its
net's special wiring has a via on the pin's shape and one to TopMetal1 over it. Any error, and any
warning but Magic's obsolete NOWIREEXTENSIONATPIN, fails the check. On the LEF of run W the
grid lands six TopVia1 on VDDH and on VSS and one on VDDO and on VSSO, and the check passes.
tests/test_lef_check.py runs it on hand-written LEFs in tests/cases/lef/: one that passes, and
SG as an input, SLOW missing, pins without direction or use (as plain ``lef write`` gave them),
VDDO as a 1 um Metal3 square under Metal4 and Metal5 obstructions (pdngen stops with PDN-0006),
VSSO too thin for a TopVia1 (no via, so not connected) and an unknown site (a warning), each of
which fails with its message. signoff's lef check (``signoff run signoff/astgate_driver.toml``)
judges the size and that every shape lies under a pin or an obstruction, but neither directions nor
what a router reads.

The Schmitt input
-----------------

astgate_schmitt is 20.45 um by 25.62 um (524 um2). Its thresholds rest on the ratio of the input
pMOS M2 and the VPX pair M3 and M4 to the input nMOS M5, so these are matched. The pMOS row under
VDDH holds M2 and the pair in one n-well, all in 2.5 um fingers of one orientation, in the order
M3 M4 M2 M4 M3, so that each half of the pair has its centroid on M2, with a dummy tied to VDDH at
each end. The pair is drawn in cells of three fingers rather than finger by finger, because fifteen
one-finger cells with their rings would not fit the column. M5 stands between two dummies tied to
VSS in the bottom row, followed by M8 and M6, and the output pMOS M7 and the hold pMOS M1 close the
pMOS row. Gates and drains reach a channel of six Metal3 tracks on Metal2, and the tracks of IN and
VPX end in pads on the left edge, those of OUT and HOLD on the right edge. The width of the VPX pair
is one row of the script's table.

Above the VDDH rail stands the VPX decap M9, a pMOS of four 7 um fingers 4 um long with its source,
drain and ring on VDDH, its ring strapped to the rail like the rows' rings, and the n-well filled
between it and the pMOS row. Its far gate bar is reached from the VPX track by a Metal4 riser that
crosses the pMOS row's Metal3 straps, and the cell stays below the macro's SLOW strap.

The power-down control
----------------------

astgate_pdctl is 26.3 um by 16.0 um (421 um2): one pMOS row in one n-well under the VDDH rail and
one nMOS row over the VSS rail, each rail 1.2 um of Metal1 and Metal2 with a tie strip under it.
The devices stand in columns with each pMOS above its nMOS partner, so every gate and drain drops
on Metal2 straight into a channel of nine Metal3 tracks. From the nMOS row up, the tracks carry
CLAMP, ARM_N, HOLD_N, DRV_N, S, PD, DRV, ARM and HOLD. This order keeps ARM, which is held high
only through two series pMOS, away from S, DRV and DRV_N, which switch every cycle, and keeps PD
away from HOLD_N. The nets inside one row (SET, KEEP, GATE and HSTACK) are strapped on Metal2. PD has its pad at the left end of its track, and S, HOLD, DRV
and CLAMP leave the channel on Metal2 at the right for pads on the right edge.

The core
--------

astgate_core (predriver, non-overlap generator and output stage) is drawn by one Magic Tcl
script, layout/astgate_core.tcl, from the kit's own hv device generators
(``sg13g2::sg13_hv_pmos`` and ``sg13g2::sg13_hv_nmos``). ``make layout`` runs it in batch Magic
with the kit's magicrc and writes build/layout/astgate_core.mag, its device cells and
build/layout/astgate_core.gds. The cell is 185.2 um by 65.5 um, 12132 um2 as signoff measures it.

.. figure:: astgate_core_layout.png

   astgate_core as built by ``make layout``, drawn by doc/plot_layout.py from
   build/layout/astgate_core.gds.

Floor plan
----------

Every pMOS stands in the top row with its ring of n-well ties under the VDDH rail, and every
nMOS in the bottom row with its ring of substrate ties over the VSS rail. Each device is one
generator cell of fingers of at most 10 um, placed 2.4 um from its neighbours, with the finger
count of the schematic. Each row is placed from a table of one line a device. Left to right, the
rows hold the predriver (the p chain, the n chain, the SLOW buffer, the PAB NOR and the NBB
NAND), a column of jumpers, and the non-overlap generator: the clamp-gate AND, the sense gates of
PG and NG, then the final stages of segment A (NG NOR and PG NAND) and of segment B (NGB NOR and
PGB NAND), and in the bottom row the clamp.

The output devices follow in two pairs, segment B's device next to the final stages and segment
A's beyond it, each pair on its own rail with a shared SG strap. Each output device has its own
gate, reached on its own track.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Fingers
     - Gate
     - Source
   * - output pMOS, segment B (M4)
     - 210 um
     - 21
     - PGB
     - VDDO
   * - output pMOS, segment A (M1)
     - 90 um
     - 9
     - PG
     - VDDO
   * - output nMOS, segment B (M5)
     - 100 um
     - 10
     - NGB
     - VSSO
   * - output nMOS, segment A (M2)
     - 50 um
     - 5
     - NG
     - VSSO
   * - clamp (M3)
     - 20 um
     - 2
     - CG
     - VSS

The output pMOS stand on the VDDO rail at least 4 um from the VDDH wells, so their n-wells are
tied to VDDO and every other n-well to VDDH. The output nMOS stand at the right end of the bottom
row, 22 um from the clamp's ring, and their body is the substrate, tied to VSS through their own
rings. Both pairs end at the same x, so the SG bar over the nMOS lies within the pMOS strap.

The gates and drains meet in a channel between the rows. Each net has a horizontal Metal3 track
in the upper half of the channel for the top row and one in the lower half for the bottom row.
Devices drop to their tracks on Metal4, and a Metal4 jumper joins the two tracks of a net. The
jumpers of DRV and SLOW stand at the left edge beside their ports, and every other jumper in the
column between the predriver and the non-overlap generator. Each track spans only its jumper and
the devices on it. The series nodes inside the NANDs, the NORs and the clamp-gate stack (PABM,
NBBM, PGHM, PGONM, NGOFFM, CGM, PGM, NGM, PGMB and NGMB) are strapped in Metal3 between
neighbouring devices.

The order of the tracks keeps apart nets that swing in opposite directions on an edge, because
the coupling between such neighbours counts twice in the delay. From the bottom of each half, the
nets that rise with SG (NGOFF, PGON, PGHIN, PA, PAB, NB, NBB and DRV) come first, then the
nets that hold still while the driver switches (CLAMP, ARMED, CG, SLOW, FAST and SLOWD), then
the nets that fall (PAN, NBN, NG, NGB, PG and PGB). With the tracks in another order and every
track starting at a jumper on the left edge, macro_delay read 2.03 ns at ss_hot, over its 2.0 ns
limit. This order and the shorter tracks bring it to 1.79 ns.

Ports and straps
----------------

.. list-table::
   :header-rows: 1

   * - Net
     - Metal
     - Width
   * - VDDH, VSS
     - Metal1 strip on the rings, Metal2 and Metal3 rail
     - 0.3 um strip, 1.25 um rail
   * - VDDO, VSSO
     - Metal2 and Metal3 rail
     - 4 um
   * - SG
     - Metal3, Metal4 and Metal5 over the drain fingers of each output device, Metal5 across each
       pair, Metal5 bar over the nMOS pair
     - 4.55 um strap, 15.2 um bar
   * - DRV, CLAMP, SLOW
     - Metal3 track at the left edge
     - 0.3 um

Every port is labelled on metal in the top cell, in the schematic's order (DRV, CLAMP, SLOW, SG,
VDDH, VDDO, VSSO, VSS). PA, NB, PG, NG, CG, PGB and NGB are labelled at the left ends of their
upper tracks, so that the benches can probe them as in the schematic.

The supply and SG straps are held against the DC current densities of "SG13G2 Process
Specification" (Section 2.15), figures for DC lifetime: 1 mA per um of width on Metal1 and 2 mA per
um on Metal2 to Metal5, as the design's architecture quotes them (the PDF's text could not be
extracted on this machine, so the figures were not read from it here). VDDO and VSSO carry current
one way, so their mean is held against the figure; SG carries it both ways, so its rms is, for
heating. The currents come from the stress bench at ff_cold, the corner that draws the most, over
the longest run of whole switching cycles with SLOW low (run W). The layers in
parallel add.

.. list-table::
   :header-rows: 1

   * - Strap
     - Width
     - Allowed
     - Measured at ff_cold
     - Per um
   * - VDDO, Metal2 and Metal3 rail
     - 4 um each, 8 um
     - 16 mA
     - 1.79 mA mean
     - 0.22 mA/um
   * - VSSO, Metal2 and Metal3 rail
     - 4 um each, 8 um
     - 16 mA
     - 1.80 mA mean
     - 0.22 mA/um
   * - SG strap, Metal3 to Metal5
     - 4.55 um each, 13.65 um
     - 27.3 mA
     - 10.56 mA rms
     - 0.77 mA/um
   * - SG bar, Metal5
     - 15.2 um
     - 30.4 mA
     - 10.56 mA rms
     - 0.69 mA/um

The peaks, printed with no bound because the figures are for DC: VDDO 56.4 mA, VSSO 62.1 mA and SG
55.7 mA at ff_cold. At tt the means are 1.57 mA and 1.57 mA and SG's rms 8.8 mA. The Metal1 stripes
over the output devices' drain fingers and the rails inside the core were not measured against the
Metal1 figure; each finger carries its share of SG's current only as far as the vias to Metal2.

The Metal1 strips along the rings are 0.3 um wide. A wider strip falls into the wide-metal class,
whose 0.22 um space the gate bars inside the generator's rings do not keep.

The generator names each device cell by a hash of its parameters written as text, and draws into
an existing cell of the same name. A pMOS of two 7.0 um fingers took the cell of one 3.0 um
finger, so the core's script writes every finger width with two decimals, which moves the hashes
apart and changes no size, because every finger of the kit lies on the 10 nm grid.

Rule checks
-----------

The kit's DRC and LVS run through ``signoff run`` of each drawn cell's configuration (items drc and lvs),
and the extraction with its capacitance is the netlist that every bench holding the core simulates.

The specification asks for two of the kit's rules to be measured by a script of the project's own
as well. The latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie) is measured by signoff's drc: a scratch layout of one hv nMOS drawn without ties
failed on LU.b, and the planted fault that leaves the rings of both output nMOS out of the layout
fails the drc item of astgate_core on LU.b. The project therefore writes no LU.b script of its own.

signoff's drc does not report the wide-metal spacing rules. On a scratch layout, two Metal1 lines
1 um wide and 0.20 um apart (0.22 um required) and two Metal2 lines 0.21 um apart (0.24 um
required) passed with no item, although its log shows M1.e and M2.e run. The kit's deck measures a layer
against its own wide part with shielding on, so the facing line of a wide pair is shielded; a
KLayout check written the same way misses the same pairs. layout/wide_metal_space.py measures these rules on the built GDS with KLayout and exits 1
on any violation:

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Wide line
     - Parallel run
     - Space
   * - M1.e
     - Metal1
     - over 0.3 um
     - over 1 um
     - 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - over 0.39 um
     - over 1 um
     - 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - over 10 um
     - over 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - over 5 um
     - over 50 um
     - 5 um

``make rules`` runs it on the GDS of every drawn cell, the macro's included, whose SG strap and
rails are the widest metal and where the 0.6 um rule applies, in CI too, and the pending list keeps the wide-metal spacing
as an item of the tool with this script standing in.
