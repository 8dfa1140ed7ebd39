namespace eval draw {
    namespace export grid ceiling um at rect grow hwire vwire pad via1 via2 via3 stack mcon \
        label_at tap_rail mim selected_box nearest moved
    variable origin {0 0}       ;# region corner in the edit cell
    variable extent {}          ;# everything drawn since enter, in region coordinates
}

# REGIONS
# Coordinates are um from the corner of the region being drawn.

proc draw::enter {x y} {
    variable origin
    variable extent
    set origin [list $x $y]
    set extent {}
}

proc draw::leave {} {
    variable origin
    set origin {0 0}
}

# Rectangle moved to edit-cell coordinates, rounded to 1 nm
proc draw::moved {x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    set result {}
    foreach value [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]] {
        lappend result [expr {round($value * 1000) / 1000.0}]
    }
    return $result
}

# GRID
# Nearest point of the 5 nm grid
proc draw::grid {value} {
    return [expr {round($value * 200.0 + 1e-6) / 200.0}]
}

# Up to the next point of the 5 nm grid
proc draw::ceiling {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

proc draw::um {value} {
    return [format %.3fum [grid $value]]
}

# SHAPES

proc draw::at {x1 y1 {x2 ""} {y2 ""}} {
    variable origin
    lassign $origin ox oy
    if {$x2 eq ""} {
        set x2 $x1
        set y2 $y1
    }
    box [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
}

proc draw::grow {x1 y1 x2 y2} {
    variable extent
    if {$extent eq {}} {
        set extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $extent a b c d
    set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    at $x1 $y1 $x2 $y2
    paint $layer
    grow $x1 $y1 $x2 $y2
}

proc draw::hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc draw::label_at {text layer x y} {
    at $x $y
    label $text FreeSans 0.1um 0 0 0 c $layer
}

# VIAS
# A via's pads are stretched along the wire that leaves them (h or v), which is
# where the one-direction enclosure rules are met. Pads are centred on the 5 nm
# grid, because Magic rounds an off-grid pad below the size of one cut and then
# writes no cut at all.

proc draw::pad {layer x y along long short} {
    set x [grid $x]
    set y [grid $y]
    set a [expr {$long / 2.0}]
    set b [expr {$short / 2.0}]
    if {$along eq "h"} {
        rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    } else {
        rect $layer [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    }
}

# li to metal1
proc draw::mcon {x y {along v}} {
    pad li $x $y h 0.17 0.17
    pad metal1 $x $y $along 0.34 0.26
    pad mcon $x $y h 0.17 0.17
}

proc draw::via1 {x y {along v} {m1along ""}} {
    if {$m1along eq ""} {set m1along $along}
    pad metal1 $x $y $m1along 0.32 0.26
    pad metal2 $x $y $along 0.32 0.26
    pad via1 $x $y h 0.26 0.26
}

proc draw::via2 {x y {along v}} {
    pad metal2 $x $y $along 0.37 0.28
    pad metal3 $x $y h 0.33 0.33
    pad via2 $x $y h 0.28 0.28
}

proc draw::via3 {x y {along v}} {
    pad metal3 $x $y $along 0.38 0.32
    pad metal4 $x $y h 0.33 0.33
    pad via3 $x $y h 0.32 0.32
}

# Metal1 up to metal3
proc draw::stack {x y {along v}} {
    via1 $x $y $along
    via2 $x $y $along
}

# SUPPLY RAILS
# Tap, li and metal1 of a rail on ptap (kind p) or ntap (kind n)
proc draw::tap_rail {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    rect $diff $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# KIT CELLS

# Bounding box of the selected cell instance, in region coordinates
proc draw::selected_box {} {
    variable origin
    lassign $origin ox oy
    lassign [box values] x1 y1 x2 y2
    return [list [expr {[magic::i2u $x1] - $ox}] [expr {[magic::i2u $y1] - $oy}] \
        [expr {[magic::i2u $x2] - $ox}] [expr {[magic::i2u $y2] - $oy}]]
}

# MIM capacitor of w by l um with its lower-left corner at (x, y), flattened into
# the edit cell. Returns its bounding box, which is the bottom plate.
proc draw::mim {instance w l x y} {
    at $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
    select cell $instance
    set plate [selected_box]
    grow {*}$plate
    flatten -doinplace
    select clear
    return $plate
}

# The value of a list closest to x
proc draw::nearest {values x} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - $x) < abs($best - $x)} {set best $value}
    }
    return $best
}
