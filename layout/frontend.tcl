namespace eval frontend {
    variable reset_fingers 4    ;# fingers of the reset NMOS, 3 um each
    variable here [file dirname [file normalize [info script]]]

    # CHANNEL BETWEEN THE REGIONS
    # One metal3 track for each net that crosses, metal2 risers from both regions.
    variable crossing {DET RST GOFF VDD VSS}
    variable signal_track 0.4
    variable power_track 1.5
    variable track_space 0.6
    variable region_space 2.4    ;# keeps the regions' wells apart (nwell.8)
}

source [file join $frontend::here draw.tcl]
namespace eval frontend {namespace import ::draw::*}
source [file join $frontend::here anode.tcl]
source [file join $frontend::here logic.tcl]

# HELPERS

proc frontend::exit_x {exit} {
    lassign $exit layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$x2 - $x1}]]
}

proc frontend::port {name exit} {
    lassign $exit layer x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# DRAWING

proc frontend::draw {} {
    variable crossing
    variable signal_track
    variable power_track
    variable track_space
    variable region_space

    drc off
    cellname create frontend
    load frontend
    set snapping [snap list]
    snap internal

    # ANODE SIDE BELOW, LOGIC SIDE ABOVE
    set anode [anode::draw 0 0]
    set anode_top [lindex [dict get $anode bbox] 3]

    set height $region_space
    foreach net $crossing {
        set width [expr {$net in {VDD VSS} ? $power_track : $signal_track}]
        set height [expr {$height + $width + $track_space}]
    }
    set logic_bottom [expr {$anode_top + $height + $region_space}]
    set logic [logic::draw 0 $logic_bottom]

    # TRACKS
    # Bottom to top in the order of the crossing list. A riser from the anode side runs up to
    # its track and one from the logic side runs down to it, each at its own exit. The anode
    # side's RST riser lies under the logic side's VSS riser, so RST must stay below VSS.
    set y [expr {$anode_top + $region_space}]
    foreach net $crossing {
        set width [expr {$net in {VDD VSS} ? $power_track : $signal_track}]
        set yc [expr {$y + $width / 2.0}]
        lassign [exit_x [dict get $anode $net]] xa wa
        lassign [exit_x [dict get $logic $net]] xl wl
        rect metal2 [expr {$xa - $wa / 2.0}] $anode_top [expr {$xa + $wa / 2.0}] [expr {$yc + $width / 2.0}]
        rect metal2 [expr {$xl - $wl / 2.0}] [expr {$yc - $width / 2.0}] [expr {$xl + $wl / 2.0}] $logic_bottom
        rect metal3 [expr {min($xa - $wa / 2.0, $xl - $wl / 2.0)}] [expr {$yc - $width / 2.0}] \
            [expr {max($xa + $wa / 2.0, $xl + $wl / 2.0)}] [expr {$yc + $width / 2.0}]
        via2_row $xa $yc [expr {min($wa, $width)}]
        via2_row $xl $yc [expr {min($wl, $width)}]
        set y [expr {$y + $width + $track_space}]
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
