Layout of the core
==================

astgate_core (predriver, non-overlap generator and output stage) is drawn by one Magic Tcl
script, layout/astgate_core.tcl, from the kit's own hv device generators
(``sg13g2::sg13_hv_pmos`` and ``sg13g2::sg13_hv_nmos``). ``make layout`` runs it in batch Magic
with the kit's magicrc and writes build/layout/astgate_core.mag, its device cells and
build/layout/astgate_core.gds. The cell is 117.3 um by 55.7 um, 6534 um2 as signoff measures it.

.. figure:: astgate_core_layout.png

   astgate_core as built by ``make layout``, drawn by doc/plot_layout.py from
   build/layout/astgate_core.gds.

Floor plan
----------

Every pMOS stands in the top row with its ring of n-well ties under the VDDH rail, and every
nMOS in the bottom row with its ring of substrate ties over the VSS rail. Each device is one
generator cell of fingers of at most 10 um, placed 2.4 um from its neighbours. Left to right, the
rows hold the two predriver chains side by side (p chain, then n chain), the sense gates of PG and
NG, the clamp-gate AND, and then the final stages next to the output devices that they drive: the
pMOS row ends with the NG NOR's pull-up and the PG NAND's pull-up beside the output pMOS, and the
nMOS row with the NAND's and the NOR's pull-downs and the clamp beside the output nMOS.

The gates and drains meet in a channel between the rows. Each net has a horizontal Metal3 track
in the upper half of the channel for the top row and one in the lower half for the bottom row.
Devices drop to their tracks on Metal4, and a Metal4 jumper at the left edge joins the two tracks
of a net. The series nodes inside the NAND, the NOR and the clamp-gate stack (PGM, NGM and CGM)
are strapped in Metal3 between neighbouring devices.

The output pMOS (300 um, 30 fingers) closes the top row on its own VDDO rail, 4 um from the VDDH
wells, so its n-well is tied to VDDO and every other n-well to VDDH. The output nMOS (150 um,
15 fingers) stands alone at the right end of the bottom row, 22 um from the clamp's ring. Its
source is VSSO, and its body is the substrate, tied to VSS through its own ring. Both output
devices carry their drains on a strap of Metal3, Metal4 and Metal5 over half their fingers, and
a Metal5 bar over the nMOS joins the two straps across the channel (SG).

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
     - Metal3, Metal4 and Metal5 over the drain fingers, Metal5 bar over the nMOS
     - 4.55 um strap, 13.5 um bar
   * - DRV, CLAMP
     - Metal3 track at the left edge
     - 0.3 um

Every port is labelled on metal in the top cell, and PA, NB, PG, NG and CG are labelled on their
tracks so that the benches can probe them as in the schematic. The supply and SG straps are sized
by an rms budget of 1 mA per um of width, summed over the layers in parallel, because the kit's
layout rules give no current density. An edge carries the 14.6 pC of the switch gate as a pulse of
about 40 mA peak, so at 100 MHz VDDO and VSSO carry about 6 mA rms and SG about 9 mA rms. Every
strap stays under 0.8 mA/um rms and 5 mA/um at the peak.

The Metal1 strips along the rings are 0.3 um wide. A wider strip falls into the wide-metal class,
whose 0.22 um space the gate bars inside the generator's rings do not keep.

Rule checks
-----------

The kit's DRC and LVS run through ``signoff run signoff/astgate_core.toml`` (items drc and lvs),
and the extraction with its capacitance is the netlist that every bench holding the core simulates.

The specification asks for two of the kit's rules to be measured by a script of the project's own
as well. The latch-up rule LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie) is measured by signoff's drc: a scratch layout of one hv nMOS drawn without ties
failed on LU.b, and the planted fault that leaves the output nMOS's ring out of the layout fails
the drc item of astgate_core on LU.b. The project therefore writes no LU.b script of its own.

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

``make rules`` runs it on the core, in CI too, and the pending list keeps the wide-metal spacing
as an item of the tool with this script standing in.
