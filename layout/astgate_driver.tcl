# run from build/layout after the three blocks: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/astgate_driver.tcl
#
# The Schmitt (below) and the power-down control (above) stand in a column left of the core, each
# with VDDH on top and VSS at the bottom. The nets between the blocks run on Metal4 in a channel
# between the column and the core, and meet the blocks' Metal3 pads on short Metal3 stubs.
# Positions of pads and rails are read from the built blocks, so the straps follow them.

snap internal
drc off
source [file join [file dirname [info script]] draw.tcl]

# box of a built cell, and the box of one of its labels, in the cell's own um
proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

# findlabel leaves the box where it was when the label is missing, so the box is first shrunk to
# a point that no label of these cells covers
proc label_box {cell net} {
    load $cell
    select top cell
    box -1000um -1000um -1000um -1000um
    findlabel $net
    set found [box values]
    if {[lindex $found 0] == -1000} { error "$cell has no label $net" }
    return $found
}

foreach cell {astgate_schmitt astgate_pdctl astgate_core} {
    set bounds($cell) [cell_box $cell]
}
foreach {cell nets} {
    astgate_schmitt {IN VPX HOLD OUT VDDH VSS}
    astgate_pdctl {PD S HOLD DRV CLAMP VDDH VSS}
    astgate_core {DRV CLAMP SLOW SG VDDH VSS VDDO VSSO}
} {
    foreach net $nets { set label($cell,$net) [label_box $cell $net] }
}

load astgate_driver -force
snap internal
drc off

# placements: each block's box at x y; origin() shifts a block's own coordinates into the macro's
set margin 1.0
set column [expr {max([lindex $bounds(astgate_schmitt) 2] - [lindex $bounds(astgate_schmitt) 0],
                      [lindex $bounds(astgate_pdctl) 2] - [lindex $bounds(astgate_pdctl) 0])}]
set channel 7.2
lassign $bounds(astgate_core) cx1 cy1 cx2 cy2
set height [expr {$cy2 - $cy1}]
set x_core [expr {$margin + $column + $channel}]

proc place {cell name x y} {
    global bounds origin
    lassign $bounds($cell) x1 y1
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    set origin($cell) [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

place astgate_schmitt xschmitt $margin 0
place astgate_pdctl xpdctl $margin [expr {$height - ([lindex $bounds(astgate_pdctl) 3] - [lindex $bounds(astgate_pdctl) 1])}]
place astgate_core xcore $x_core 0
set x_column_end [expr {$margin + $column}]

# the core's drawn rails and SG bar, in its own um: the VDDH and VSS rails end at these x, 10.4 um
# and 21.6 um short of VDDO and VSSO, the VDDO and VSSO rails span these x, and the bar covers the
# drain stripes of the output nMOS pair
set core(vddh_end) 143.96
set core(vss_end) 145.08
set core(bar) {167.29 10.47 182.53 55.55}
set core(vddo) {154.33 185.37}
set core(vsso) {166.68 184.17}
proc core_x {x} { global origin; return [expr {$x + [lindex $origin(astgate_core) 0]}] }
proc core_y {y} { global origin; return [expr {$y + [lindex $origin(astgate_core) 1]}] }

# a label's box in the macro's um, and its centre
proc at {cell net} {
    global label origin
    lassign $label($cell,$net) x1 y1 x2 y2
    lassign $origin($cell) dx dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc middle {cell net} {
    lassign [at $cell $net] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# channel: one Metal4 track a net, 0.38 um wide on a 1 um pitch, each reached from a pad by a
# Metal3 stub that runs from the pad's centre to the track. DRV and CLAMP take the tracks next to
# the core, so that their stubs into the core cross no other track's landing. VSS runs at the left
# edge, because the DRV pad of pdctl sits over that block's VSS rail.
set x_track [expr {$margin + $column + 0.8}]
foreach net {S HOLD VDDH DRV CLAMP} {
    set track($net) $x_track
    set x_track [expr {$x_track + 1.0}]
}
set track(VSS) [expr {$margin / 2.0}]

proc stub {x1 y x2} {
    rect metal3 [expr {min($x1, $x2)}] [expr {$y - 0.19}] [expr {max($x1, $x2)}] [expr {$y + 0.19}]
}

# vias from a metal level up to Metal4 at one point
proc land {x y {from 3}} {
    rect metal$from [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    for {set level $from} {$level < 4} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect metal[expr {$level + 1}] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

proc vertical {x y1 y2} {
    rect metal4 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
}

# nets between the blocks, pad to pad through the net's track
foreach {net from to} {
    S astgate_schmitt,OUT astgate_pdctl,S
    HOLD astgate_pdctl,HOLD astgate_schmitt,HOLD
    DRV astgate_pdctl,DRV astgate_core,DRV
    CLAMP astgate_pdctl,CLAMP astgate_core,CLAMP
} {
    set x $track($net)
    lassign [middle {*}[split $from ,]] x1 y1
    lassign [middle {*}[split $to ,]] x2 y2
    stub $x1 $y1 $x
    stub $x $y2 $x2
    land $x $y1
    land $x $y2
    vertical $x $y1 $y2
}

# rails over the core, widened in Metal2 and Metal3 out to the macro's top and bottom edges,
# where the core leaves room. By the core's rms budget of 1 mA a um of width, the 8 um of VDDH
# carries the 3 mA to 4 mA rms that the predriver and final stages draw at 100 MHz; VDDO and VSSO
# are the core's own 4 um rails, sized for the output stage.
lassign [at astgate_core VDDH] - vddh_y1
lassign [at astgate_core VSS] - - - vss_y2
foreach layer {metal2 metal3} {
    rect $layer $x_core [expr {$vddh_y1 - 0.15}] [core_x $core(vddh_end)] $height
    rect $layer $x_core 0 [core_x $core(vss_end)] [expr {$vss_y2 + 0.15}]
}

# the four supply rails rise to Metal5 over their whole Metal3, so that the chip's grid can drop
# vias onto them through the obstructions of the LEF
lassign [at astgate_core VDDO] - vddo_y1 - vddo_y2
lassign [at astgate_core VSSO] - vsso_y1 - vsso_y2
set supply(VDDH) [list $x_core [expr {$vddh_y1 - 0.15}] [core_x $core(vddh_end)] $height]
set supply(VSS) [list $x_core 0 [core_x $core(vss_end)] [expr {$vss_y2 + 0.15}]]
set supply(VDDO) [list [core_x [lindex $core(vddo) 0]] [expr {$vddo_y1 - 0.15}] [core_x [lindex $core(vddo) 1]] [expr {$vddo_y2 + 0.15}]]
set supply(VSSO) [list [core_x [lindex $core(vsso) 0]] [expr {$vsso_y1 - 0.15}] [core_x [lindex $core(vsso) 1]] [expr {$vsso_y2 + 0.15}]]
foreach net {VDDH VSS VDDO VSSO} {
    lassign $supply($net) x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# the column's rails: VDDH of pdctl and VSS of the Schmitt join the core's on Metal2 across the
# channel; VDDH of the Schmitt rises on its track and VSS of pdctl falls at the left edge
foreach {cell net} {astgate_pdctl VDDH astgate_schmitt VSS} {
    lassign [at $cell $net] x1 y1 - y2
    rect metal2 $x1 [expr {$y1 - 0.2}] [expr {$x_core + 1.0}] [expr {$y2 + 0.2}]
}
lassign [at astgate_schmitt VDDH] x_low
lassign [middle astgate_schmitt VDDH] - y_low
lassign [middle astgate_pdctl VDDH] - y_high
rect metal2 $x_low [expr {$y_low - 0.3}] [expr {$track(VDDH) + 0.3}] [expr {$y_low + 0.3}]
land $track(VDDH) $y_low 2
land $track(VDDH) $y_high 2
vertical $track(VDDH) $y_low $y_high
lassign [middle astgate_pdctl VSS] - y_high
lassign [middle astgate_schmitt VSS] - y_low
foreach y [list $y_low $y_high] {
    rect metal2 [expr {$track(VSS) - 0.3}] [expr {$y - 0.3}] [expr {$margin + 1.0}] [expr {$y + 0.3}]
    land $track(VSS) $y 2
}
vertical $track(VSS) $y_low $y_high

# inputs: Metal3 from the left edge to each pad. The core's SLOW pad lies between the Schmitt and
# pdctl, so its stub crosses the column and the channel, under the channel's tracks.
foreach {cell net} {astgate_schmitt IN astgate_schmitt VPX astgate_pdctl PD astgate_core SLOW} {
    lassign [middle $cell $net] x y
    stub 0 $y $x
}

# SG: a Metal5 strap from the core's SG bar to the right edge, as wide as the bar
lassign $core(bar) bar_x1 bar_y1 bar_x2 bar_y2
set x_right [core_x [expr {$cx2 + 1.0}]]
set bar_middle [core_y [expr {($bar_y1 + $bar_y2) / 2.0}]]
set half_bar [expr {($bar_x2 - $bar_x1) / 2.0}]
rect metal5 [core_x [expr {$bar_x2 - 1.0}]] [expr {$bar_middle - $half_bar}] $x_right [expr {$bar_middle + $half_bar}]

# ports, in the schematic's order, each with its direction and use. The LEF's pin is the label's
# area, so every supply is labelled over its whole Metal5 rail and SG over its whole strap. The
# supplies are inout, as in the kit's own macros.
foreach {cell net use} {astgate_schmitt IN signal astgate_schmitt VPX analog astgate_pdctl PD signal astgate_core SLOW signal} {
    lassign [middle $cell $net] - y
    text $net metal3 0 [expr {$y - 0.19}] 0.4 [expr {$y + 0.19}] 1 input $use
}
text SG metal5 [core_x [expr {$bar_x2 - 1.0}]] [expr {$bar_middle - $half_bar}] $x_right [expr {$bar_middle + $half_bar}] 1 output signal
foreach {net use} {VDDH power VDDO power VSSO ground VSS ground} {
    text $net metal5 {*}$supply($net) 1 inout $use
}

select top cell
save astgate_driver
gds write astgate_driver
lef write astgate_driver -hide
quit -noprompt
