namespace eval frontend {
    variable reset_fingers 4    ;# fingers of the reset NMOS, 3 um each
    variable here [file dirname [file normalize [info script]]]

    # JOIN BETWEEN THE REGIONS
    # The logic side stands on the anode side's top edge, which keeps 0.2 um above
    # everything drawn on the anode side. DET, RST and GOFF cross on metal3 lines
    # over the logic side's VSS rail, each on its own level, VSS rises straight into
    # that rail and VDD into the logic side's VDD riser.
    variable crossing {DET RST GOFF}
    variable level_pitch 0.65
}

source [file join $frontend::here draw.tcl]
namespace eval frontend {namespace import ::draw::*}
source [file join $frontend::here anode.tcl]
source [file join $frontend::here logic.tcl]

# HELPERS

proc frontend::centre {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc frontend::port {name shape} {
    lassign $shape layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Bottom-up order of the crossing lines. A line may not pass over a riser that
# comes down from the logic side to a lower line, so a net whose riser stands
# inside another net's span goes above it.
proc frontend::levels {spans risers} {
    set order {}
    set left [dict keys $spans]
    while {[llength $left]} {
        set found ""
        foreach net $left {
            set free 1
            foreach other $left {
                if {$other eq $net} continue
                lassign [dict get $spans $other] x1 x2
                set x [dict get $risers $net]
                if {$x > $x1 - 0.6 && $x < $x2 + 0.6} {set free 0}
            }
            if {$free} {
                set found $net
                break
            }
        }
        if {$found eq ""} {
            error "the nets $left cross one another both ways"
        }
        lappend order $found
        set left [lsearch -all -inline -not -exact $left $found]
    }
    return $order
}

# DRAWING

proc frontend::draw {} {
    variable crossing
    variable level_pitch

    drc off
    cellname create frontend
    load frontend
    set snapping [snap list]
    snap internal

    # ANODE SIDE BELOW, LOGIC SIDE ABOVE
    # The logic side's VDD riser lines up with the anode side's VDD exit.
    set anode [anode::draw 0 0]
    set anode_top [lindex [dict get $anode bbox] 3]
    set logic [logic::draw 0 $anode_top [lindex [dict get $anode VDD] 1]]

    # SUPPLIES
    lassign [dict get $anode VSS] - x1 - x2
    lassign [dict get $logic VSS] - - y1 - y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 $anode_top $x2 [expr {$y + 0.16}]
    via1 [expr {($x1 + $x2) / 2.0}] $y v h

    # CROSSING NETS
    # Each net rises from the anode side on metal2 to its level, runs along it on
    # metal3 and meets the riser that comes down from its via on the logic side.
    set spans [dict create]
    set risers [dict create]
    foreach net $crossing {
        set xa [lindex [centre [dict get $anode $net]] 0]
        set xl [lindex [centre [dict get $logic $net]] 0]
        dict set spans $net [list [expr {min($xa, $xl)}] [expr {max($xa, $xl)}]]
        dict set risers $net $xl
    }
    set y [expr {$anode_top + 0.3}]
    foreach net [levels $spans $risers] {
        lassign [centre [dict get $anode $net]] xa
        lassign [centre [dict get $logic $net]] xl yl
        vwire metal2 $xa $anode_top $y 0.28
        via2 $xa $y
        hwire metal3 $y $xa $xl 0.33
        vwire metal3 $xl [expr {$y - 0.165}] $yl 0.34
        set y [expr {$y + $level_pitch}]
    }

    # PORTS
    foreach net {ANODE VEX VDD VSS} {
        port $net [dict get $anode $net]
    }
    foreach net {OUT VCON GATE CRST} {
        port $net [dict get $logic $net]
    }

    snap {*}$snapping
    select top cell
    gds write frontend.gds
}

frontend::draw
quit -noprompt
