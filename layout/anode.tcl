source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval anode {

    # DEVICE SIZES
    # Total W and L in um, the fingers drawn, and optionally the copies drawn side by
    # side. Parallel fingers and copies merge in LVS, so they share the total W
    # equally. The reset NMOS is drawn with ::frontend::reset_fingers fingers of W/4.
    # A thin-oxide device with several fingers gets gate contacts on alternate ends,
    # so a wide one is drawn as single-finger copies instead.
    variable sizes {
        pquench.XMLOAD          {nfet_g5v0d10v5 0.42 10   1}
        aquench.XMQUENCH        {pfet_g5v0d10v5 2    0.5  2}
        sense.XMPSENSE          {pfet_g5v0d10v5 7    0.5  3}
        sense.XMNSENSE          {nfet_g5v0d10v5 2    0.5  1}
        sense.XMPVEXOK          {pfet_g5v0d10v5 48   0.5  18}
        sense.XMPDET            {pfet_g5v0d10v5 12   0.5  6}
        sense.XMNDET            {nfet_g5v0d10v5 1.5  0.5  2}
        sense.XMNNOVEX          {nfet_g5v0d10v5 0.5  0.5  1}
        sense.XMNNOVDD          {nfet_g5v0d10v5 0.5  0.5  1}
        sense.XMPVEXWEAK        {pfet_g5v0d10v5 0.42 20   1}
        sense.XMNVEXSENSE       {nfet_g5v0d10v5 0.42 20   1}
        sense.XMPRLS            {pfet_g5v0d10v5 1    0.5  1}
        sense.XMNRLS            {nfet_g5v0d10v5 4    0.5  4}
        sense.XMPBUFA           {pfet_01v8      2    0.15 1}
        sense.XMNBUFA           {nfet_01v8      1    0.15 1}
        sense.XMPBUFB           {pfet_01v8      6    0.15 1 2}
        sense.XMNBUFB           {nfet_01v8      3    0.15 1}
        resetdrv.XMPRSTB        {pfet_01v8      2    0.15 1}
        resetdrv.XMNRSTB        {nfet_01v8      2    0.15 1}
        resetdrv.XMPRSTB2       {pfet_01v8      8    0.15 1}
        resetdrv.XMNRSTB2       {nfet_01v8      2    0.15 1}
        resetdrv.XMPRSTXB       {pfet_g5v0d10v5 2    0.5  1}
        resetdrv.XMPRSTXB2      {pfet_g5v0d10v5 2    0.5  1}
        resetdrv.XMPRSTX        {pfet_g5v0d10v5 5    0.5  2}
        resetdrv.XMPRSTX2       {pfet_g5v0d10v5 5    0.5  2}
        resetdrv.XMNRSTXB       {nfet_g5v0d10v5 3.5  0.5  1}
        resetdrv.XMNRSTX        {nfet_g5v0d10v5 12   0.5  4}
        resetdrv.XMNRSTPRESET   {nfet_g5v0d10v5 3    0.5  1}
        resetdrv.XMNQOFFRST     {nfet_g5v0d10v5 2    0.5  1}
        resetdrv.XMNRESET       {nfet_g5v0d10v5 12   0.5  4}
        resetdrv.XMPGOFFB       {pfet_01v8      0.84 0.15 1}
        resetdrv.XMNGOFFB       {nfet_01v8      0.42 0.15 1}
        resetdrv.XMPGOFFXB      {pfet_g5v0d10v5 0.42 1    1}
        resetdrv.XMPGOFFX       {pfet_g5v0d10v5 0.42 1    1}
        resetdrv.XMNGOFFXB      {nfet_g5v0d10v5 2    0.5  1}
        resetdrv.XMNGOFFX       {nfet_g5v0d10v5 2    0.5  1}
        resetdrv.XMNGOFFPRESET  {nfet_g5v0d10v5 0.42 0.5  1}
        resetdrv.XMPQOFF        {pfet_g5v0d10v5 1    0.5  1}
        resetdrv.XMPQOFFVDD     {pfet_g5v0d10v5 0.42 0.5  1}
        resetdrv.XMNQOFF        {nfet_g5v0d10v5 1    0.5  1}
        resetdrv.XMNQOFFVDD     {nfet_g5v0d10v5 1    0.5  1}
        resetdrv.XMNGATEOFF     {nfet_g5v0d10v5 6    0.5  2}
        resetdrv.XMPVDDWEAK     {pfet_g5v0d10v5 0.42 20   1}
        resetdrv.XMNVDDSENSE    {nfet_g5v0d10v5 0.42 0.5  1}
        resetdrv.XMPNOVDDB      {pfet_g5v0d10v5 0.42 0.5  1}
        resetdrv.XMNNOVDDB      {nfet_g5v0d10v5 0.42 0.5  1}
        resetdrv.XMPNOVDD       {pfet_g5v0d10v5 1    0.5  1}
        resetdrv.XMNNOVDD       {nfet_g5v0d10v5 0.42 0.5  1}
    }

    # MIM capacitors, W and L in um
    variable caps {
        sense.XCVDDTRACK        {4 4}
        resetdrv.XCVEXTRACK     {2 2}
    }

    variable devices {}         ;# placed devices and their terminals
    namespace import ::draw::*
}

# DEVICES

# Generator rules of a device family: diffusion to ring tap, diffusion to the ring
# on the gate side, diffusion edge to poly contact centre
proc anode::rules {model} {
    set thick [string match *g5v0d10v5 $model]
    set pmos [string match p* $model]
    return [list [expr {$thick ? 0.38 : 0.28}] [expr {$thick ? 0.38 : 0.20}] \
        [expr {$pmos ? 0.32 : 0.275}]]
}

# Guard ring size, tap centre to tap centre, with gate contacts on one side only.
# The generator rounds each half to the 5 nm grid.
proc anode::ring_size {model w l nf} {
    lassign [rules $model] tap_space gate_space poly_contact
    set width [expr {$nf * ($l + 0.29) + 0.29 + 2 * ($tap_space + 0.06) + 0.17}]
    set height [expr {$w + $poly_contact + 0.295 + 2 * ($gate_space + 0.06) + 0.17}]
    return [list [expr {2 * [grid [expr {$width / 2}]]}] [expr {2 * [grid [expr {$height / 2}]]}]]
}

# Schematic name of a drawn device: copies are named NAME#1, NAME#2 and so on
proc anode::base {name} {
    return [lindex [split $name #] 0]
}

# Finger width of a device on the 5 nm grid
proc anode::finger_width {name} {
    variable sizes
    lassign [dict get $sizes [base $name]] model total length fingers copies
    if {$copies eq ""} {set copies 1}
    return [grid [expr {double($total) / $fingers / $copies}]]
}

# Model, finger width, L and finger count as drawn. The reset NMOS keeps its
# finger width when ::frontend::reset_fingers changes, so that a changed count
# changes its total W and shows in LVS.
proc anode::drawn_size {name} {
    variable sizes
    lassign [dict get $sizes [base $name]] model total length fingers
    if {[base $name] eq "resetdrv.XMNRESET"} {
        set fingers $::frontend::reset_fingers
    }
    return [list $model [finger_width $name] $length $fingers]
}

# Row width kept for a device: the reset NMOS keeps the width of its nominal
# finger count, so that its neighbours and their wiring stay put.
proc anode::footprint {name} {
    variable sizes
    lassign [dict get $sizes [base $name]] model total length fingers
    return [lindex [ring_size $model [finger_width $name] $length $fingers] 0]
}

# Place a device with the lower-left tap centre of its guard ring at (x, y).
# Side n puts the gate contacts at the top and leaves the bottom ring side for a
# rail, side s the reverse. Each device is flattened into the edit cell, so that
# rings, implants and wells of neighbours merge instead of clashing between cells.
proc anode::place {name x y side} {
    variable devices
    lassign [drawn_size $name] model w l nf
    lassign [rules $model] - - poly_contact
    lassign [ring_size $model $w $l $nf] width height
    set top [expr {$side eq "n"}]

    set instance anode_[string map {. _ # _} $name]
    at $x $y
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf guard 1 \
        topc $top botc [expr {!$top}] viagb 0 viagt 0 viagl 0 viagr 0
    select cell $instance
    grow {*}[selected_box]
    flatten -doinplace
    select clear

    # Terminals
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $height / 2.0}]
    set shift [grid [expr {($poly_contact + 0.035) / 2}]]
    set pitch [expr {$l + 0.29}]
    if {$top} {
        set yd [expr {$cy - $shift}]
        set ygate [expr {$yd + $w / 2 + $poly_contact}]
        set yrail $y
    } else {
        set yd [expr {$cy + $shift}]
        set ygate [expr {$yd - $w / 2 - $poly_contact}]
        set yrail [expr {$y + $height}]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    dict set devices $name [dict create nf $nf strips $strips gates $gates \
        ring [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        yd $yd ygate $ygate yrail $yrail]
    return [expr {$x + $width}]
}

# Devices left to right with shared guard ring sides, aligned at the bottom or top
# ring side. NMOS rings step 0.03 um further, because the HV n-tip implants of two
# NMOS across one shared tap are 0.68 um apart, short of the 0.7 um rule.
proc anode::row {names x y side {align bottom}} {
    foreach name $names {
        lassign [drawn_size $name] model w l nf
        lassign [ring_size $model $w $l $nf] - height
        set base [expr {$align eq "bottom" ? $y : $y - $height}]
        set start $x
        set x [place $name $x $base $side]
        set x [expr {max($x, $start + [footprint $name])}]
        if {[string match n* $model]} {
            set x [expr {$x + 0.03}]
        }
    }
    return $x
}

# Strip k of a device from the left tap of its ring, before placement
proc anode::strip_offset {name k} {
    lassign [drawn_size $name] model w l nf
    return [expr {[footprint $name] / 2.0 + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# An NMOS row and a PMOS row above it in columns. Each column is a group of NMOS,
# a group of PMOS and the PMOS group's offset from the NMOS group. A column starts
# where both of its groups have room, so that one row takes a gap where the other
# has grown. A gap of less than 0.6 um is left out, which moves the PMOS group by as
# much, and a PMOS gap short of the wells' spacing gets its well filled in.
proc anode::columns {columns x yn yp} {
    set xn $x
    set xp $x
    foreach column $columns {
        lassign $column nmos pmos offset
        set start [expr {max($xn, $xp - $offset)}]
        if {$start - $xn < 0.6} {set start $xn}
        set xn [row $nmos $start $yn n]
        if {$pmos eq {}} continue
        set left [expr {$start + $offset}]
        if {$left - $xp < 0.6} {set left $xp}
        if {$left > $xp && $left - $xp < 2.7 && $xp > $x} {
            set depth [expr {min([height [lindex $pmos 0]], $previous)}]
            rect nwell $xp [expr {$yp - $depth - 0.475}] $left [expr {$yp + 0.475}]
        }
        set xp [row $pmos $left $yp s top]
        set previous [height [lindex $pmos end]]
    }
    return [list $xn $xp]
}

# Width of a row of devices, as row draws it
proc anode::span {names} {
    set width 0
    foreach name $names {
        set width [expr {$width + [footprint $name]}]
        if {[string match n* [lindex [drawn_size $name] 0]]} {
            set width [expr {$width + 0.03}]
        }
    }
    return $width
}

proc anode::get {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# Centre of source or drain strip k, counted from the left
proc anode::strip {name k} {
    return [lindex [get $name strips] $k]
}

proc anode::gate {name {k 0}} {
    return [list [lindex [get $name gates] $k] [get $name ygate]]
}

# Strips on the drain side (odd) or the source side (even) of a device
proc anode::odd {name} {
    set result {}
    for {set k 1} {$k <= [get $name nf]} {incr k 2} {lappend result $k}
    return $result
}

proc anode::even {name} {
    set result {}
    for {set k 0} {$k <= [get $name nf]} {incr k 2} {lappend result $k}
    return $result
}

# Diffusion edges of a placed device
proc anode::bottom {name} {
    lassign [drawn_size $name] - w
    return [expr {[get $name yd] - $w / 2.0}]
}

proc anode::top {name} {
    lassign [drawn_size $name] - w
    return [expr {[get $name yd] + $w / 2.0}]
}

# SIZES BEFORE PLACEMENT

proc anode::height {name} {
    lassign [drawn_size $name] model w l nf
    return [lindex [ring_size $model $w $l $nf] 1]
}

proc anode::tallest {names} {
    set most 0
    foreach name $names {
        set most [expr {max($most, [height $name])}]
    }
    return $most
}

# Distance from the rail side of a ring to the gate contacts on its other side,
# as place draws them, for the device of the list that reaches furthest
proc anode::reach {names} {
    set most 0
    foreach name $names {
        lassign [drawn_size $name] model w
        lassign [rules $model] - - poly_contact
        set shift [grid [expr {($poly_contact + 0.035) / 2}]]
        set most [expr {max($most, [height $name] / 2.0 - $shift + $w / 2.0 + $poly_contact)}]
    }
    return $most
}

# WIRES AND VIAS

# Source strip down or up to the rail on the ring side away from the gate contacts
proc anode::tie {name k} {
    set x [strip $name $k]
    rect metal1 [expr {$x - 0.115}] [get $name yd] [expr {$x + 0.115}] [get $name yrail]
}

# Rail along one ring side of a row: contacts on each ring's li, under one metal1
# strip. A ring whose finger width is an odd multiple of 5 nm comes out 10 nm taller
# than ring_size says, so its rail side is offset. The li is drawn along every ring
# side, so that the offset leaves a step and not a notch at the contacts' ends.
proc anode::rail {names} {
    set y [get [lindex $names 0] yrail]
    set left {}
    set right {}
    set spans {}
    foreach name $names {
        lassign [get $name ring] x1 - x2
        rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        lappend spans [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
        lappend left $x1
        lappend right $x2
    }

    # Contact strips of rings from two rows that overlap or nearly meet are merged,
    # since Magic's cuts in two such strips come closer than the contact spacing.
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {[llength $merged] && $a < [lindex $merged end 1] + 0.39} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $span
        }
    }
    foreach span $merged {
        lassign $span a b
        rect mcon $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    }
    rect metal1 [expr {[tcl::mathfunc::min {*}$left] - 0.06}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$right] + 0.06}] [expr {$y + 0.15}]
}

# Gate contacts of a multi-finger device joined on metal1
proc anode::gate_strap {name} {
    set gates [get $name gates]
    if {[llength $gates] > 1} {
        hwire metal1 [get $name ygate] [lindex $gates 0] [lindex $gates end] 0.23
    }
}

# Via on strip k at height y, or on the diffusion centre
proc anode::sd_via {name k {y ""} {along v}} {
    set x [strip $name $k]
    if {$y eq ""} {set y [get $name yd]}
    via1 $x $y $along v
    return [list $x $y]
}

# Via on the gate contact, dx from the first gate
proc anode::gate_via {name {dx 0} {along v}} {
    lassign [gate $name] x y
    set x [expr {$x + $dx}]
    via1 $x $y $along h
    return [list $x $y]
}

# Via on the gate contact at a given x
proc anode::gate_via_at {name x {along v}} {
    return [gate_via $name [expr {$x - [lindex [gate $name] 0]}] $along]
}

# Metal1 line at height y joining terminals, each through a via and a metal2 riser
# from its own via. A terminal is {sd NAME K ?Y? ?ALONG?} or {gate NAME ?DX?}.
# Returns the risers' x, in the order given.
proc anode::bus {y terminals} {
    set xs {}
    foreach terminal $terminals {
        set rest [lassign $terminal kind name]
        if {$kind eq "sd"} {
            lassign [sd_via $name {*}$rest] x yt
        } else {
            lassign [gate_via $name {*}$rest] x yt
        }
        vwire metal2 $x $yt $y
        via1 $x $y
        lappend xs $x
    }
    hwire metal1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $xs
}

# DRAWING

proc anode::draw {x0 y0} {
    variable caps
    variable devices
    namespace eval ::frontend {}
    if {![info exists ::frontend::reset_fingers]} {set ::frontend::reset_fingers 4}
    draw::enter $x0 $y0
    set devices {}
    set saved_snap [snap list]
    snap internal

    # ROWS
    # Bottom to top: the long NMOS, the main NMOS row on the same VSS rail, the VEX
    # PMOS row with the long VEX PMOS on its rail, the VDD PMOS of the sense stage,
    # and the thin-oxide devices at the top left.
    set long_n {pquench.XMLOAD sense.XMNVEXSENSE}
    set nrow {resetdrv.XMNRESET resetdrv.XMNRSTX resetdrv.XMNRSTPRESET resetdrv.XMNQOFFRST
        resetdrv.XMNRSTXB
        sense.XMNSENSE resetdrv.XMNGATEOFF sense.XMNDET sense.XMNNOVEX sense.XMNNOVDD
        resetdrv.XMNGOFFX resetdrv.XMNGOFFXB resetdrv.XMNGOFFPRESET resetdrv.XMNQOFF
        resetdrv.XMNQOFFVDD resetdrv.XMNVDDSENSE resetdrv.XMNNOVDDB resetdrv.XMNNOVDD}
    set prow_a {resetdrv.XMPRSTX resetdrv.XMPRSTX2 resetdrv.XMPRSTXB resetdrv.XMPRSTXB2
        sense.XMPSENSE aquench.XMQUENCH}
    set prow_b {resetdrv.XMPGOFFX resetdrv.XMPGOFFXB resetdrv.XMPQOFF resetdrv.XMPQOFFVDD
        resetdrv.XMPNOVDDB resetdrv.XMPNOVDD}
    set ya [expr {0.4 + [tallest $long_n]}]             ;# VSS rail

    # Metal1 tracks between the NMOS and PMOS rows, crossed by metal2 risers. The
    # tracks up to qoff run under the shifter and sense PMOS, the rest only under
    # the gate-OFF PMOS, and the gates of each PMOS row keep 0.79 um above the
    # last track that runs under it.
    set t_anode [expr {$ya + [reach $nrow] + 1.23}]
    set t_qg [expr {$t_anode + 1.0}]
    set t_rstxb $t_qg
    set t_novex [expr {$t_anode + 1.5}]
    set t_novdd [expr {$t_anode + 2.0}]
    set t_qoff [expr {$t_anode + 2.5}]
    set t_goffx [expr {$t_anode + 3.0}]
    set t_goffxb [expr {$t_anode + 3.5}]
    set yb [ceiling [expr {max($t_qoff + 0.79 + [reach $prow_a], $t_goffxb + 0.79 + [reach $prow_b])}]]
    set ythin [expr {$yb + 2.75}]                       ;# thin-oxide rails

    set x [row {pquench.XMLOAD} 0.6 $ya s top]
    row {sense.XMNVEXSENSE} $x $ya s top

    # The shifter PMOS sit over their NMOS next to the reset NMOS, the inner drain
    # of the shifter's inverter PMOS over its NMOS drain, the QG drain of the sense
    # PMOS over the gate-OFF NMOS drain, and the gate-OFF PMOS over their NMOS.
    set over_rstxb [expr {[strip_offset resetdrv.XMNRSTXB 0] - [strip_offset resetdrv.XMPRSTXB 1]}]
    set over_qg [expr {[footprint sense.XMNSENSE] + 0.03 + [strip_offset resetdrv.XMNGATEOFF 1]
        - [strip_offset sense.XMPSENSE 1]}]
    set sense_n {sense.XMNSENSE resetdrv.XMNGATEOFF sense.XMNDET sense.XMNNOVEX sense.XMNNOVDD}
    set goff_n {resetdrv.XMNGOFFX resetdrv.XMNGOFFXB resetdrv.XMNGOFFPRESET resetdrv.XMNQOFF
        resetdrv.XMNQOFFVDD resetdrv.XMNVDDSENSE resetdrv.XMNNOVDDB resetdrv.XMNNOVDD}
    set layout [list {resetdrv.XMNRESET {} 0} \
        {{resetdrv.XMNRSTX resetdrv.XMNRSTPRESET resetdrv.XMNQOFFRST} {resetdrv.XMPRSTX resetdrv.XMPRSTX2} 0} \
        [list resetdrv.XMNRSTXB {resetdrv.XMPRSTXB resetdrv.XMPRSTXB2} $over_rstxb] \
        [list $sense_n {sense.XMPSENSE aquench.XMQUENCH} $over_qg] \
        [list $goff_n $prow_b 0]]
    lassign [columns $layout 0.6 $ya $yb] - x
    # The long PMOS overhangs the row on the right, to keep its well 0.7 um from
    # the release NMOS marker.
    lassign [drawn_size resetdrv.XMPVDDWEAK] model w l nf
    lassign [ring_size $model $w $l $nf] width
    row {resetdrv.XMPVDDWEAK} [expr {$x - $width + 1.36}] $yb n

    # Thin-oxide devices in their own VDD well, in two tiers. The lower tier holds
    # the NAND and the GOFF inverter with their gates up. The DET buffer hangs from
    # rails along the top with its gates down, over the NMOS and over the short
    # PMOS, so that every thin gate meets the channel between the tiers.
    set thin_n {resetdrv.XMNRSTB resetdrv.XMNRSTB2 resetdrv.XMNGOFFB}
    set thin_p {resetdrv.XMPRSTB resetdrv.XMPGOFFB resetdrv.XMPRSTB2}
    set x [row $thin_n 0.6 $ythin n]
    set xthin [row $thin_p [expr {$x + 1.0}] $ythin n]
    set ybuf [lindex [get resetdrv.XMPRSTB2 ring] 3]
    set buf_n {sense.XMNBUFA sense.XMNBUFB}
    set buf_p {sense.XMPBUFB#1 sense.XMPBUFB#2 sense.XMPBUFA}
    row $buf_n 0.6 $ybuf s top
    set x [expr {[lindex [get resetdrv.XMPRSTB2 ring] 0] - [span $buf_p]}]
    row $buf_p $x $ybuf s top

    # The gaps between the thin PMOS tiers are below the well spacing, so the well
    # is filled across them.
    lassign [get resetdrv.XMPRSTB ring] x1
    set y1 [lindex [get resetdrv.XMPGOFFB ring] 3]
    lassign [get sense.XMPBUFA ring] - y2 x2
    rect nwell [expr {$x1 - 0.265}] $y1 [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]

    # Release NMOS in the gap between the thin-oxide well, the VEX wells and the
    # sense PMOS well. Its thick-oxide marker keeps 0.7 um from each of them.
    set x [expr {[lindex [get resetdrv.XMPRSTB2 ring] 2] + 1.315}]
    place sense.XMNRLS $x [expr {$yb + 1.52}] n

    # Sense PMOS on VDD, 2 um from the VEX well below and from the thin-oxide well
    # on the left. The release, detector and enable PMOS share their top ring side
    # with the weak PMOS above them, and that side carries the VDD rail. Those over
    # the release NMOS keep their rings 1.1 um above its ring, for the 0.76 um
    # from their diffusion to its tap.
    set prow_vdd {sense.XMPRLS sense.XMPDET sense.XMPVEXOK}
    set xband [expr {$xthin + 2.83}]
    set yvdd [expr {[lindex [get resetdrv.XMPVDDWEAK ring] 3] + 2.95 + [tallest $prow_vdd]}]
    set x $xband
    lassign [get sense.XMNRLS ring] x1 - x2 y2
    foreach name $prow_vdd {
        if {$x < $x2 + 1.0 && $x + [footprint $name] > $x1 - 1.0} {
            set yvdd [expr {max($yvdd, $y2 + 1.1 + [height $name])}]
        }
        set x [expr {$x + [footprint $name]}]
    }
    row $prow_vdd $xband $yvdd s top
    place sense.XMPVEXWEAK $xband $yvdd n

    # RAILS AND TIES
    rail [concat $nrow pquench.XMLOAD sense.XMNVEXSENSE]
    rail [concat $prow_a $prow_b resetdrv.XMPVDDWEAK]
    rail [concat $prow_vdd sense.XMPVEXWEAK]
    rail $thin_n
    rail $thin_p
    rail $buf_n
    rail [concat $buf_p resetdrv.XMPRSTB2]
    rail {sense.XMNRLS}
    foreach name [dict keys $devices] {
        gate_strap $name
    }
    # Source strips, on the even or the odd side of each device
    foreach {name side} {
        pquench.XMLOAD odd  sense.XMNVEXSENSE odd
        resetdrv.XMNRESET even  resetdrv.XMNRSTX even  resetdrv.XMNRSTPRESET odd
        resetdrv.XMNQOFFRST even
        resetdrv.XMNRSTXB odd  sense.XMNSENSE even  resetdrv.XMNGATEOFF even  sense.XMNDET even
        sense.XMNNOVEX odd  sense.XMNNOVDD odd  resetdrv.XMNGOFFX even  resetdrv.XMNGOFFXB odd
        resetdrv.XMNGOFFPRESET odd  resetdrv.XMNQOFFVDD odd  resetdrv.XMNVDDSENSE odd
        resetdrv.XMNNOVDDB even  resetdrv.XMNNOVDD even
        resetdrv.XMPRSTX2 even  resetdrv.XMPRSTXB2 odd  sense.XMPSENSE even  aquench.XMQUENCH even
        resetdrv.XMPGOFFX even  resetdrv.XMPGOFFXB even  resetdrv.XMPQOFF even
        resetdrv.XMPQOFFVDD odd  resetdrv.XMPNOVDDB odd  resetdrv.XMPNOVDD odd
        resetdrv.XMPVDDWEAK even  sense.XMPVEXOK even  sense.XMPVEXWEAK even  sense.XMPRLS odd
        sense.XMNRLS even  resetdrv.XMNRSTB2 odd  resetdrv.XMNGOFFB odd  resetdrv.XMPRSTB odd
        resetdrv.XMPRSTB2 odd  resetdrv.XMPGOFFB odd
        sense.XMNBUFA even  sense.XMNBUFB even  sense.XMPBUFB#1 even  sense.XMPBUFB#2 odd
        sense.XMPBUFA odd} {
        foreach k [$side $name] {
            tie $name $k
        }
    }

    # SIGNAL NETS
    set y_anode [get resetdrv.XMNRESET yd]              ;# ANODE exit

    # Metal2 tracks in the channel between the thin-oxide tiers, spread evenly from
    # above the lower tier's gates to below the buffer's gates. The NAND gate on
    # DETR is reached from below and the buffer gates on detq from above, so detq
    # runs under DETR and each track is crossed by the other's metal1 drops.
    set lower [expr {$ythin + [reach {resetdrv.XMNRSTB resetdrv.XMNRSTB2 resetdrv.XMNGOFFB
        resetdrv.XMPRSTB resetdrv.XMPGOFFB}] + 0.505}]
    set upper [expr {$ybuf - [reach [concat $buf_n $buf_p]] - 0.465}]
    set pitch [expr {($upper - $lower) / 4.0}]
    if {$pitch < 0.43} {
        error "the thin-oxide channel is [format %.3f [expr {$upper - $lower}]] um, short of its five tracks"
    }
    lassign [lmap k {0 1 2 3 4} {grid [expr {$lower + $k * $pitch}]}] t_rst t_goff t_detq t_detr t_detn

    # ANODE
    # Reset NMOS drains out to the left edge, then one track to the sense gates
    # and the quench PMOS
    set y $y_anode
    set drains {}
    for {set k 1} {$k <= [get resetdrv.XMNRESET nf]} {incr k 2} {lappend drains $k}
    hwire metal2 $y 0 [strip resetdrv.XMNRESET [lindex $drains end]] 0.3
    foreach k $drains {sd_via resetdrv.XMNRESET $k $y h}
    label_at ANODE metal2 0.3 $y
    lassign [sd_via pquench.XMLOAD 0] x yl
    vwire metal2 $x $yl $y
    set x [strip resetdrv.XMNRESET 1]
    vwire metal2 $x $y $t_anode
    via1 $x $t_anode
    set xq [strip aquench.XMQUENCH 1]
    hwire metal1 $t_anode $x $xq
    lassign [gate_via sense.XMNSENSE -0.165] xg yg
    vwire metal2 $xg $yg [get sense.XMPSENSE ygate]
    via1 $xg $t_anode
    lassign [gate_via sense.XMPSENSE -0.105 h] xp yp
    hwire metal2 $yp $xg $xp
    via1 $xq $t_anode
    lassign [sd_via aquench.XMQUENCH 1] - yq
    vwire metal2 $xq $t_anode $yq

    # QG
    set y [expr {[bottom sense.XMNSENSE] + 1.205}]
    set xn [strip sense.XMNSENSE 1]
    set xo [strip resetdrv.XMNGATEOFF 1]
    sd_via sense.XMNSENSE 1 $y h
    sd_via resetdrv.XMNGATEOFF 1 $y h
    hwire metal2 $y $xn $xo
    set xs [strip sense.XMPSENSE 1]
    set ys [expr {[get aquench.XMQUENCH ygate] + 0.075}]
    vwire metal2 $xs $y $ys
    via1 $xs $t_qg
    # The detector NMOS is reached on its first gate, clear of the ANODE via on
    # the quench PMOS drain.
    lassign [gate_via_at sense.XMNDET [lindex [gate sense.XMNDET 0] 0]] xd yd
    vwire metal2 $xd $yd $t_qg
    via1 $xd $t_qg
    hwire metal1 $t_qg $xs $xd
    label_at QG metal1 [expr {($xs + $xd) / 2}] $t_qg
    via1 $xs $ys v
    lassign [gate_via aquench.XMQUENCH -0.105 h] xg yg
    hwire metal2 $yg $xs $xg
    sd_via sense.XMPSENSE 3 $yg h
    via2 $xs $ys
    set yp [get sense.XMPDET ygate]
    vwire metal3 $xs $ys $yp 0.3
    stack $xs $yp h

    # Release inverter gates: the PMOS drops onto the detector strap, and the NMOS
    # strap meets the riser above the GOFF lines.
    lassign [gate sense.XMPRLS] xg yg
    vwire metal1 $xg $yp $yg 0.23
    hwire metal1 $yp $xg [lindex [get sense.XMPDET gates] 0] 0.23
    set yg [get sense.XMNRLS ygate]
    set y [expr {$yg + 0.4}]
    hwire metal1 $yg [lindex [get sense.XMNRLS gates] end] $xs 0.23
    vwire metal1 $xs $yg $y 0.23
    stack $xs $y h

    # rstx
    # The reset gate strap runs on into the shifter NMOS beside it.
    set yg [get resetdrv.XMNRESET ygate]
    set xr [expr {[lindex [get resetdrv.XMNRSTX ring] 0] + 0.22}]
    hwire metal1 $yg [lindex [get resetdrv.XMNRESET gates] 0] [expr {$xr + 0.1}] 0.23
    via1 $xr $yg
    set y [expr {min([get resetdrv.XMNRSTX yd], [top resetdrv.XMNRSTPRESET] - 0.5)}]
    vwire metal2 $xr $y $yg
    hwire metal2 $y $xr [strip resetdrv.XMNRSTPRESET 0]
    foreach k [odd resetdrv.XMNRSTX] {sd_via resetdrv.XMNRSTX $k $y h}
    sd_via resetdrv.XMNRSTPRESET 0 $y h
    label_at rstx metal2 [strip resetdrv.XMNRSTX 2] $y
    # The line goes on over the preset NMOS to the gate of the qoff pull-down.
    lassign [gate_via resetdrv.XMNQOFFRST -0.05] xq yq
    hwire metal2 $y [strip resetdrv.XMNRSTPRESET 0] [expr {$xq + 0.1}]
    vwire metal2 $xq $y $yq
    set xd [strip resetdrv.XMPRSTX 1]
    set yp [expr {max([top resetdrv.XMPRSTX] - 1.545, [bottom resetdrv.XMPRSTX] + 0.455)}]
    foreach k [odd resetdrv.XMPRSTX] {sd_via resetdrv.XMPRSTX $k $yp h}
    vwire metal2 $xd $y $yp
    lassign [gate_via resetdrv.XMPRSTXB -0.105 h] xg yg
    hwire metal2 $yp $xd $xg
    vwire metal2 $xg $yp $yg

    # rstxb
    set xg [expr {[lindex [gate resetdrv.XMPRSTX] 0] - 0.095}]
    set yg [get resetdrv.XMPRSTX ygate]
    via1 $xg $yg v h
    vwire metal2 $xg $t_rstxb $yg
    via1 $xg $t_rstxb
    # The NMOS drain lies under the PMOS drain, so one riser serves both.
    set xb [strip resetdrv.XMPRSTXB 1]
    set yp [expr {[top resetdrv.XMPRSTXB] - 0.795}]
    foreach k [odd resetdrv.XMPRSTXB] {sd_via resetdrv.XMPRSTXB $k $yp}
    set xn [strip resetdrv.XMNRSTXB 0]
    lassign [sd_via resetdrv.XMNRSTXB 0] - yn
    vwire metal2 $xn $yn $yp
    hwire metal2 $yp $xb $xn
    via1 $xn $t_rstxb
    hwire metal1 $t_rstxb $xg $xn
    label_at rstxb metal1 [expr {($xg + $xb) / 2}] $t_rstxb

    # rstxup and rstxbup
    set y [expr {[top resetdrv.XMPRSTX] - 0.245}]
    foreach k [even resetdrv.XMPRSTX] {sd_via resetdrv.XMPRSTX $k $y h}
    foreach k [odd resetdrv.XMPRSTX2] {sd_via resetdrv.XMPRSTX2 $k $y h}
    hwire metal2 $y [strip resetdrv.XMPRSTX 0] [strip resetdrv.XMPRSTX2 [lindex [odd resetdrv.XMPRSTX2] end]]
    set y [expr {[top resetdrv.XMPRSTXB] - 0.195}]
    foreach k [even resetdrv.XMPRSTXB] {sd_via resetdrv.XMPRSTXB $k $y h}
    foreach k [even resetdrv.XMPRSTXB2] {sd_via resetdrv.XMPRSTXB2 $k $y h}
    hwire metal2 $y [strip resetdrv.XMPRSTXB 0] [strip resetdrv.XMPRSTXB2 [lindex [even resetdrv.XMPRSTXB2] end]]

    # rstb
    # NAND output to both shifter inputs on one metal3 drop, which keeps 1.55 um
    # left of the GOFF riser. The gate straps of both shifter devices run out to it.
    set xgoff [expr {[lindex [get resetdrv.XMPRSTB2 ring] 2] - 0.17}]
    set y [expr {[bottom resetdrv.XMNRSTB] + 1.175}]
    sd_via resetdrv.XMNRSTB 0 $y h
    sd_via resetdrv.XMPRSTB 0 $y h
    sd_via resetdrv.XMPRSTB2 0 $y h
    set xrstb [expr {$xgoff - 1.55}]
    hwire metal2 $y [strip resetdrv.XMNRSTB 0] [strip resetdrv.XMPRSTB2 0]
    via2 $xrstb $y
    set yn [get resetdrv.XMNRSTX ygate]
    vwire metal3 $xrstb $yn $y 0.3
    hwire metal1 $yn [lindex [get resetdrv.XMNRSTX gates] end] [expr {$xrstb + 0.1}] 0.23
    stack $xrstb $yn h
    set yp [get resetdrv.XMPRSTX2 ygate]
    hwire metal1 $yp [lindex [get resetdrv.XMPRSTX2 gates] 0] $xrstb 0.23
    stack $xrstb $yp h

    # rstbdn
    hwire metal1 [expr {[bottom resetdrv.XMNRSTB] + 0.575}] [strip resetdrv.XMNRSTB 1] [strip resetdrv.XMNRSTB2 0]

    # RST
    # Lower-tier gates up to the channel, then out at the top and down to the shifter
    set x_rst [expr {[lindex [gate resetdrv.XMNRSTB] 0] + 0.11}]
    foreach name {resetdrv.XMNRSTB resetdrv.XMPRSTB} {
        lassign [gate $name] x y
        vwire metal1 $x [expr {$y - 0.115}] $t_rst 0.29
    }
    # The NMOS gate is taken up under the exit riser, so its via1 and the riser's
    # via2 stack.
    via1 $x_rst $t_rst h
    via1 [lindex [gate resetdrv.XMPRSTB] 0] $t_rst h
    set xrst [expr {[lindex [gate resetdrv.XMPRSTXB2] 0] - 0.245}]
    hwire metal2 $t_rst $x_rst $xrst
    label_at RST metal2 [expr {$x_rst + 2.0}] $t_rst
    via2 $x_rst $t_rst h
    via2 $xrst $t_rst h
    via2 {*}[gate_via_at resetdrv.XMPRSTXB2 $xrst]
    lassign [gate_via resetdrv.XMNRSTXB 0.05 h] x1 y1
    hwire metal2 $y1 $x1 $xrst
    via2 $xrst $y1 h
    vwire metal3 $xrst $y1 $t_rst 0.3

    # GOFF
    foreach name {resetdrv.XMNGOFFB resetdrv.XMPGOFFB} {
        lassign [gate $name] x y
        vwire metal1 $x [expr {$y - 0.115}] $t_goff 0.29
        via1 $x $t_goff h
    }
    hwire metal2 $t_goff [lindex [gate resetdrv.XMNGOFFB] 0] $xgoff
    label_at GOFF metal2 [expr {$xgoff - 1.0}] $t_goff
    via2 $xgoff $t_goff h
    set y [expr {[get sense.XMNRLS yd] + 0.125}]
    vwire metal3 $xgoff $y $t_goff 0.3
    via2 $xgoff $y h
    lassign [gate_via resetdrv.XMNGOFFXB 0.105] x1 y1
    via2 $x1 $y1
    hwire metal2 $y $xgoff $x1
    via2 $x1 $y h
    vwire metal3 $x1 $y1 $y 0.3

    # goffb
    set y [get resetdrv.XMNGOFFB yd]
    sd_via resetdrv.XMNGOFFB 0 $y h
    sd_via resetdrv.XMPGOFFB 0 $y h
    lassign [gate_via resetdrv.XMNGOFFX -0.105] x1 y1
    via2 $x1 $y1
    hwire metal2 $y [strip resetdrv.XMNGOFFB 0] $x1
    via2 $x1 $y h
    vwire metal3 $x1 $y1 $y 0.3

    # detq
    # NOR pull-downs joined under the row and a metal3 riser to the NOR PMOS
    # drains. The line turns down at the PMOS ring into the channel for the buffer
    # input.
    set y [get sense.XMNNOVEX yd]
    set xd [strip sense.XMNDET 1]
    sd_via sense.XMNDET 1 $y h
    sd_via sense.XMNNOVEX 0 $y h
    sd_via sense.XMNNOVDD 0 $y h
    hwire metal2 $y $xd [strip sense.XMNNOVDD 0]
    via2 $xd $y
    set y_detq [expr {[get sense.XMPDET yd] + 0.53}]
    vwire metal3 $xd $y $y_detq 0.3
    # The riser lands on the nearest detector PMOS drain where it would crowd one.
    set xq [nearest [lmap k [odd sense.XMPDET] {strip sense.XMPDET $k}] $xd]
    if {abs($xq - $xd) < 0.49} {
        vwire metal3 $xd $y_detq [expr {$y_detq + 0.165}] 0.3
        hwire metal3 $y_detq $xd $xq 0.33
        set xd $xq
    }
    via2 $xd $y_detq h
    foreach k [odd sense.XMPDET] {sd_via sense.XMPDET $k $y_detq h}
    set xt [lindex [get sense.XMPDET ring] 0]
    hwire metal2 $y_detq $xt [expr {max($xd, [strip sense.XMPDET [lindex [odd sense.XMPDET] end]])}]
    vwire metal2 $xt $t_detq $y_detq
    foreach name {sense.XMNBUFA sense.XMPBUFA} {
        lassign [gate $name] x y
        vwire metal1 $x $t_detq [expr {$y + 0.115}] 0.29
        via1 $x $t_detq h
    }
    hwire metal2 $t_detq [lindex [gate sense.XMNBUFA] 0] $xt

    # DETR
    # Release NMOS drains up one metal3 riser to the release PMOS drain, then one
    # line west to the NAND PMOS gate, which drops to the channel for the NAND NMOS.
    # The NMOS drains are joined below the GOFF lines, and the riser leaves from the
    # drain furthest from the RST riser, which crosses the release NMOS.
    set y [expr {[get sense.XMNRLS yd] - 0.325}]
    set drains [lmap k [odd sense.XMNRLS] {strip sense.XMNRLS $k}]
    set xrls [lindex $drains end]
    foreach x $drains {
        if {abs($x - $xrst) > abs($xrls - $xrst)} {set xrls $x}
    }
    foreach k [odd sense.XMNRLS] {sd_via sense.XMNRLS $k $y h}
    hwire metal2 $y [lindex $drains 0] [lindex $drains end]
    via2 $xrls $y
    set y_detr [get sense.XMPRLS yd]
    vwire metal3 $xrls $y $y_detr 0.3
    via2 $xrls $y_detr h
    lassign [sd_via sense.XMPRLS 0 $y_detr h] x
    lassign [gate_via resetdrv.XMPRSTB2] xp yp
    hwire metal2 $y_detr $xp [expr {max($xrls, $x)}]
    label_at DETR metal2 [expr {$xp + 1.0}] $y_detr
    vwire metal2 $xp $t_detr $yp
    lassign [gate resetdrv.XMNRSTB2] x y
    vwire metal1 $x [expr {$y - 0.115}] $t_detr 0.29
    via1 $x $t_detr h
    hwire metal2 $t_detr $x $xp

    # detn
    foreach name {sense.XMNBUFB sense.XMPBUFB#1 sense.XMPBUFB#2} {
        lassign [gate $name] x y
        vwire metal1 $x $t_detn [expr {$y + 0.115}] 0.29
        via1 $x $t_detn h
    }
    # The drains drop along the shared ring sides, clear of the detq gate drops.
    lassign [sd_via sense.XMNBUFA 1 "" h] xn yn
    set xn [lindex [get sense.XMNBUFB ring] 0]
    hwire metal2 $yn [strip sense.XMNBUFA 1] $xn
    vwire metal2 $xn $t_detn $yn
    lassign [sd_via sense.XMPBUFA 0 "" h] xp yp
    set xp [lindex [get sense.XMPBUFA ring] 0]
    hwire metal2 $yp $xp [strip sense.XMPBUFA 0]
    vwire metal2 $xp $t_detn $yp
    hwire metal2 $t_detn $xn $xp

    # DET
    set y_det [get sense.XMNBUFB yd]
    foreach {name k} {sense.XMNBUFB 1 sense.XMPBUFB#1 1 sense.XMPBUFB#2 0} {
        sd_via $name $k $y_det h
    }
    hwire metal2 $y_det [strip sense.XMNBUFB 1] [strip sense.XMPBUFB#2 0]
    label_at DET metal2 [expr {[strip sense.XMNBUFB 1] + 0.6}] $y_det

    # detup
    set y [expr {[get sense.XMPDET yd] - 0.55}]
    foreach k [even sense.XMPDET] {sd_via sense.XMPDET $k $y h}
    for {set k 1} {$k < [get sense.XMPVEXOK nf]} {incr k 2} {sd_via sense.XMPVEXOK $k $y h}
    hwire metal2 $y [strip sense.XMPDET 0] [strip sense.XMPVEXOK [expr {[get sense.XMPVEXOK nf] - 1}]]

    # novex
    # The riser from the long NMOS steps aside on metal3 where it would meet the
    # rstxb riser at the track.
    lassign [sd_via sense.XMNVEXSENSE 0] xv yv
    via2 $xv $yv
    vwire metal3 $xv $yv $t_novex 0.3
    set xt $xv
    set xn [strip resetdrv.XMNRSTXB 0]
    if {abs($xn - $xv) < 0.43} {
        set xt [expr {$xn - 0.6}]
        vwire metal3 $xv $t_novex [expr {$t_novex + 0.165}] 0.3
        hwire metal3 $t_novex $xv $xt 0.33
    }
    stack $xt $t_novex h
    lassign [gate_via sense.XMNNOVEX] xnovex yn
    vwire metal2 $xnovex $yn $t_novex
    stack $xnovex $t_novex h
    hwire metal1 $t_novex $xt $xnovex
    # The strap is reached at a gate contact, because a via pad between two
    # contacts leaves a metal1 notch against the next one.
    set yg [get sense.XMPVEXOK ygate]
    set xg [nearest [get sense.XMPVEXOK gates] $xnovex]
    via2 $xnovex $yg h
    hwire metal2 $yg $xnovex $xg 0.28
    via1 $xg $yg h
    vwire metal3 $xnovex $t_novex $yg 0.3
    # The weak PMOS drain comes down onto the enable gate strap on metal3, across
    # the detup line.
    set xw [strip sense.XMPVEXWEAK 1]
    hwire metal1 $yg [lindex [get sense.XMPVEXOK gates] end] $xw 0.23
    via1 $xw $yg v h
    via2 $xw $yg
    lassign [sd_via sense.XMPVEXWEAK 1] - yw
    via2 $xw $yw
    set ycap [expr {$yg - 0.5}]
    vwire metal3 $xw $ycap $yw 0.3
    vwire metal3 $xw $ycap $yg 0.38     ;# spans both via pads, to leave no notch

    # NOVDD
    set yp [expr {[get resetdrv.XMPNOVDD yd] + 0.155}]
    set xs [bus $t_novdd [list {sd resetdrv.XMNNOVDD 1} [list sd resetdrv.XMPNOVDD 0 $yp] \
        {gate resetdrv.XMNRSTPRESET -0.125} {gate sense.XMNNOVDD} {gate resetdrv.XMNGOFFPRESET}]]
    label_at NOVDD metal1 [expr {[lindex $xs 1] - 1.0}] $t_novdd

    # qoff
    set y [get resetdrv.XMPQOFFVDD yd]
    sd_via resetdrv.XMPQOFFVDD 0 $y h
    hwire metal2 $y [strip resetdrv.XMPQOFF 1] [strip resetdrv.XMPQOFFVDD 0]
    # The gate-OFF NMOS is reached on its second gate, clear of the QG riser over its
    # middle drain.
    set xs [bus $t_qoff [list [list sd resetdrv.XMPQOFF 1 $y h] {sd resetdrv.XMNQOFF 0} \
        {gate resetdrv.XMNGATEOFF 0.915}]]
    # The reset's qoff pull-down rises beside its drain, clear of the novex via stack.
    lassign [sd_via resetdrv.XMNQOFFRST 1] x y
    set x [expr {$x + 0.12}]
    vwire metal2 $x $y $t_qoff
    via1 $x $t_qoff
    hwire metal1 $t_qoff $x [tcl::mathfunc::min {*}$xs]

    # qoffdn
    set y [expr {[get resetdrv.XMNQOFF yd] - 0.2}]
    sd_via resetdrv.XMNQOFF 1 $y h
    sd_via resetdrv.XMNQOFFVDD 0 $y h
    hwire metal2 $y [strip resetdrv.XMNQOFF 1] [strip resetdrv.XMNQOFFVDD 0]

    # goffx
    lassign [bus $t_goffx {{sd resetdrv.XMNGOFFX 1} {sd resetdrv.XMPGOFFX 1} {gate resetdrv.XMPGOFFXB}}] - xp xg
    label_at goffx metal1 [expr {($xp + $xg) / 2}] $t_goffx

    # goffxb
    bus $t_goffxb {{sd resetdrv.XMNGOFFXB 0} {sd resetdrv.XMNGOFFPRESET 0} {sd resetdrv.XMPGOFFXB 1}
        {gate resetdrv.XMPGOFFX} {gate resetdrv.XMPQOFF} {gate resetdrv.XMNQOFF 0.105}}

    # novddb
    bus $t_goffx {{gate resetdrv.XMNQOFFVDD} {gate resetdrv.XMNNOVDD} {gate resetdrv.XMPQOFFVDD}
        {gate resetdrv.XMPNOVDD} {sd resetdrv.XMPNOVDDB 0} {sd resetdrv.XMNNOVDDB 1}}

    # vddlow
    set xvl [lindex [bus $t_goffxb {{sd resetdrv.XMNVDDSENSE 0} {gate resetdrv.XMPNOVDDB}
        {sd resetdrv.XMPVDDWEAK 1} {gate resetdrv.XMNNOVDDB}}] end]

    # SUPPLIES
    # VDD: left riser to the load gate and the thin PMOS rail, a second riser up
    # past the sense PMOS rail to the buffer rail, and one on the right for the
    # detector gates, the tracking capacitor and the sense PMOS rail
    set xl 0.45
    set yl [expr {$ythin - 0.6}]
    lassign [drawn_size pquench.XMLOAD] - - l
    lassign [gate_via pquench.XMLOAD [expr {0.585 - $l / 2.0}] h] x y
    via2 $xl $y h
    hwire metal2 $y $xl $x
    vwire metal3 $xl $y $yl 0.4
    via2 $xl $yl h
    set xvdd [expr {$xgoff + 1.5}]
    hwire metal2 $yl $xl $xvdd
    via2 $xvdd $yl h
    set x [expr {[lindex [get resetdrv.XMPRSTB ring] 0] + 0.37}]
    vwire metal2 $x $yl $ythin
    via1 $x $ythin
    vwire metal3 $xvdd $yl $ybuf 0.3
    stack $xvdd $yvdd h
    stack $xvdd $ybuf h
    hwire metal1 $ybuf [lindex [get resetdrv.XMPRSTB2 ring] 2] $xvdd 0.3
    hwire metal1 $yvdd $xvdd $xband 0.3
    label_at VDD metal1 [expr {$xband + 1.0}] $yvdd

    # The right riser turns to metal2 below the tracking capacitor, whose bottom
    # plate keeps other metal3 at 1.34 um.
    lassign [gate_via resetdrv.XMNVDDSENSE] xr ysense
    via2 $xr $ysense
    set yturn [expr {$yb + 0.4}]
    vwire metal3 $xr $ysense $yturn 0.3
    via2 $xr $yturn
    vwire metal2 $xr $yturn $yvdd
    via1 $xr [get resetdrv.XMPVDDWEAK ygate] v h
    hwire metal1 $yvdd [lindex [get sense.XMPVEXOK ring] 2] $xr 0.3
    via1 $xr $yvdd h

    # VSS: left riser to both thin NMOS rails and the release NMOS rail, right
    # riser from the exit at the weak PMOS gate
    set x [expr {[lindex [get sense.XMNBUFB ring] 2] - 0.49}]
    stack $x $ya h
    stack $x $ythin h
    stack $x $ybuf h
    set y [get sense.XMNRLS yrail]
    set xn [expr {[lindex [get sense.XMNRLS ring] 0] + 0.4}]
    stack $x $y h
    hwire metal2 $y $x $xn
    via1 $xn $y h
    vwire metal3 $x $ya $ybuf 0.3
    label_at VSS metal1 [expr {$x + 1.0}] $ya
    # The right riser climbs over the gate-OFF preset NMOS, clear of the GOFF risers
    # and of the weak PMOS drain.
    set xs [expr {min([lindex [get resetdrv.XMNGOFFPRESET ring] 0] + 1.11, [strip sense.XMPVEXWEAK 1] - 0.7)}]
    set ywg [get sense.XMPVEXWEAK ygate]
    stack $xs $ya h
    stack $xs $ywg h
    vwire metal3 $xs $ya $ywg 0.3

    # VEX
    # The riser climbs between the shifter and gate-OFF PMOS rows.
    set x [expr {[lindex [get sense.XMNNOVDD ring] 0] + 0.09}]
    set y [get sense.XMNVEXSENSE ygate]
    stack $x $y h
    stack $x $yb h
    vwire metal3 $x $y $yb 0.3
    label_at VEX metal1 [expr {$x + 1.0}] $yb

    # MIM CAPACITORS
    # Other metal3 keeps 1.2 um from a bottom plate unless it joins the plate, and
    # the top plates are reached on metal4.
    lassign [mim anode_sense_XCVDDTRACK {*}[dict get $caps sense.XCVDDTRACK] \
        [expr {$xr - 0.935}] [expr {$yb + 1.8}]] cx1 cy1 cx2 cy2
    set x [expr {$cx2 - 1.16}]
    set y [expr {$cy2 - 0.3}]
    via2 $x $y
    hwire metal2 $y $xr $x
    via3 $xw $ycap h
    hwire metal4 $ycap $xw [expr {$cx1 + 0.9}] 0.4

    set xe [lindex [get resetdrv.XMPNOVDD ring] 2]
    lassign [mim anode_resetdrv_XCVEXTRACK {*}[dict get $caps resetdrv.XCVEXTRACK] \
        [expr {$xe + 0.55}] [expr {$yb - 2.0}]] cx1 cy1 cx2 cy2
    set x [expr {$xe - 0.05}]
    stack $x $yb h
    hwire metal3 $yb $x $cx1 0.33
    set y [expr {$t_qoff - 0.1}]
    set x [expr {$cx1 + 0.6}]
    vwire metal4 $x $y [expr {$cy1 + 0.8}] 0.4
    via3 $x $y h
    hwire metal3 $y $xvl $x 0.33
    via2 $xvl $y

    # EXITS
    set ytop [expr {ceil(([lindex $draw::extent 3] + 0.2) * 10) / 10.0}]
    set exits [dict create]
    set y $y_anode
    dict set exits ANODE [list metal2 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]]
    set x [expr {[lindex [get resetdrv.XMPRSTX ring] 0] + 0.27}]
    hwire metal2 $yb 0 $x 0.5
    via1 $x $yb h
    dict set exits VEX [list metal2 0 [expr {$yb - 0.25}] 1.0 [expr {$yb + 0.25}]]
    foreach {net x y} [list RST $x_rst $t_rst GOFF $xgoff $t_goff] {
        vwire metal3 $x $y [expr {$ytop - 0.35}] 0.3
        via2 $x [expr {$ytop - 0.35}] h
        dict set exits $net [list metal2 [expr {$x - 0.25}] [expr {$ytop - 0.7}] [expr {$x + 0.25}] $ytop]
    }
    set x [expr {[lindex [get sense.XMPBUFB#1 ring] 0] + 0.65}]
    dict set exits DET [list metal2 [expr {$x - 0.25}] $y_det [expr {$x + 0.25}] $ytop]
    # VDD leaves from the sense PMOS rail right of the weak PMOS, and VSS from the
    # buffer NMOS rail left of the DET line.
    set x [expr {max([strip sense.XMPVEXWEAK 1] + 0.35, $xr - 1.34)}]
    foreach dx {0.3 1.2} {via1 [expr {$x + $dx}] $yvdd h}
    dict set exits VDD [list metal2 $x $yvdd [expr {$x + 1.5}] $ytop]
    set x [strip sense.XMNBUFB 0]
    via1 $x $ybuf v h
    dict set exits VSS [list metal2 [expr {$x - 0.13}] [expr {$ybuf - 0.16}] [expr {$x + 0.13}] $ytop]
    dict for {net exit} $exits {
        rect {*}$exit
    }

    snap $saved_snap

    # Result in edit-cell coordinates
    set result [dict create bbox [moved 0 0 [expr {ceil([lindex $draw::extent 2] * 10) / 10.0}] $ytop]]
    dict for {net exit} $exits {
        lassign $exit layer a b c d
        dict set result $net [list $layer {*}[moved $a $b $c $d]]
    }
    draw::leave
    return $result
}
