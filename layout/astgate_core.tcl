# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/astgate_core.tcl
#
# pMOS in the top row, nMOS in the bottom row, and a channel of Metal3 tracks between them: each
# row reaches its own half of the channel on Metal4, and a Metal4 jumper at the left edge joins
# the two tracks of a net. The output nMOS stands more than 20 um from every other substrate tie,
# so that its own ring is what meets LU.b.

load astgate_core -force
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# rows, channel and rails (um)
set pitch(p) 0.78
set pitch(n) 0.83
set gap 2.4
set track 0.7
set y_vss 4.6
set bottom_top [expr {$y_vss + 11.26}]
set lower_base [expr {$bottom_top + 2.0}]
set lower_nets {SG NG CG ARMED CLAMP PGHIN PGON NGOFF PG NB NBN PA PAN DRV}
set upper_base [expr {$lower_base + [llength $lower_nets] * $track + 1.6}]
set upper_nets {NG CG ARMED CLAMP PGHIN PGON NGOFF PG NB NBN PA PAN DRV}
set y_vdd [expr {$upper_base + [llength $upper_nets] * $track + 2.0 + 11.26}]
foreach net $lower_nets index [lsearch -all $lower_nets *] {
    set lower($net) [expr {$lower_base + $index * $track}]
}
foreach net $upper_nets index [lsearch -all $upper_nets *] {
    set upper($net) [expr {$upper_base + $index * $track}]
}

# jumper column at the left edge: one Metal4 jumper a net that both rows use
set x_jumper 1.0
foreach net $upper_nets {
    set start($net) [expr {$x_jumper - 0.3}]
    set end($net) $x_jumper
    rect metal4 [expr {$x_jumper - 0.1}] [expr {$lower($net) - 0.15}] [expr {$x_jumper + 0.1}] [expr {$upper($net) + 0.15}]
    rect via3 [expr {$x_jumper - 0.1}] [expr {$lower($net) - 0.1}] [expr {$x_jumper + 0.1}] [expr {$lower($net) + 0.1}]
    rect via3 [expr {$x_jumper - 0.1}] [expr {$upper($net) - 0.1}] [expr {$x_jumper + 0.1}] [expr {$upper($net) + 0.1}]
    set x_jumper [expr {$x_jumper + $track}]
}
set x_left 0.2
foreach net {DRV CLAMP} { set start($net) [expr {$x_left + 0.2}] }
set start(SG) 1e9
set end(SG) -1e9

# one device: row top or bottom, its nets by stripe, and the band that each S/D net takes.
# stripe 0 is D, stripe 1 is S; even and odd stripes alternate across the fingers. A net on
# the row's rail joins it by Metal3, a net named local is strapped in Metal3 to its neighbour,
# and any other net drops on Metal4 from stripe 0 or 1 to its track. The gate leaves from the
# channel-side gate bar at its right end.
proc device {name kind w l nf x row drain source gate {drain_band inner} {ring 1}} {
    global pitch upper lower y_vss y_vdd start end strap taps
    set finger [expr {double($w) / $nf}]
    set width [expr {$nf * $pitch($kind) + 1.02}]
    set height [expr {$finger + 1.18}]
    set y [expr {$row eq "top" ? $y_vdd - 0.08 - $height : $y_vss + 0.08}]
    lassign [fet $name $kind $finger $l $nf $x $y $ring] cx cy
    lappend taps($row) [expr {$x - 1.2}] [expr {$x + $width + 1.2}]
    set sign [expr {$row eq "top" ? 1 : -1}]

    # bands for the S/D vias, measured from the rail side of the fingers
    set far [expr {$finger / 2.0 - 0.25}]
    if {$nf == 1} {
        set band(outer) [list [expr {-$far}] $far]
        set band(inner) [list [expr {-$far}] $far]
    } else {
        set band(outer) [list 0.2 $far]
        set band(inner) [list [expr {-$far}] -0.2]
    }
    set source_band [expr {$drain_band eq "inner" ? "outer" : "inner"}]
    set rail [expr {$row eq "top" ? $y_vdd + 0.4 : $y_vss - 0.4}]

    foreach net [list $drain $source] first {0 1} which [list $drain_band $source_band] {
        lassign $band($which) near far_edge
        set y1 [expr {$cy + $sign * $near}]
        set y2 [expr {$cy + $sign * $far_edge}]
        if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
        set stripes {}
        for {set k $first} {$k <= $nf} {incr k 2} {
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch($kind)}]
            lappend stripes $xs
            stack [expr {$xs - 0.1}] $y1 [expr {$xs + 0.1}] $y2 3
        }
        set left [expr {[lindex $stripes 0] - 0.1}]
        set right [expr {[lindex $stripes end] + 0.1}]
        rect metal3 $left [expr {$y1 - 0.05}] $right [expr {$y2 + 0.05}]
        set strap($name,$net) [list $left $y1 $right $y2]
        if {$net in {VDDH VDDO VSS VSSO}} {
            if {$row eq "top"} { rect metal3 $left $y1 $right $rail } else { rect metal3 $left $rail $right $y2 }
        } elseif {$net ne "local" && !($net eq "SG" && $nf > 2)} {
            drop $net [lindex $stripes 0] $y1 $y2 $row 0.2
        }
    }

    # gate: via on the channel-side gate bar, out across the ring, then down or up on Metal4
    set right_stripe [expr {$cx + $nf / 2.0 * $pitch($kind)}]
    set bar [expr {$cy - $sign * ($finger / 2.0 + 0.12)}]
    set bar_out [expr {$cy - $sign * ($finger / 2.0 + 0.32)}]
    set pad_out [expr {$bar_out - $sign * 0.5}]
    set gx1 [expr {$right_stripe - 0.4}]
    set gx2 $right_stripe
    rect via2 $gx1 [expr {min($bar, $bar_out)}] $gx2 [expr {max($bar, $bar_out)}]
    rect metal3 [expr {$gx1 - 0.05}] [expr {min($bar, $pad_out)}] [expr {$gx2 + 0.05}] [expr {max($bar, $pad_out)}]
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set via_y [expr {$bar_out - $sign * 0.3}]
    drop $gate $gx [expr {$via_y - 0.1}] [expr {$via_y + 0.1}] $row 0.3
}

# Metal4 from a via3 at y1..y2 over x to the net's track in the row's half of the channel
proc drop {net x y1 y2 row width} {
    global upper lower start end
    set half [expr {$width / 2.0}]
    rect via3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    if {$row eq "top"} {
        set y $upper($net)
        rect metal4 [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y2 + 0.05}]
    } else {
        set y $lower($net)
        rect metal4 [expr {$x - $half}] [expr {$y1 - 0.05}] [expr {$x + $half}] [expr {$y + 0.15}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set end($net) [expr {max($end($net), $x + 0.1)}]
    set start($net) [expr {min($start($net), $x - 0.1)}]
}

# a row of devices from the left edge, 2.4 um apart; returns the right end of the last one.
# The drain band is inner (channel side) unless the table says outer: NG of nog_p6 and PG of
# nog_n3 stay on the rail side so that NGM and PGM can strap to their neighbours at the channel
# side.
proc row {kind l side table} {
    global pitch gap x_jumper
    set x [expr {$x_jumper + 1.0}]
    foreach {name w nf drain source gate band} $table {
        device $name $kind $w $l $nf $x $side $drain $source $gate $band
        set x [expr {$x + $nf * $pitch($kind) + 1.02 + $gap}]
    }
    return [expr {$x - $gap}]
}

# top row, pMOS on VDDH
set x [row p 0.4 top {
    pre_p1   3  1 PAN   VDDH  DRV   inner
    pre_p3  10  1 PA    VDDH  PAN   inner
    pre_p5   2  1 NBN   VDDH  DRV   inner
    pre_p7   8  1 NB    VDDH  NBN   inner
    nog_p19  6  1 PGHIN VDDH  PG    inner
    nog_p11 1.5 1 PGON  VDDH  PG    inner
    nog_p9  20  2 NGOFF VDDH  NG    inner
    nog_p13  2  1 ARMED VDDH  CLAMP inner
    nog_p16  6  1 CG    local PGHIN inner
    nog_p15  6  1 local VDDH  ARMED inner
    nog_p5  70  7 local VDDH  NB    inner
    nog_p6  70  7 NG    local PGON  outer
    nog_p2   2  1 PG    VDDH  NGOFF inner
    nog_p1  40  4 PG    VDDH  PA    inner
}]
set x_vddh_end [expr {$x + 0.2}]

# output pMOS on its own VDDO rail, 4 um on from the VDDH n-wells (NW.b1)
set x_out_p [expr {$x + 4.0}]
device out_p p 300 0.4 30 $x_out_p top SG VDDO PG

# bottom row, nMOS on VSS
set x [row n 0.45 bottom {
    pre_n2  1.5 1 PAN   VSS   DRV   inner
    pre_n4   8  1 PA    VSS   PAN   inner
    pre_n6  1.5 1 NBN   VSS   DRV   inner
    pre_n8   6  1 NB    VSS   NBN   inner
    nog_n20  1  1 PGHIN VSS   PG    inner
    nog_n12 16  2 PGON  VSS   PG    inner
    nog_n10 1.5 1 NGOFF VSS   NG    inner
    nog_n14  1  1 ARMED VSS   CLAMP inner
    nog_n17  2  1 CG    VSS   ARMED inner
    nog_n18  2  1 CG    VSS   PGHIN inner
    nog_n4  50  5 local VSS   PA    inner
    nog_n3  50  5 PG    local NGOFF outer
    nog_n7  16  2 NG    VSS   NB    inner
    nog_n8   2  1 NG    VSS   PGON  inner
    out_clamp 20 2 SG   VSS   CG    inner
}]
set x_vss_end [expr {$x + 0.2}]

# output nMOS: 22 um clear of the clamp's ring, so that its own ring is its only tie (LU.b)
set x_out_n [expr {$x + 22.0}]
device out_n n 150 0.45 15 $x_out_n bottom SG VSSO NG
set x_right [expr {$x_out_n + 15 * $pitch(n) + 1.02}]
set x_right [expr {max($x_right, $x_out_p + 30 * $pitch(p) + 1.02)}]

# channel tracks, 0.3 um Metal3
foreach net $lower_nets {
    if {$end($net) > $start($net)} {
        rect metal3 [expr {$start($net) - 0.1}] [expr {$lower($net) - 0.15}] [expr {$end($net) + 0.1}] [expr {$lower($net) + 0.15}]
    }
}
foreach net $upper_nets {
    rect metal3 [expr {$x_left + 0.2}] [expr {$upper($net) - 0.15}] [expr {$end($net) + 0.1}] [expr {$upper($net) + 0.15}]
}

# local nets strapped across neighbours in Metal3: NGM, CGM and PGM
foreach {a b} {nog_p5 nog_p6 nog_p16 nog_p15 nog_n4 nog_n3} {
    lassign $strap($a,local) x1 y1
    lassign $strap($b,local) - - x2 y2
    rect metal3 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

# SG: the drain straps of both output devices carry Metal4 and Metal5 over their whole band,
# and a Metal5 bar over the nMOS joins them across the channel, each piece under the 30 um width
# past which Metal5 needs slits. Straps and rails are sized by an rms budget of 1 mA per um of
# width, summed over the layers in parallel, because the kit's layout rules give no current
# density. An edge carries 14.6 pC as a pulse of about 40 mA peak and 0.7 ns base, which is
# 6 mA rms in VDDO or VSSO and 9 mA rms in SG at 100 MHz. The SG straps (4.55 um of Metal3,
# Metal4 and Metal5), the 13.5 um Metal5 bar and the VDDO and VSSO rails (4 um of Metal2 and
# Metal3) stay under 0.8 mA/um rms and 5 mA/um at the peak.
foreach band [list $strap(out_p,SG) $strap(out_n,SG)] {
    lassign $band x1 y1 x2 y2
    rect metal4 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
}
lassign $strap(out_p,SG) px1 py1 px2 py2
lassign $strap(out_n,SG) nx1 ny1 nx2 ny2
rect metal5 $px1 [expr {$py1 - 0.05}] $px2 [expr {$py2 + 0.05}]
rect metal5 $nx1 [expr {$ny1 - 0.05}] $nx2 [expr {$py2 + 0.05}]
set x_sg [expr {$nx1 + 1.0}]
rect metal3 [expr {$start(SG) - 0.1}] [expr {$lower(SG) - 0.15}] [expr {$x_sg + 0.2}] [expr {$lower(SG) + 0.15}]
rect metal4 [expr {$x_sg - 0.1}] [expr {$lower(SG) - 0.2}] [expr {$x_sg + 0.3}] [expr {$lower(SG) + 0.2}]
rect via3 $x_sg [expr {$lower(SG) - 0.1}] [expr {$x_sg + 0.2}] [expr {$lower(SG) + 0.1}]
rect via4 $x_sg [expr {$lower(SG) - 0.1}] [expr {$x_sg + 0.2}] [expr {$lower(SG) + 0.1}]

# rails: a 0.3 um Metal1 strip on the ring edges, under the wide-metal class whose 0.22 um space
# the gate bars inside the rings lack, and Metal2 and Metal3 beyond it, joined to the strip by
# vias in the gaps between devices. VDDO and VSSO carry the output stage's current, so their
# Metal2 and Metal3 are 4 um each.
proc rail {x1 x2 edge side width ties} {
    global taps
    set row [expr {$side > 0 ? "top" : "bottom"}]
    rect metal1 $x1 [expr {$edge - $side * 0.16}] $x2 [expr {$edge + $side * 0.14}]
    if {$width == 0} { return }
    set near [expr {$edge + $side * 0.35}]
    set far [expr {$near + $side * $width}]
    rect metal3 $x1 $near $x2 $far
    rect metal2 $x1 $near $x2 $far
    rect via2 [expr {$x1 + 0.1}] [expr {min($near, $far) + 0.1}] [expr {$x2 - 0.1}] [expr {max($near, $far) - 0.1}]
    if {!$ties} { return }
    foreach tap $taps($row) {
        if {$tap < $x1 + 0.3 || $tap > $x2 - 0.3} { continue }
        rect metal2 [expr {$tap - 0.25}] [expr {$edge - $side * 0.16}] [expr {$tap + 0.25}] $near
        rect via1 [expr {$tap - 0.2}] [expr {$edge - 0.11}] [expr {$tap + 0.2}] [expr {$edge + 0.09}]
    }
}
set x_out_p_end [expr {$x_out_p + 30 * $pitch(p) + 1.02}]
rail $x_left $x_vddh_end $y_vdd 1 1.25 1
rail [expr {$x_out_p - 1.6}] [expr {$x_out_p_end + 1.6}] $y_vdd 1 4.0 1
rail $x_left $x_vss_end $y_vss -1 1.25 1
rail $x_vss_end [expr {$x_right + 0.4}] $y_vss -1 0 0
rail [expr {$x_out_n - 0.2}] [expr {$x_right + 0.4}] $y_vss -1 4.0 0

# ports on metal, in the schematic's order, then the inner nets that the benches probe
text DRV metal3 [expr {$x_left + 0.25}] [expr {$lower(DRV) - 0.15}] [expr {$x_left + 0.45}] [expr {$lower(DRV) + 0.15}] 1
text CLAMP metal3 [expr {$x_left + 0.25}] [expr {$lower(CLAMP) - 0.15}] [expr {$x_left + 0.45}] [expr {$lower(CLAMP) + 0.15}] 1
text SG metal5 [expr {$nx1 + 0.5}] [expr {$ny2 + 1.0}] [expr {$nx1 + 1.5}] [expr {$ny2 + 2.0}] 1
text VDDH metal3 [expr {$x_left + 0.2}] [expr {$y_vdd + 0.5}] [expr {$x_left + 1.2}] [expr {$y_vdd + 1.4}] 1
text VDDO metal3 [expr {$x_out_p_end - 1.2}] [expr {$y_vdd + 0.5}] [expr {$x_out_p_end - 0.2}] [expr {$y_vdd + 4.2}] 1
text VSSO metal3 [expr {$x_right - 1.2}] [expr {$y_vss - 4.2}] [expr {$x_right - 0.2}] [expr {$y_vss - 0.5}] 1
text VSS metal3 [expr {$x_left + 0.2}] [expr {$y_vss - 1.4}] [expr {$x_left + 1.2}] [expr {$y_vss - 0.5}] 1
foreach net {PA NB PG NG CG} {
    text $net metal3 [expr {$x_left + 0.25}] [expr {$upper($net) - 0.15}] [expr {$x_left + 0.45}] [expr {$upper($net) + 0.15}]
}

select top cell
save astgate_core
writeall force
gds write astgate_core
quit -noprompt
