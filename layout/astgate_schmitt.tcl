# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/astgate_schmitt.tcl
#
# A row of pMOS under the VDDH rail, a row of nMOS (with the output pMOS and the hold pMOS at
# its right end) over the VSS rail, and a channel of Metal3 tracks between them that every gate
# and drain reaches on Metal2. Metal1 and Metal2 carry the rails, Metal3 the tracks and pads.
#
# VTH and VTL rest on the ratio of the input pMOS M2 and the VPX pair M3/M4 to the input nMOS
# M5. M2, M3 and M4 therefore share one n-well and one orientation, all in 2.5 um fingers, in
# the order M3 M4 M2 M4 M3 so that both halves of the pair have their centroid on M2, with a
# dummy at each end of the row (gate, source and drain on VDDH). M5 stands between two dummies
# on VSS. The pair is split in cells of three fingers, because one cell a finger would make the
# row wider than the cell may be.

load astgate_schmitt -force
snap internal
drc off

source [file join [file dirname [info script]] draw.tcl]

# devices: kind, total width, length and finger width (um); pair is the VPX pair, M3 and M4 alike
array set device {
    pair  {p 15   0.4  2.5}
    M2    {p 2.5  0.4  2.5}
    M1    {p 15   0.4  3.75}
    M7    {p 8    0.4  4}
    M5    {n 4    0.45 4}
    M6    {n 1    0.45 1}
    M8    {n 4    0.45 4}
    M9    {p 28   4    7}
}

set pitch(p) 0.78
set pitch(n) 0.83
set x_left 0.8
set y_bottom_ring 1.45
set track 0.7
set channel_nets {HOLD X IN A OUT VPX}

proc fingers {name} {
    global device
    lassign $device($name) kind width l finger
    return [expr {int(round($width / $finger))}]
}

# one device cell from its lower left corner, with gate bars on both sides and no gate vias;
# side is the side of the channel (top or bottom). Stores the centre, the channel side's gate
# bar, the stripes' ends and the ring lines, as the kit's generator draws them.
proc cell {name size nf x y side {left_ties 1}} {
    global pitch geometry
    lassign $size kind width l finger
    set sign [expr {$side eq "top" ? 1 : -1}]
    lassign [fet $name $kind $finger $l $nf $x $y 1 viagate 0 glc $left_ties] cx cy
    set step [expr {$l + 0.38}]
    set half_width [expr {($nf * $step + 1.02) / 2.0}]
    set geometry($name) [dict create kind $kind nf $nf pitch $step cx $cx cy $cy sign $sign \
        bar [expr {$cy + $sign * ($finger / 2.0 + 0.22)}] \
        stripe_low [expr {$cy - $finger / 2.0 + 0.07}] stripe_high [expr {$cy + $finger / 2.0 - 0.07}] \
        ring_low [expr {$cy - $finger / 2.0 - 0.59}] ring_high [expr {$cy + $finger / 2.0 + 0.59}] \
        left [expr {$cx - $half_width}] right [expr {$cx + $half_width}]]
    return [dict get $geometry($name) right]
}

proc value {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

proc stripe {name k} {
    return [expr {[value $name cx] + ($k - [value $name nf] / 2.0) * [value $name pitch]}]
}

proc finger {name k} {
    return [expr {[stripe $name $k] + [value $name pitch] / 2.0}]
}

# via stack on stripe k centred at y, up to Metal2 or Metal3; returns x
proc contact {name k y top} {
    set x [stripe $name $k]
    stack [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}] $top
    return $x
}

# a stripe on Metal2 out over the rail side's gate bar and ring into the rail's Metal2
proc to_rail {name k} {
    if {[value $name sign] > 0} {
        set y [expr {[value $name stripe_low] + 0.3}]
        set x [contact $name $k $y 2]
        rect metal2 [expr {$x - 0.13}] [value $name ring_low] [expr {$x + 0.13}] $y
    } else {
        set y [expr {[value $name stripe_high] - 0.3}]
        set x [contact $name $k $y 2]
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [value $name ring_high]
    }
}

# a dummy: every stripe to the rail, the channel side's gate bar on its ring
proc dummy {name} {
    for {set k 0} {$k <= [value $name nf]} {incr k} { to_rail $name $k }
    set cx [value $name cx]
    set bar [value $name bar]
    if {[value $name sign] > 0} {
        rect metal1 [expr {$cx - 0.13}] [expr {$bar - 0.08}] [expr {$cx + 0.13}] [value $name ring_high]
    } else {
        rect metal1 [expr {$cx - 0.13}] [value $name ring_low] [expr {$cx + 0.13}] [expr {$bar + 0.08}]
    }
}

# Metal2 from y_from to the net's channel track, with its via2; the track spans every drop.
# A drop that lands within 0.6 um of another of its net is joined to it on Metal2 instead of
# a via of its own, which would stand closer than the via space.
proc drop {net x y_from} {
    global track_y low high landed
    set y $track_y($net)
    if {$y_from > $y} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $y_from
    } else {
        rect metal2 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
    set near {}
    foreach other $landed($net) {
        if {abs($other - $x) < 0.6} { set near $other }
    }
    if {$near ne ""} {
        rect metal2 [expr {min($x, $near) - 0.13}] [expr {$y - 0.15}] [expr {max($x, $near) + 0.13}] [expr {$y + 0.15}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend landed($net) $x
    }
    set low($net) [expr {min($low($net), $x - 0.2)}]
    set high($net) [expr {max($high($net), $x + 0.2)}]
}

# gate via at x on the channel side's gate bar, widened to the generator's own via pad
proc gate {name x net} {
    set bar [value $name bar]
    rect metal1 [expr {$x - 0.18}] [expr {$bar - 0.105}] [expr {$x + 0.18}] [expr {$bar + 0.105}]
    rect via1 [expr {$x - 0.13}] [expr {$bar - 0.1}] [expr {$x + 0.13}] [expr {$bar + 0.1}]
    drop $net $x [expr {$bar - [value $name sign] * 0.145}]
}

# bottom row: M5 between dummies, then M8 and M6 on VSS. M6 is shorter than M8, so its left
# ring side has no contacts, which would otherwise overlap those of M8 at other lengths.
set x $x_left
foreach name {dummy_left_n M5 dummy_right_n M8} {
    set size [expr {$name eq "M8" ? $device(M8) : $device(M5)}]
    set x [cell $name $size 1 $x $y_bottom_ring top]
}
set x_nmos_end [cell M6 $device(M6) 1 $x $y_bottom_ring top 0]

# top row's cells: dummy M3 M4 M2 M4 M3 dummy, abutted on their rings
set pair [fingers pair]
set outer [expr {($pair + 1) / 2}]
set inner [expr {$pair - $outer}]
set top_row [list dummy_left_p 1 M3a $outer M4a $outer M2 1 M4b $inner M3b $inner dummy_right_p 1]
set x_pmos_end $x_left
foreach {name nf} $top_row {
    set x_pmos_end [expr {$x_pmos_end + $nf * $pitch(p) + 1.02}]
}

# output and hold pMOS at the bottom row's right end; M1 without contacts on its left side, as M6
set width_p [expr {([fingers M7] + [fingers M1]) * $pitch(p) + 2.04}]
set x [expr {max($x_nmos_end + 2.87, $x_pmos_end - $width_p)}]
set x [cell M7 $device(M7) [fingers M7] $x $y_bottom_ring top]
set x_right [cell M1 $device(M1) [fingers M1] $x $y_bottom_ring top 0]
set x_right [expr {max($x_right, $x_pmos_end)}]
set width [expr {$x_right + 0.81}]

# channel tracks over the bottom row, the top row over the channel
set y_row_top [expr {max([value M7 ring_high], [value M5 ring_high])}]
foreach net $channel_nets index [lsearch -all $channel_nets *] {
    set track_y($net) [expr {$y_row_top + 0.46 + $index * $track}]
    set low($net) 1e9
    set high($net) -1e9
    set landed($net) {}
}
set x $x_left
foreach {name nf} $top_row {
    set size [expr {$name in {M3a M4a M4b M3b} ? $device(pair) : $device(M2)}]
    set x [cell $name $size $nf $x [expr {$track_y(VPX) + 0.5}] bottom]
}
set y_top_ring [value M2 ring_high]

# dummies
foreach name {dummy_left_n dummy_right_n dummy_left_p dummy_right_p} { dummy $name }

# nMOS: source to the rail, drain up from the top of its stripe, gate via off centre, away
# from the drain's Metal2
foreach {name drain gate_net} {M5 X IN M8 OUT X M6 X HOLD} {
    to_rail $name 1
    set y [expr {[value $name stripe_high] - 0.3}]
    drop $drain [contact $name 0 $y 2] $y
    gate $name [expr {[value $name cx] + 0.235}] $gate_net
}

# output and hold pMOS: drains joined on Metal2 at mid finger, sources on Metal2 below them
set y_source [expr {[value M1 cy] - 1.15}]
foreach {name drain gate_net} {M7 OUT X M1 A HOLD} {
    set nf [value $name nf]
    set y [value $name cy]
    for {set k 0} {$k <= $nf} {incr k 2} { set x [contact $name $k $y 2] }
    rect metal2 [expr {[stripe $name 0] - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    drop $drain [stripe $name 0] $y
    gate $name [finger $name [expr {$nf - 1}]] $gate_net
    for {set k 1} {$k <= $nf} {incr k 2} { contact $name $k $y_source 2 }
}

# VDDH of M7 and M1: their sources and the right side of M1's ring, up to the rail on Metal2
set x [value M1 right]
rect metal2 [expr {[stripe M7 1] - 0.13}] [expr {$y_source - 0.15}] [expr {$x + 0.28}] [expr {$y_source + 0.15}]
rect metal2 [expr {$x - 0.1}] [expr {$y_source - 0.15}] [expr {$x + 0.28}] $y_top_ring
set y [value M1 cy]
rect metal1 [expr {$x - 0.08}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
rect via1 [expr {$x - 0.03}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]

# top row: stripes by net, each net on its own Metal3 strap across the row (B farthest from
# the channel); A leaves from the first stripe of M3a, at the far end of the cell from its gate
# via, and X from its strap at the ring line between M4a and M2, clear of every stripe
set y [value M2 cy]
array set strap_y [list B [expr {$y + 0.75}] A $y X [expr {$y - 0.75}]]
foreach net {A B X} { set strap($net) {} }
foreach name {M3a M4a M2 M4b M3b} {
    set nf [value $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        switch $name {
            M3a { set net [expr {$k % 2 ? "B" : "A"}] }
            M4a { set net [expr {($nf - $k) % 2 ? "B" : "X"}] }
            M2 { set net [expr {$k ? "X" : "A"}] }
            M4b { set net [expr {$k % 2 ? "B" : "X"}] }
            M3b { set net [expr {($nf - $k) % 2 ? "B" : "A"}] }
        }
        lappend strap($net) [contact $name $k $strap_y($net) 3]
    }
}
foreach net {A B X} {
    set xs [lsort -real $strap($net)]
    rect metal3 [expr {[lindex $xs 0] - 0.13}] [expr {$strap_y($net) - 0.15}] [expr {[lindex $xs end] + 0.13}] [expr {$strap_y($net) + 0.15}]
}
drop A [stripe M3a 0] $strap_y(A)
set x [value M2 left]
rect via2 [expr {$x - 0.1}] [expr {$strap_y(X) - 0.1}] [expr {$x + 0.1}] [expr {$strap_y(X) + 0.1}]
drop X $x [expr {$strap_y(X) + 0.15}]
gate M3a [finger M3a [expr {[value M3a nf] - 1}]] VPX
gate M4a [finger M4a 0] OUT
gate M2 [finger M2 0] IN
gate M4b [finger M4b [expr {[value M4b nf] - 1}]] OUT
gate M3b [finger M3b 0] VPX

# channel tracks, port nets out to their edge
foreach net {IN VPX} { set low($net) 0 }
foreach net {OUT HOLD} { set high($net) $width }
foreach net $channel_nets {
    rect metal3 $low($net) [expr {$track_y($net) - 0.15}] $high($net) [expr {$track_y($net) + 0.15}]
}

# rails: a 0.3 um Metal1 strip on the outer rings of the nMOS and the top row, tapped to a
# Metal2 rail over it, and a 1 um Metal1 rail 0.23 um beyond the strip. The strip stays
# narrow, because the wide-metal space (0.22 um) is more than the generator leaves between a
# ring and its gate bar.
set y_vss [expr {$y_bottom_ring - 0.45}]
set y_vddh [expr {$y_top_ring + 0.45}]
set height [expr {$y_vddh + 1.0}]
rect metal1 0 0 $width $y_vss
rect metal2 0 0 $width [expr {$y_bottom_ring + 0.08}]
rect via1 0.3 0.3 [expr {$width - 0.3}] [expr {$y_vss - 0.3}]
rect metal1 0 $y_vddh $width $height
rect metal2 0 [expr {$y_top_ring - 0.08}] $width $height
rect via1 0.3 [expr {$y_vddh + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]
foreach {first last y side} [list dummy_left_n M6 $y_bottom_ring -1 dummy_left_p dummy_right_p $y_top_ring 1] {
    set x1 [value $first left]
    set x2 [value $last right]
    rect metal1 $x1 [expr {min($y - $side * 0.08, $y + $side * 0.22)}] $x2 [expr {max($y - $side * 0.08, $y + $side * 0.22)}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.9}]} {
        rect via1 [expr {$x - 0.2}] [expr {min($y - $side * 0.03, $y + $side * 0.17)}] [expr {$x + 0.2}] [expr {max($y - $side * 0.03, $y + $side * 0.17)}]
    }
}

# VPX decap over the VDDH rail: a long-channel pMOS with every stripe and its ring on VDDH, its ring
# strapped down to the rail as the rows' rings are, and its far gate bar reached from the VPX track
# by a Metal4 riser that passes over the top row's Metal3 straps
set y_decap [expr {$height + 0.45}]
cell M9 $device(M9) [fingers M9] $x_left $y_decap top
set x1 [value M9 left]
set x2 [value M9 right]
rect nwell [expr {$x1 - 0.77}] $y_top_ring [expr {max($x2, $x_pmos_end) + 0.77}] $y_decap
rect metal1 $x1 [expr {$y_decap - 0.22}] $x2 [expr {$y_decap + 0.08}]
rect metal2 0 [expr {$height - 0.3}] $width [expr {$y_decap + 0.08}]
for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.9}]} {
    rect via1 [expr {$x - 0.2}] [expr {$y_decap - 0.17}] [expr {$x + 0.2}] [expr {$y_decap + 0.03}]
}
for {set k 0} {$k <= [value M9 nf]} {incr k} {
    set y [expr {[value M9 stripe_low] + 0.3}]
    set x [contact M9 $k $y 2]
    rect metal2 [expr {$x - 0.13}] [expr {$height - 0.3}] [expr {$x + 0.13}] $y
}
set x [finger M9 0]
set bar [expr {[value M9 cy] + [lindex $device(M9) 3] / 2.0 + 0.22}]
rect metal1 [expr {$x - 0.18}] [expr {$bar - 0.105}] [expr {$x + 0.18}] [expr {$bar + 0.105}]
stack [expr {$x - 0.1}] [expr {$bar - 0.1}] [expr {$x + 0.1}] [expr {$bar + 0.1}] 4
foreach layer {metal2 metal3} {
    rect $layer [expr {$x - 0.2}] [expr {$bar - 0.2}] [expr {$x + 0.2}] [expr {$bar + 0.2}]
}
set y $track_y(VPX)
rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$bar + 0.19}]

# ports in the schematic's order: signal pads on Metal3 at the cell's edges, rails on Metal2
foreach net {IN VPX HOLD OUT} {
    set x1 [expr {$net in {IN VPX} ? 0 : $width - 0.5}]
    set y1 [expr {$track_y($net) - 0.25}]
    rect metal3 $x1 $y1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    text $net metal3 $x1 $y1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] 1
    puts "pad $net metal3 $x1 $y1 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]"
}
text VDDH metal2 0.2 [expr {$y_vddh + 0.2}] 1.2 [expr {$height - 0.2}] 1
text VSS metal2 0.2 0.2 1.2 [expr {$y_vss - 0.2}] 1
puts "rail VDDH metal1 0 $y_vddh $width $height, metal2 from [expr {$y_top_ring - 0.08}]"
puts "rail VSS metal1 0 0 $width $y_vss, metal2 to [expr {$y_bottom_ring + 0.08}]"

select top cell
puts "bounding box [box values]"
save astgate_schmitt
writeall force
gds write astgate_schmitt
quit -noprompt
