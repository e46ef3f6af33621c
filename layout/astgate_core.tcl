# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/astgate_core.tcl
#
# pMOS in the top row, nMOS in the bottom row, and a channel of Metal3 tracks between them: each
# row reaches its own half of the channel on Metal4, and a Metal4 jumper joins the two tracks of
# a net. The jumpers of DRV and SLOW stand at the left edge, every other one in a column between
# the predriver and the non-overlap generator, and each track spans only its jumper and the
# devices on it. The output nMOS pair stands more than 20 um from every other substrate tie,
# so that its own rings are what meet LU.b.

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

# tracks from the bottom up, in both halves. No track lies beside one that swings the other way
# on an edge, because the coupling between such neighbours counts twice in the delay: NGOFF to
# DRV rise with SG, PAN to PGB fall, and the static nets between them keep the two groups apart.
set lower_nets {SG NGOFF PGON PGHIN PA PAB NB NBB DRV CLAMP ARMED CG SLOW FAST SLOWD PAN NBN NG NGB PG PGB}
set upper_base [expr {$lower_base + [llength $lower_nets] * $track + 1.6}]
set upper_nets [lrange $lower_nets 1 end]
set y_vdd [expr {$upper_base + [llength $upper_nets] * $track + 2.0 + 11.26}]
foreach net $lower_nets index [lsearch -all $lower_nets *] {
    set lower($net) [expr {$lower_base + $index * $track}]
}
foreach net $upper_nets index [lsearch -all $upper_nets *] {
    set upper($net) [expr {$upper_base + $index * $track}]
}

# track extents, widened by every drop and jumper; the ports' tracks start at the left edge
set x_left 0.2
foreach net $lower_nets {
    foreach side {top bottom} {
        set start($side,$net) 1e9
        set end($side,$net) -1e9
    }
}
foreach net {DRV CLAMP SLOW} { set start(bottom,$net) [expr {$x_left + 0.2}] }

# one device: row top or bottom, its nets by stripe, and the band that each S/D net takes.
# stripe 0 is D, stripe 1 is S; even and odd stripes alternate across the fingers. A net on
# the row's rail joins it by Metal3, a net named local is strapped in Metal3 to its neighbour,
# and any other net drops on Metal4 from stripe 0 or 1 to its track. The gate leaves from the
# channel-side gate bar at its right end. The finger width goes to the generator with two
# decimals: its cell names hash the parameters as text, and 7.0 um in two fingers took the cell
# of 3.0 um in one, while every finger of the kit is on the 10 nm grid anyway.
proc device {name kind w l nf x row drain source gate {drain_band inner} {ring 1}} {
    global pitch upper lower y_vss y_vdd start end strap taps
    set finger [expr {double($w) / $nf}]
    set width [expr {$nf * $pitch($kind) + 1.02}]
    set height [expr {$finger + 1.18}]
    set y [expr {$row eq "top" ? $y_vdd - 0.08 - $height : $y_vss + 0.08}]
    lassign [fet $name $kind [format %.2f $finger] $l $nf $x $y $ring] cx cy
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
    set start($row,$net) [expr {min($start($row,$net), $x - 0.1)}]
    set end($row,$net) [expr {max($end($row,$net), $x + 0.1)}]
}

# Metal4 jumpers from the lower to the upper track of each net, 0.7 um apart from x on; returns
# the x where devices may start again
proc jumpers {x nets} {
    global lower upper start end track
    foreach net $nets {
        rect metal4 [expr {$x - 0.1}] [expr {$lower($net) - 0.15}] [expr {$x + 0.1}] [expr {$upper($net) + 0.15}]
        foreach y [list $lower($net) $upper($net)] {
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        foreach side {top bottom} {
            set start($side,$net) [expr {min($start($side,$net), $x - 0.1)}]
            set end($side,$net) [expr {max($end($side,$net), $x + 0.1)}]
        }
        set x [expr {$x + $track}]
    }
    return [expr {$x - $track + 1.7}]
}

# a row of devices from x, 2.4 um apart; returns the right end of the last one. The drain band is
# inner (channel side) unless the table says outer: in a series pair of several fingers the output
# drain stays on the rail side, so that the middle node can strap across at the channel side.
proc row {kind l side x table} {
    global pitch gap
    foreach {name w nf drain source gate band} $table {
        device $name $kind $w $l $nf $x $side $drain $source $gate $band
        set x [expr {$x + $nf * $pitch($kind) + 1.02 + $gap}]
    }
    return [expr {$x - $gap}]
}

# predriver: the two chains, the SLOW buffer, the PAB NOR and the NBB NAND
set x_pre [jumpers 1.0 {DRV SLOW}]
set x_top [row p 0.4 top $x_pre {
    pre_p1    4  1 PAN    VDDH  DRV    inner
    pre_p3    4  1 PA     VDDH  PAN    inner
    pre_p5    3  1 NBN    VDDH  DRV    inner
    pre_p7    3  1 NB     VDDH  NBN    inner
    pre_p9    2  1 FAST   VDDH  SLOW   inner
    pre_p11   4  1 SLOWD  VDDH  FAST   inner
    pre_p13  14  2 local  VDDH  SLOWD  inner
    pre_p14  14  2 PAB    local PAN    outer
    pre_p17   6  1 NBB    VDDH  NBN    inner
    pre_p18   2  1 NBB    VDDH  FAST   inner
}]
set x_bottom [row n 0.45 bottom $x_pre {
    pre_n2    2  1 PAN    VSS   DRV    inner
    pre_n4    3  1 PA     VSS   PAN    inner
    pre_n6    2  1 NBN    VSS   DRV    inner
    pre_n8    2  1 NB     VSS   NBN    inner
    pre_n10   1  1 FAST   VSS   SLOW   inner
    pre_n12   2  1 SLOWD  VSS   FAST   inner
    pre_n15   6  1 PAB    VSS   PAN    inner
    pre_n16   2  1 PAB    VSS   SLOWD  inner
    pre_n19   8  1 NBB    local NBN    inner
    pre_n20   8  1 local  VSS   FAST   inner
}]

# non-overlap generator: the clamp gate, the sense gates, then the final stages of segment A and
# of segment B, and the clamp last in the bottom row
set x_nog [jumpers [expr {max($x_top, $x_bottom) + 1.0}] [lsearch -all -inline -not -regexp $upper_nets {^(DRV|SLOW)$}]]
set x_top [row p 0.4 top $x_nog {
    nog_p13   2  1 ARMED  VDDH  CLAMP  inner
    nog_p16   6  1 CG     local PGHIN  inner
    nog_p15   6  1 local  VDDH  ARMED  inner
    nog_p19   6  1 PGHIN  VDDH  PG     inner
    nog_p33   6  1 PGHIN  VDDH  PGB    inner
    nog_p11   4  1 PGON   VDDH  PG     inner
    nog_p31   4  1 PGON   VDDH  PGB    inner
    nog_p9   30  3 local  VDDH  NG     inner
    nog_p29  30  3 NGOFF  local NGB    outer
    nog_p5   24  3 local  VDDH  PGON   inner
    nog_p6   24  3 NG     local NB     outer
    nog_p2    2  1 PG     VDDH  NGOFF  inner
    nog_p1   20  2 PG     VDDH  PA     inner
    nog_p25  47  5 local  VDDH  PGON   inner
    nog_p26  47  5 NGB    local NBB    outer
    nog_p22   2  1 PGB    VDDH  NGOFF  inner
    nog_p21  40  4 PGB    VDDH  PAB    inner
}]
set x_bottom [row n 0.45 bottom $x_nog {
    nog_n14   1  1 ARMED  VSS   CLAMP  inner
    nog_n17   2  1 CG     VSS   ARMED  inner
    nog_n18   2  1 CG     VSS   PGHIN  inner
    nog_n20   2  1 PGHIN  local PG     inner
    nog_n34   2  1 local  VSS   PGB    inner
    nog_n32  24  3 local  VSS   PGB    inner
    nog_n12  24  3 PGON   local PG     outer
    nog_n10   4  1 NGOFF  VSS   NG     inner
    nog_n30   4  1 NGOFF  VSS   NGB    inner
    nog_n4   17  2 local  VSS   NGOFF  inner
    nog_n3   17  2 PG     local PA     outer
    nog_n7    6  1 NG     VSS   NB     inner
    nog_n8    2  1 NG     VSS   PGON   inner
    nog_n24  33  4 local  VSS   NGOFF  inner
    nog_n23  33  4 PGB    local PAB    outer
    nog_n27  13  2 NGB    VSS   NBB    inner
    nog_n28   2  1 NGB    VSS   PGON   inner
    out_clamp 20 2 SG     VSS   CG     inner
}]
set x_vddh_end [expr {$x_top + 0.2}]
set x_vss_end [expr {$x_bottom + 0.2}]

# output stage: segment B beside its final stages, segment A beyond it, each pair side by side on
# its own rail. The pMOS stand at least 4 um from the VDDH n-wells (NW.b1) and the nMOS at least
# 22 um from the clamp's ring, so that their own rings are their only ties (LU.b). Both pairs end
# at one x, which keeps the SG bar over the nMOS within the pMOS strap.
set width(pb) [expr {21 * $pitch(p) + 1.02}]
set width(pa) [expr {9 * $pitch(p) + 1.02}]
set width(nb) [expr {10 * $pitch(n) + 1.02}]
set width(na) [expr {5 * $pitch(n) + 1.02}]
set x_right [expr {max($x_top + 4.0 + $width(pb) + $gap + $width(pa),
                       $x_bottom + 22.0 + $width(nb) + $gap + $width(na))}]
set x_out_p [expr {$x_right - $width(pa) - $gap - $width(pb)}]
set x_out_n [expr {$x_right - $width(na) - $gap - $width(nb)}]
device out_pb p 210 0.4 21 $x_out_p top SG VDDO PGB
device out_pa p 90 0.4 9 [expr {$x_right - $width(pa)}] top SG VDDO PG
device out_nb n 100 0.45 10 $x_out_n bottom SG VSSO NGB
device out_na n 50 0.45 5 [expr {$x_right - $width(na)}] bottom SG VSSO NG

# series nodes strapped across neighbours in Metal3: PABM, NBBM, PGHM, PGONM, NGOFFM, CGM, PGM,
# NGM, PGMB and NGMB
foreach {a b} {
    pre_p13 pre_p14 nog_p9 nog_p29 nog_p16 nog_p15 nog_p5 nog_p6 nog_p25 nog_p26
    pre_n19 pre_n20 nog_n20 nog_n34 nog_n32 nog_n12 nog_n4 nog_n3 nog_n24 nog_n23
} {
    lassign $strap($a,local) x1 y1
    lassign $strap($b,local) - - x2 y2
    rect metal3 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

# SG: the drain straps of the four output devices carry Metal4 and Metal5 over their whole band,
# Metal5 joins each pair's straps, and a Metal5 bar over the nMOS pair joins the two across the
# channel, each piece under the 30 um width past which Metal5 needs slits. Straps and rails are
# sized by an rms budget of 1 mA per um of width, summed over the layers in parallel, because the
# kit's layout rules give no current density. An edge carries 14.6 pC as a pulse of about 40 mA
# peak and 0.7 ns base, which is 6 mA rms in VDDO or VSSO and 9 mA rms in SG at 100 MHz. The SG
# straps (4.55 um of Metal3, Metal4 and Metal5), the 15.2 um Metal5 bar and the VDDO and VSSO rails
# (4 um of Metal2 and Metal3) stay under 0.8 mA/um rms and 5 mA/um at the peak.
foreach device {out_pb out_pa out_nb out_na} {
    lassign $strap($device,SG) x1 y1 x2 y2
    rect metal4 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
}
lassign $strap(out_pb,SG) px1 py1
lassign $strap(out_pa,SG) - - px2 py2
lassign $strap(out_nb,SG) nx1 ny1
lassign $strap(out_na,SG) - - nx2 ny2
rect metal5 $px1 [expr {$py1 - 0.05}] $px2 [expr {$py2 + 0.05}]
rect metal5 $nx1 [expr {$ny1 - 0.05}] $nx2 [expr {$py2 + 0.05}]
set x_sg [expr {$nx1 + 1.0}]
set end(bottom,SG) [expr {$x_sg + 0.2}]
rect metal4 [expr {$x_sg - 0.1}] [expr {$lower(SG) - 0.2}] [expr {$x_sg + 0.3}] [expr {$lower(SG) + 0.2}]
rect via3 $x_sg [expr {$lower(SG) - 0.1}] [expr {$x_sg + 0.2}] [expr {$lower(SG) + 0.1}]
rect via4 $x_sg [expr {$lower(SG) - 0.1}] [expr {$x_sg + 0.2}] [expr {$lower(SG) + 0.1}]

# channel tracks, 0.3 um Metal3
foreach side {top bottom} nets [list $upper_nets $lower_nets] {
    foreach net $nets {
        set y [expr {$side eq "top" ? $upper($net) : $lower($net)}]
        rect metal3 [expr {$start($side,$net) - 0.1}] [expr {$y - 0.15}] [expr {$end($side,$net) + 0.1}] [expr {$y + 0.15}]
    }
}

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
rail $x_left $x_vddh_end $y_vdd 1 1.25 1
rail [expr {$x_out_p - 1.6}] [expr {$x_right + 1.6}] $y_vdd 1 4.0 1
rail $x_left $x_vss_end $y_vss -1 1.25 1
rail $x_vss_end [expr {$x_right + 0.4}] $y_vss -1 0 0
rail [expr {$x_out_n - 0.2}] [expr {$x_right + 0.4}] $y_vss -1 4.0 0

# ports on metal, in the schematic's order, then the inner nets that the benches probe
foreach net {DRV CLAMP SLOW} {
    text $net metal3 [expr {$x_left + 0.25}] [expr {$lower($net) - 0.15}] [expr {$x_left + 0.45}] [expr {$lower($net) + 0.15}] 1
}
text SG metal5 [expr {$nx1 + 0.5}] [expr {$ny2 + 1.0}] [expr {$nx1 + 1.5}] [expr {$ny2 + 2.0}] 1
text VDDH metal3 [expr {$x_left + 0.2}] [expr {$y_vdd + 0.5}] [expr {$x_left + 1.2}] [expr {$y_vdd + 1.4}] 1
text VDDO metal3 [expr {$x_right - 1.2}] [expr {$y_vdd + 0.5}] [expr {$x_right - 0.2}] [expr {$y_vdd + 4.2}] 1
text VSSO metal3 [expr {$x_right - 1.2}] [expr {$y_vss - 4.2}] [expr {$x_right - 0.2}] [expr {$y_vss - 0.5}] 1
text VSS metal3 [expr {$x_left + 0.2}] [expr {$y_vss - 1.4}] [expr {$x_left + 1.2}] [expr {$y_vss - 0.5}] 1
foreach net {PA NB PG NG CG PGB NGB} {
    set x $start(top,$net)
    text $net metal3 [expr {$x - 0.05}] [expr {$upper($net) - 0.15}] [expr {$x + 0.15}] [expr {$upper($net) + 0.15}]
}

select top cell
save astgate_core
writeall force
gds write astgate_core
quit -noprompt
