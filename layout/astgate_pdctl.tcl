# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/astgate_pdctl.tcl
#
# pMOS row in one n-well under the VDDH rail, nMOS row over the VSS rail, and a channel of Metal3
# tracks between them. Every device is placed so that its gate and drains drop on Metal2 straight
# into the channel; a p drop and an n drop of different nets that share a column are kept apart by
# the order of their tracks. Nets local to one row (SET, KEEP, GATE, HSTACK) are strapped on Metal2
# across their fingers.

load astgate_pdctl -force
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# rows, channel and rails (um)
set pitch(p) 0.78
set pitch(n) 0.83
set rail 1.2
set n_edge 4.1
set track 0.6
# ARM is held high only through two series pMOS, so its track lies away from S, DRV and DRV_N,
# which switch every cycle. PD lies away from HOLD_N for the same reason.
set tracks {CLAMP ARM_N HOLD_N DRV_N S PD DRV ARM HOLD}
set track_base 4.6
foreach net $tracks index [lsearch -all $tracks *] {
    set y_track($net) [expr {$track_base + $index * $track}]
    set start($net) 1e9
    set end($net) -1e9
}
set p_edge [expr {$track_base + ([llength $tracks] - 1) * $track + 0.9}]
set height [expr {$p_edge + 5.7}]
set width 26.3

# Metal1 and Metal2 pads of a via1 over x1..x2, y1..y2 (0.2 um square)
proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.05}] [expr {$x2 + 0.03}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.03}] [expr {$y1 - 0.05}] [expr {$x2 + 0.03}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
}

# Metal2 from a via at x y_from down or up to the net's track, with its via2
proc drop {net x y_from} {
    global y_track start end
    set y $y_track($net)
    set y1 [expr {min($y, $y_from) - 0.15}]
    set y2 [expr {max($y, $y_from) + 0.15}]
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set start($net) [expr {min($start($net), $x)}]
    set end($net) [expr {max($end($net), $x)}]
}

# one device: diffusion's left edge at x, the net of each S/D stripe from left to right, and the
# stripe beside which the gate via sits. A supply stripe runs on Metal1 to its rail, a local net
# gets a via 0.78 um into the fingers, which the shortest (1 um) finger still reaches, and any
# other net drops from a via at the channel side. The gate bar lies at the channel side.
proc device {name kind w nf x nets gate at} {
    global pitch n_edge p_edge height rail local
    set finger [expr {double($w) / $nf}]
    if {$kind eq "p"} {
        set inner $p_edge
        set outer [expr {$p_edge + $finger}]
        set sign 1
        fet $name p $finger 0.4 $nf [expr {$x - 0.62}] [expr {$p_edge - 0.62}] 0 viagate 0 topc 0 botc 1
        set supply VDDH
        set rail_edge [expr {$height - $rail}]
    } else {
        set inner $n_edge
        set outer [expr {$n_edge - $finger}]
        set sign -1
        fet $name n $finger 0.45 $nf $x [expr {$outer - 0.18}] 0 viagate 0 topc 1 botc 0
        set supply VSS
        set rail_edge $rail
    }
    set first [expr {$x + 0.15}]
    set last [expr {$first + $nf * $pitch($kind)}]

    foreach net $nets k [lsearch -all $nets *] {
        set xs [expr {$first + $k * $pitch($kind)}]
        if {$net eq $supply} {
            set y [expr {$outer - $sign * 0.3}]
            rect metal1 [expr {$xs - 0.13}] [expr {min($y, $rail_edge)}] [expr {$xs + 0.13}] [expr {max($y, $rail_edge)}]
        } elseif {$net in {SET KEEP GATE HSTACK}} {
            set y [expr {$inner + $sign * 0.78}]
            via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
            lappend local($net) $xs $y
        } else {
            set y [expr {$inner + $sign * 0.22}]
            via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
            drop $net $xs $y
        }
    }

    # gate via on the bar, the bar widened 0.14 um away from the fingers
    set xg [expr {$first + $at * $pitch($kind)}]
    set xg [expr {min(max($xg, $first + 0.13), $last - 0.13)}]
    set y [expr {$inner - $sign * 0.29}]
    via1 [expr {$xg - 0.1}] [expr {$y - 0.1}] [expr {$xg + 0.1}] [expr {$y + 0.1}]
    drop $gate $xg $y
}

# pMOS row: name, width, fingers, left edge, stripe nets, gate and its stripe
foreach {name w nf x nets gate at} {
    M15  1 1  1.30 {VDDH HOLD_N}                 PD     0
    M16  1 1  2.93 {HOLD_N VDDH}                 ARM_N  1
    M19  2 1  4.56 {HOLD VDDH}                   HOLD_N 1
    M2   2 1  6.19 {ARM SET}                     S      1
    M1   2 2  7.77 {SET VDDH SET}                PD     1
    M3   2 1 10.13 {SET ARM}                     ARM_N  0
    M7   2 1 11.71 {ARM_N VDDH}                  ARM    1
    M21  6 3 13.34 {CLAMP VDDH CLAMP VDDH}       ARM    1
    M10  4 1 16.48 {VDDH DRV_N}                  ARM    0
    M9  10 4 18.06 {VDDH DRV_N VDDH DRV_N VDDH}  S      2
    M13 10 4 21.98 {VDDH DRV VDDH DRV VDDH}      DRV_N  2
} {
    device $name p $w $nf $x $nets $gate $at
}

# nMOS row
foreach {name w nf x nets gate at} {
    M18  1 1  1.30 {VSS HSTACK}                  PD     0
    M17  1 1  2.93 {HOLD_N HSTACK}               ARM_N  1
    M20  1 1  4.56 {HOLD VSS}                    HOLD_N 1
    M5   1 1  6.19 {ARM KEEP}                    S      1
    M4   1 1  8.42 {VSS ARM}                     PD     0
    M6   1 1 10.05 {KEEP VSS}                    ARM_N  0
    M8   1 1 11.71 {ARM_N VSS}                   ARM    1
    M22  3 2 13.34 {CLAMP VSS CLAMP}             ARM    1
    M12  6 3 16.48 {VSS GATE VSS GATE}           ARM    0
    M11  6 3 20.06 {GATE DRV_N GATE DRV_N}       S      2
    M14  5 2 23.49 {VSS DRV VSS}                 DRV_N  0
} {
    device $name n $w $nf $x $nets $gate $at
}

# local nets on Metal2 across their vias
foreach net {SET KEEP GATE HSTACK} {
    set xs {}
    foreach {x y} $local($net) { lappend xs $x }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.15}]
}

# pads: PD on the left end of its track; the outputs and S leave their tracks on Metal2 at the
# right and reach the right edge on Metal3 outside the channel. S and HOLD rise from tracks above
# those of CLAMP and DRV, which fall, so two columns carry all four.
set pad_y(S) [expr {$p_edge + 0.35}]
set pad_y(HOLD) [expr {$p_edge + 2.5}]
set pad_y(CLAMP) 3.6
set pad_y(DRV) 0.9
set pad_x(S) 25.4
set pad_x(CLAMP) 25.4
set pad_x(HOLD) 25.9
set pad_x(DRV) 25.9
foreach net {S CLAMP DRV HOLD} {
    set x $pad_x($net)
    # DRV lands above the VSS rail's Metal2 and runs down to its pad on Metal3
    set y [expr {$net eq "DRV" ? 1.65 : $pad_y($net)}]
    drop $net $x $y
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $pad_y($net)) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $pad_y($net)) + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$pad_y($net) - 0.25}] $width [expr {$pad_y($net) + 0.25}]
}
set start(PD) 0.15

# channel tracks, 0.3 um Metal3
foreach net $tracks {
    rect metal3 [expr {$start($net) - 0.15}] [expr {$y_track($net) - 0.15}] [expr {$end($net) + 0.15}] [expr {$y_track($net) + 0.15}]
}
rect metal3 0 [expr {$y_track(PD) - 0.25}] 0.5 [expr {$y_track(PD) + 0.25}]

# rails on Metal1 and Metal2 with their ties: a ptap strip under VSS, and an ntap strip under
# VDDH 0.65 um inside the n-well's top edge (NW.e1)
set top $height
rect metal1 0 0 $width $rail
rect metal2 0 0 $width $rail
rect via1 0.3 0.8 [expr {$width - 0.3}] 1.0
rect hvpsubdiff 0.3 0.3 [expr {$width - 0.3}] 0.7
rect hvpsubdiffcont 0.4 0.4 [expr {$width - 0.4}] 0.6
rect metal1 0 [expr {$top - $rail}] $width $top
rect metal2 0 [expr {$top - $rail}] $width $top
rect via1 0.3 [expr {$top - 0.45}] [expr {$width - 0.3}] [expr {$top - 0.25}]
rect hvnsubdiff 0.7 [expr {$top - 1.05}] [expr {$width - 0.7}] [expr {$top - 0.65}]
rect hvnsubdiffcont 0.8 [expr {$top - 0.95}] [expr {$width - 0.8}] [expr {$top - 0.75}]
rect nwell 0 [expr {$p_edge - 0.62}] $width $top

# ports on metal, in the schematic's order
text PD metal3 0 [expr {$y_track(PD) - 0.25}] 0.5 [expr {$y_track(PD) + 0.25}] 1
foreach net {S HOLD DRV CLAMP} {
    text $net metal3 [expr {$width - 0.5}] [expr {$pad_y($net) - 0.25}] $width [expr {$pad_y($net) + 0.25}] 1
}
text VDDH metal2 0.2 [expr {$top - 1.0}] 1.2 [expr {$top - 0.2}] 1
text VSS metal2 0.2 0.2 1.2 1.0 1

select top cell
save astgate_pdctl
writeall force
gds write astgate_pdctl
quit -noprompt
