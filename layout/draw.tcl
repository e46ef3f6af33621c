# drawing procs shared by every layout script; coordinates in um, snapped to the 5 nm grid

proc um {value} { return [expr {round($value * 200) / 200.0}]um }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc text {net layer x1 y1 x2 y2 {port 0}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    if {$port} { port make }
}

# vias from metal1 up to metal top over one region, each level padded 0.05 um in y and
# 0.03 um in x, which keeps the pads of 1 um fingers above the minimum metal area
proc stack {x1 y1 x2 y2 top} {
    for {set level 2} {$level <= $top} {incr level} {
        rect metal$level [expr {$x1 - 0.03}] [expr {$y1 - 0.05}] [expr {$x2 + 0.03}] [expr {$y2 + 0.05}]
    }
    for {set level 1} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# one hv MOS from the kit's generator at x y, with joined gates and no S/D vias (the scripts strap
# the stripes themselves); returns the centre of the device cell's abutment box, which is the
# centre of its fingers only while the gate contacts sit on both ends (the generator's default)
proc fet {name kind w l nf x y {guard 1} args} {
    set model [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard $guard conn_gates 1 viasrc 0 viadrn 0 {*}$args
    lassign [instance list abutment $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
