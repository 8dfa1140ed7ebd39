namespace eval anode {

    # DEVICE SIZES
    # Total W and L in um and the number of fingers drawn. Parallel fingers merge in LVS,
    # so a device's fingers share its total width equally.
    variable sizes {
        pquench.XMLOAD          {nfet_g5v0d10v5 0.42 10  1}
        aquench.XMQUENCH        {pfet_g5v0d10v5 1    0.5 1}
        sense.XMPSENSE          {pfet_g5v0d10v5 2.5  0.5 1}
        sense.XMNSENSE          {nfet_g5v0d10v5 2    0.5 1}
        sense.XMPVEXOK          {pfet_g5v0d10v5 16   0.5 4}
        sense.XMPDET            {pfet_g5v0d10v5 5    0.5 2}
        sense.XMNDET            {nfet_g5v0d10v5 3    0.5 1}
        sense.XMNNOVEX          {nfet_g5v0d10v5 0.5  0.5 1}
        sense.XMNNOVDD          {nfet_g5v0d10v5 0.5  0.5 1}
        sense.XMPVEXWEAK        {pfet_g5v0d10v5 0.42 20  1}
        sense.XMNVEXSENSE       {nfet_g5v0d10v5 0.42 20  1}
        resetdrv.XMPRSTB        {pfet_01v8      2    0.15 1}
        resetdrv.XMNRSTB        {nfet_01v8      2    0.15 1}
        resetdrv.XMPRSTB2       {pfet_01v8      6    0.15 1}
        resetdrv.XMNRSTB2       {nfet_01v8      2    0.15 1}
        resetdrv.XMPRSTXB       {pfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMPRSTXB2      {pfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMPRSTX        {pfet_g5v0d10v5 4    0.5 2}
        resetdrv.XMPRSTX2       {pfet_g5v0d10v5 4    0.5 2}
        resetdrv.XMNRSTXB       {nfet_g5v0d10v5 3    0.5 1}
        resetdrv.XMNRSTX        {nfet_g5v0d10v5 10   0.5 4}
        resetdrv.XMNRSTPRESET   {nfet_g5v0d10v5 4    0.5 2}
        resetdrv.XMNRESET       {nfet_g5v0d10v5 12   0.5 4}
        resetdrv.XMPGOFFB       {pfet_01v8      0.84 0.15 1}
        resetdrv.XMNGOFFB       {nfet_01v8      0.42 0.15 1}
        resetdrv.XMPGOFFXB      {pfet_g5v0d10v5 0.42 1   1}
        resetdrv.XMPGOFFX       {pfet_g5v0d10v5 0.42 1   1}
        resetdrv.XMNGOFFXB      {nfet_g5v0d10v5 2    0.5 1}
        resetdrv.XMNGOFFX       {nfet_g5v0d10v5 2    0.5 1}
        resetdrv.XMNGOFFPRESET  {nfet_g5v0d10v5 0.42 0.5 1}
        resetdrv.XMPQOFF        {pfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMPQOFFVDD     {pfet_g5v0d10v5 0.42 0.5 1}
        resetdrv.XMNQOFF        {nfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMNQOFFVDD     {nfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMNGATEOFF     {nfet_g5v0d10v5 2    0.5 1}
        resetdrv.XMPVDDWEAK     {pfet_g5v0d10v5 0.42 20  1}
        resetdrv.XMNVDDSENSE    {nfet_g5v0d10v5 0.42 0.5 1}
        resetdrv.XMPNOVDDB      {pfet_g5v0d10v5 0.42 0.5 1}
        resetdrv.XMNNOVDDB      {nfet_g5v0d10v5 0.42 0.5 1}
        resetdrv.XMPNOVDD       {pfet_g5v0d10v5 1    0.5 1}
        resetdrv.XMNNOVDD       {nfet_g5v0d10v5 0.42 0.5 1}
    }

    # MIM capacitors, W and L in um
    variable caps {
        sense.XCVDDTRACK        {4 4}
        resetdrv.XCVEXTRACK     {2 2}
    }

    variable origin {0 0}
    variable extent {}
    variable devices
}

# GEOMETRY HELPERS

proc anode::grid {value} {
    return [expr {round($value * 200.0 + 1e-6) / 200.0}]
}

proc anode::um {value} {
    return [format %.3fum $value]
}

proc anode::grow {x1 y1 x2 y2} {
    variable extent
    if {$extent eq {}} {
        set extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $extent a b c d
    set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc anode::rect {layer x1 y1 x2 y2} {
    variable origin
    lassign $origin ox oy
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] \
        [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]
    paint $layer
    grow $x1 $y1 $x2 $y2
}

# DEVICE PLACEMENT

# Rules the generator uses for each device family: diffusion to tap, diffusion to
# gate-side tap, gate centre to poly contact centre.
proc anode::rules {model} {
    set thick [string match *g5v0d10v5 $model]
    set pmos [string match p* $model]
    return [list [expr {$thick ? 0.38 : 0.28}] [expr {$thick ? 0.38 : 0.20}] \
        [expr {$pmos ? 0.32 : 0.275}]]
}

# Size of the guard ring (contact centre to contact centre) of a device with its
# gate contacts on one side only.
proc anode::ring_size {model w l nf} {
    lassign [rules $model] tap_space gate_space poly_contact
    set width [expr {$nf * ($l + 0.29) + 0.29 + 2 * ($tap_space + 0.06) + 0.17}]
    set height [expr {$w + $poly_contact + 0.295 + 2 * ($gate_space + 0.06) + 0.17}]
    return [list [expr {2 * [grid [expr {$width / 2}]]}] [expr {2 * [grid [expr {$height / 2}]]}]]
}

proc anode::finger_width {name} {
    variable sizes
    lassign [dict get $sizes $name] model total length fingers
    if {$name eq "resetdrv.XMNRESET"} {
        set fingers $::frontend::reset_fingers
        set total [expr {$total * $fingers / double([lindex [dict get $sizes $name] 3])}]
    }
    return [list $model [expr {double($total) / $fingers}] $length $fingers]
}

# Place a device with its guard ring's lower-left contact centre at (x, y). Side n
# puts the gate contacts at the top and leaves the bottom ring side for the rail,
# side s the reverse. The device is flattened into the edit cell so that its
# ring, implants and wells merge with its neighbours.
proc anode::place {name x y side} {
    variable origin
    variable devices
    lassign $origin ox oy
    lassign [finger_width $name] model w l nf
    lassign [rules $model] tap_space gate_space poly_contact
    lassign [ring_size $model $w $l $nf] width height

    set instance anode_[string map {. _} $name]
    box [um [expr {$ox + $x}]] [um [expr {$oy + $y}]] [um [expr {$ox + $x}]] [um [expr {$oy + $y}]]
    set top [expr {$side eq "n"}]
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf guard 1 \
        topc $top botc [expr {!$top}] viagb 0 viagt 0 viagl 0 viagr 0
    select cell $instance
    lassign [box values] bx1 by1 bx2 by2
    grow [expr {[magic::i2u $bx1] - $ox}] [expr {[magic::i2u $by1] - $oy}] \
        [expr {[magic::i2u $bx2] - $ox}] [expr {[magic::i2u $by2] - $oy}]
    flatten -doinplace
    select clear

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
    dict set devices $name [dict create model $model w $w l $l nf $nf side $side \
        ring [list $x $y [expr {$x + $width}] [expr {$y + $height}]] \
        yd $yd ygate $ygate yrail $yrail strips $strips gates $gates]
    return [expr {$x + $width}]
}

# Place devices left to right with abutting guard rings. NMOS rings step by an
# extra 0.03 um, because two HV n-tip implants across a shared tap are 0.68 um
# apart, short of the 0.7 um rule.
proc anode::row {names x y side {align bottom}} {
    variable sizes
    foreach name $names {
        lassign [finger_width $name] model w l nf
        lassign [ring_size $model $w $l $nf] width height
        set base [expr {$align eq "bottom" ? $y : $y - $height}]
        set x [place $name $x $base $side]
        if {[string match n* $model]} {
            set x [expr {$x + 0.03}]
        }
    }
    return $x
}

# DEVICE ACCESS

proc anode::get {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc anode::strip {name k} {
    return [lindex [get $name strips] $k]
}

proc anode::gate {name {k 0}} {
    return [list [lindex [get $name gates] $k] [get $name ygate]]
}

# WIRING HELPERS

proc anode::hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc anode::vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via pads are stretched along the wire that leaves them (h or v), which is where
# the one-direction enclosure rules are met.
proc anode::pad {layer x y along long short} {
    set a [expr {$long / 2.0}]
    set b [expr {$short / 2.0}]
    if {$along eq "h"} {
        rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    } else {
        rect $layer [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    }
}

proc anode::via1 {x y {along v} {m1along ""}} {
    if {$m1along eq ""} {set m1along $along}
    pad metal1 $x $y $m1along 0.32 0.26
    pad metal2 $x $y $along 0.32 0.26
    pad via1 $x $y h 0.26 0.26
}

proc anode::via2 {x y {along v}} {
    pad metal2 $x $y $along 0.37 0.28
    pad metal3 $x $y h 0.33 0.33
    pad via2 $x $y h 0.28 0.28
}

proc anode::via3 {x y {along v}} {
    pad metal3 $x $y $along 0.38 0.32
    pad metal4 $x $y h 0.33 0.33
    pad via3 $x $y h 0.32 0.32
}

# Stack from metal1 up to metal3
proc anode::stack {x y {along v}} {
    via1 $x $y $along
    via2 $x $y $along
}

# DEVICE WIRING

# Source strip to the rail on the ring side away from the gate contacts
proc anode::tie {name k} {
    set x [strip $name $k]
    set w [get $name w]
    set yd [get $name yd]
    set yrail [get $name yrail]
    if {$yrail < $yd} {
        rect metal1 [expr {$x - 0.115}] $yrail [expr {$x + 0.115}] $yd
    } else {
        rect metal1 [expr {$x - 0.115}] $yd [expr {$x + 0.115}] $yrail
    }
}

proc anode::tie_all {name parity} {
    set nf [get $name nf]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        tie $name $k
    }
}

# Rail along one ring side of a row: contacts on the merged li and a metal1 strip
proc anode::rail {y x1 x2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.15}] [expr {$x2 + 0.06}] [expr {$y + 0.15}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc anode::row_rail {names} {
    set first [lindex $names 0]
    set last [lindex $names end]
    rail [get $first yrail] [lindex [get $first ring] 0] [lindex [get $last ring] 2]
}

# Gate contacts of a multi-finger device joined on metal1
proc anode::gate_strap {name} {
    set gates [get $name gates]
    set y [get $name ygate]
    if {[llength $gates] > 1} {
        hwire metal1 $y [lindex $gates 0] [lindex $gates end] 0.23
    }
}

# Via on a source or drain strip, at height dy above the diffusion centre
proc anode::sd_via {name k {dy 0} {along v}} {
    set x [strip $name $k]
    set y [expr {[get $name yd] + $dy}]
    via1 $x $y $along v
    return [list $x $y]
}

# Via on the gate contact, at offset dx from the first gate
proc anode::gate_via {name {dx 0} {along v}} {
    set x [expr {[lindex [get $name gates] 0] + $dx}]
    set y [get $name ygate]
    via1 $x $y $along h
    return [list $x $y]
}

proc anode::label_at {text layer x y} {
    variable origin
    lassign $origin ox oy
    box [um [expr {$ox + $x}]] [um [expr {$oy + $y}]] [um [expr {$ox + $x}]] [um [expr {$oy + $y}]]
    label $text FreeSans 0.1um 0 0 0 c $layer
}

# Place a MIM capacitor with its lower-left corner at (x, y); returns the bottom plate
proc anode::cap {name x y} {
    variable origin
    variable caps
    lassign $origin ox oy
    lassign [dict get $caps $name] w l
    set instance anode_[string map {. _} $name]
    box [um [expr {$ox + $x}]] [um [expr {$oy + $y}]] [um [expr {$ox + $x}]] [um [expr {$oy + $y}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $w l $l
    select cell $instance
    lassign [box values] bx1 by1 bx2 by2
    set plate [list [expr {[magic::i2u $bx1] - $ox}] [expr {[magic::i2u $by1] - $oy}] \
        [expr {[magic::i2u $bx2] - $ox}] [expr {[magic::i2u $by2] - $oy}]]
    grow {*}$plate
    flatten -doinplace
    select clear
    return $plate
}

# FLOORPLAN

proc anode::draw {x0 y0} {
    variable origin
    variable extent
    variable devices
    namespace eval ::frontend {}
    if {![info exists ::frontend::reset_fingers]} {set ::frontend::reset_fingers 4}
    set origin [list $x0 $y0]
    set extent {}
    set devices {}
    set saved_snap [snap list]
    snap internal

    # Rows, bottom to top. The long NMOS share the VSS rail of the main NMOS row,
    # and the long VEX PMOS shares the VEX rail of the PMOS row.
    set ya 2.44
    set yb 14.2
    set yc [expr {$yb + 5.04}]
    set ytop [expr {$yc + 5.67}]
    set ythin [expr {$yb + 2.75}]

    set x [row {pquench.XMLOAD} 0.6 $ya s top]
    row {sense.XMNVEXSENSE} $x $ya s top

    set nrow {resetdrv.XMNRESET resetdrv.XMNRSTX resetdrv.XMNRSTPRESET resetdrv.XMNRSTXB
        sense.XMNSENSE resetdrv.XMNGATEOFF sense.XMNDET sense.XMNNOVEX sense.XMNNOVDD
        resetdrv.XMNGOFFX resetdrv.XMNGOFFXB resetdrv.XMNGOFFPRESET resetdrv.XMNQOFF
        resetdrv.XMNQOFFVDD resetdrv.XMNVDDSENSE resetdrv.XMNNOVDDB resetdrv.XMNNOVDD}
    row $nrow 0.6 $ya n

    set prow_a {resetdrv.XMPRSTX resetdrv.XMPRSTX2 resetdrv.XMPRSTXB resetdrv.XMPRSTXB2
        sense.XMPSENSE aquench.XMQUENCH}
    set prow_b {resetdrv.XMPGOFFX resetdrv.XMPGOFFXB resetdrv.XMPQOFF resetdrv.XMPQOFFVDD
        resetdrv.XMPNOVDDB resetdrv.XMPNOVDD}
    row $prow_a [lindex [get resetdrv.XMNRSTX ring] 0] $yb s top
    set x [row $prow_b [lindex [get resetdrv.XMNGOFFX ring] 0] $yb s top]
    lassign [ring_size pfet_g5v0d10v5 0.42 20 1] width height
    row {resetdrv.XMPVDDWEAK} [expr {$x - $width}] $yb n

    set prow_vdd {sense.XMPDET sense.XMPVEXOK sense.XMPVEXWEAK}
    row $prow_vdd 15.0 $ytop s top

    # Thin 1.8 V devices, in their own well away from the thick-oxide ones
    set thin_n {resetdrv.XMNRSTB resetdrv.XMNRSTB2 resetdrv.XMNGOFFB}
    set thin_p {resetdrv.XMPRSTB resetdrv.XMPRSTB2 resetdrv.XMPGOFFB}
    set x [row $thin_n 0.6 $ythin n]
    row $thin_p [expr {$x + 1.0}] $ythin n

    # RAILS AND TIES
    rail $ya [lindex [get pquench.XMLOAD ring] 0] [lindex [get resetdrv.XMNNOVDD ring] 2]
    rail $yb [lindex [get resetdrv.XMPRSTX ring] 0] [lindex [get resetdrv.XMPNOVDD ring] 2]
    row_rail $prow_vdd
    row_rail $thin_n
    row_rail $thin_p
    foreach name [concat $nrow $prow_a $prow_b $prow_vdd $thin_n $thin_p \
            {pquench.XMLOAD sense.XMNVEXSENSE resetdrv.XMPVDDWEAK}] {
        gate_strap $name
    }


    # Sources on the rails
    foreach {name strips} {
        pquench.XMLOAD 1  sense.XMNVEXSENSE 1
        resetdrv.XMNRESET even  resetdrv.XMNRSTX even  resetdrv.XMNRSTPRESET even
        resetdrv.XMNRSTXB 1  sense.XMNSENSE 0  resetdrv.XMNGATEOFF 1  sense.XMNDET 0
        sense.XMNNOVEX 1  sense.XMNNOVDD 1  resetdrv.XMNGOFFX 0  resetdrv.XMNGOFFXB 1
        resetdrv.XMNGOFFPRESET 1  resetdrv.XMNQOFFVDD 1  resetdrv.XMNVDDSENSE 1
        resetdrv.XMNNOVDDB 0  resetdrv.XMNNOVDD 0
        resetdrv.XMPRSTX2 even  resetdrv.XMPRSTXB2 1  sense.XMPSENSE 0  aquench.XMQUENCH 0
        resetdrv.XMPGOFFX 0  resetdrv.XMPGOFFXB 0  resetdrv.XMPQOFF 0  resetdrv.XMPQOFFVDD 1
        resetdrv.XMPNOVDDB 1  resetdrv.XMPNOVDD 1  resetdrv.XMPVDDWEAK 0
        sense.XMPVEXOK even  sense.XMPVEXWEAK 1
        resetdrv.XMNRSTB2 1  resetdrv.XMNGOFFB 1  resetdrv.XMPRSTB 1  resetdrv.XMPRSTB2 1
        resetdrv.XMPGOFFB 1} {
        if {$strips eq "even"} {
            tie_all $name 0
        } else {
            tie $name $strips
        }
    }

    # Metal1 tracks in the channel between the NMOS and PMOS rows
    set t_anode 7.6
    set t_qg 8.1
    set t_rstxb 8.6
    set t_novex 9.1
    set t_novdd 9.6
    set t_qoff 10.1
    set t_goffx 10.6
    set t_goffxb 11.1

    # ANODE
    # Drains of the reset NMOS joined on metal2 out to the left edge, up to the
    # channel, then along one track to the sense gates and the quench PMOS.
    set reset_odd {}
    for {set k 1} {$k <= [get resetdrv.XMNRESET nf]} {incr k 2} {lappend reset_odd $k}
    set y [get resetdrv.XMNRESET yd]
    hwire metal2 $y 0 [strip resetdrv.XMNRESET [lindex $reset_odd end]] 0.3
    foreach k $reset_odd {sd_via resetdrv.XMNRESET $k 0 h}
    set xa [strip pquench.XMLOAD 0]
    sd_via pquench.XMLOAD 0
    vwire metal2 $xa [get pquench.XMLOAD yd] $y
    label_at ANODE metal2 0.3 $y
    vwire metal2 3.0 $y $t_anode
    via1 3.0 $t_anode
    set xq [strip aquench.XMQUENCH 1]
    hwire metal1 $t_anode 3.0 $xq
    lassign [gate_via sense.XMNSENSE 0.165] xg yg
    vwire metal2 $xg $yg [lindex [gate sense.XMPSENSE] 1]
    via1 $xg $t_anode
    lassign [gate_via sense.XMPSENSE -0.105 h] xp yp
    hwire metal2 $yp $xg $xp
    via1 $xq $t_anode
    lassign [sd_via aquench.XMQUENCH 1] - yq
    vwire metal2 $xq $t_anode $yq


    # QG
    set y 4.3
    set xn [strip sense.XMNSENSE 1]
    set xo [strip resetdrv.XMNGATEOFF 0]
    sd_via sense.XMNSENSE 1 [expr {$y - [get sense.XMNSENSE yd]}] h
    sd_via resetdrv.XMNGATEOFF 0 [expr {$y - [get resetdrv.XMNGATEOFF yd]}] h
    hwire metal2 $y $xn $xo
    vwire metal2 $xo $y $t_qg
    via1 $xo $t_qg
    lassign [gate sense.XMNDET] xd yd
    via1 $xd $yd v h
    vwire metal2 $xd $yd $t_qg
    via1 $xd $t_qg
    set xs [strip sense.XMPSENSE 1]
    hwire metal1 $t_qg $xs $xd
    label_at QG metal1 [expr {($xo + $xd) / 2}] $t_qg
    via1 $xs $t_qg
    set ys [expr {[get aquench.XMQUENCH ygate] + 0.075}]
    via1 $xs $ys v
    vwire metal2 $xs $t_qg $ys
    lassign [gate_via aquench.XMQUENCH -0.105 h] xg yg
    hwire metal2 $yg $xs $xg
    via2 $xs $ys
    lassign [gate sense.XMPDET] - ydet
    vwire metal3 $xs $ys $ydet 0.3
    stack $xs $ydet

    # rstx, the reset NMOS gate
    # The reset gate strap runs right into the shifter's NMOS, which sit beside it.
    set yg [get resetdrv.XMNRESET ygate]
    set xr 5.35
    hwire metal1 $yg [lindex [get resetdrv.XMNRESET gates] 0] [expr {$xr + 0.1}] 0.23
    via1 $xr $yg
    set y [get resetdrv.XMNRSTX yd]
    vwire metal2 $xr $y $yg
    set xpre [strip resetdrv.XMNRSTPRESET 1]
    hwire metal2 $y $xr $xpre
    foreach k {1 3} {sd_via resetdrv.XMNRSTX $k 0 h}
    sd_via resetdrv.XMNRSTPRESET 1 [expr {$y - [get resetdrv.XMNRSTPRESET yd]}] h
    label_at rstx metal2 [strip resetdrv.XMNRSTX 2] $y
    set xd [strip resetdrv.XMPRSTX 1]
    set yp 12.0
    sd_via resetdrv.XMPRSTX 1 [expr {$yp - [get resetdrv.XMPRSTX yd]}] h
    vwire metal2 $xd $y $yp
    lassign [gate_via resetdrv.XMPRSTXB -0.105 h] xg yg
    hwire metal2 $yp $xd $xg
    vwire metal2 $xg $yp $yg

    # rstxb, the other latch node
    set xg [expr {[lindex [get resetdrv.XMPRSTX gates] 0] - 0.095}]
    set yg [get resetdrv.XMPRSTX ygate]
    via1 $xg $yg v h
    vwire metal2 $xg $t_rstxb $yg
    via1 $xg $t_rstxb
    set xb [strip resetdrv.XMPRSTXB 1]
    set yb2 12.75
    sd_via resetdrv.XMPRSTXB 1 [expr {$yb2 - [get resetdrv.XMPRSTXB yd]}]
    vwire metal2 $xb $t_rstxb $yb2
    via1 $xb $t_rstxb
    set xn [strip resetdrv.XMNRSTXB 0]
    set yn 4.6
    sd_via resetdrv.XMNRSTXB 0 [expr {$yn - [get resetdrv.XMNRSTXB yd]}]
    vwire metal2 $xn $yn $t_rstxb
    via1 $xn $t_rstxb
    hwire metal1 $t_rstxb $xg $xn
    label_at rstxb metal1 [expr {($xg + $xb) / 2}] $t_rstxb

    # Shifter pull-up stacks
    set y 13.3
    foreach k {0 2} {sd_via resetdrv.XMPRSTX $k [expr {$y - [get resetdrv.XMPRSTX yd]}] h}
    sd_via resetdrv.XMPRSTX2 1 [expr {$y - [get resetdrv.XMPRSTX2 yd]}] h
    hwire metal2 $y [strip resetdrv.XMPRSTX 0] [strip resetdrv.XMPRSTX2 1]
    set y 13.35
    sd_via resetdrv.XMPRSTXB 0 [expr {$y - [get resetdrv.XMPRSTXB yd]}] h
    sd_via resetdrv.XMPRSTXB2 0 [expr {$y - [get resetdrv.XMPRSTXB2 yd]}] h
    hwire metal2 $y [strip resetdrv.XMPRSTXB 0] [strip resetdrv.XMPRSTXB2 0]


    # THIN-OXIDE GATES
    set ythin_rstb 18.6
    set y_rst 20.5
    set y_goff 21.1

    # rstb, the NAND output, down to both shifter inputs
    set x [strip resetdrv.XMNRSTB 0]
    sd_via resetdrv.XMNRSTB 0 [expr {$ythin_rstb - [get resetdrv.XMNRSTB yd]}] h
    foreach name {resetdrv.XMPRSTB resetdrv.XMPRSTB2} {
        sd_via $name 0 [expr {$ythin_rstb - [get $name yd]}] h
    }
    set xrstb 9.45
    hwire metal2 $ythin_rstb $x $xrstb
    via2 $xrstb $ythin_rstb
    set yn [get resetdrv.XMNRSTX ygate]
    set yp [get resetdrv.XMPRSTX2 ygate]
    vwire metal3 $xrstb $yn $ythin_rstb 0.3
    hwire metal1 $yn [lindex [get resetdrv.XMNRSTX gates] end] [expr {$xrstb + 0.1}] 0.23
    stack $xrstb $yn h
    stack $xrstb $yp h

    # rstbdn, between the series NMOS
    set y 18.0
    hwire metal1 $y [strip resetdrv.XMNRSTB 1] [strip resetdrv.XMNRSTB2 0]

    # RST from the top edge to the NAND and both shifter inputs
    lassign [gate resetdrv.XMNRSTB] xn yn
    lassign [gate resetdrv.XMPRSTB] xp yp
    vwire metal1 $xn [expr {$yn - 0.115}] $y_rst 0.29
    vwire metal1 $xp [expr {$yp - 0.115}] $y_rst 0.29
    via1 $xn $y_rst h
    via1 $xp $y_rst h
    # Both shifter gate contacts are reached at one x, between the two gates.
    set xrst 13.92
    hwire metal2 $y_rst $xn $xrst
    label_at RST metal2 [expr {$xn + 0.6}] $y_rst
    via2 $xrst $y_rst h
    set x2 [lindex [gate resetdrv.XMPRSTXB2] 0]
    lassign [gate_via resetdrv.XMPRSTXB2 [expr {$xrst - $x2}]] x2 y2
    via2 $x2 $y2
    set x1 [lindex [gate resetdrv.XMNRSTXB] 0]
    lassign [gate_via resetdrv.XMNRSTXB [expr {$xrst - $x1}]] x1 y1
    via2 $x1 $y1
    vwire metal3 $xrst $y1 $y_rst 0.3

    # GOFF from the top edge to the inverter and the shifter input
    lassign [gate resetdrv.XMNGOFFB] xn yn
    lassign [gate resetdrv.XMPGOFFB] xp yp
    vwire metal1 $xn [expr {$yn - 0.115}] $y_goff 0.29
    vwire metal1 $xp [expr {$yp - 0.115}] $y_goff 0.29
    via1 $xn $y_goff h
    via1 $xp $y_goff h
    set xgoff 11.0
    hwire metal2 $y_goff $xn $xgoff
    label_at GOFF metal2 [expr {$xn + 0.6}] $y_goff
    via2 $xgoff $y_goff h
    set y_goff_run 17.0
    vwire metal3 $xgoff $y_goff_run $y_goff 0.3
    via2 $xgoff $y_goff_run h
    lassign [gate_via resetdrv.XMNGOFFXB 0.105] x1 y1
    via2 $x1 $y1
    hwire metal2 $y_goff_run $xgoff $x1
    via2 $x1 $y_goff_run h
    vwire metal3 $x1 $y1 $y_goff_run 0.3

    # goffb from the inverter to the goffx shifter input
    set y_goffb [get resetdrv.XMNGOFFB yd]
    sd_via resetdrv.XMNGOFFB 0 0 h
    sd_via resetdrv.XMPGOFFB 0 [expr {$y_goffb - [get resetdrv.XMPGOFFB yd]}] h
    lassign [gate_via resetdrv.XMNGOFFX -0.105] x1 y1
    via2 $x1 $y1
    hwire metal2 $y_goffb [strip resetdrv.XMNGOFFB 0] $x1
    via2 $x1 $y_goffb h
    vwire metal3 $x1 $y1 $y_goffb 0.3


    # DET
    # Pull-downs joined under the row, one metal3 riser to the VDD PMOS, then one
    # metal2 line west along the top to the thin-oxide NAND and the exit.
    set y [get sense.XMNNOVEX yd]
    set xd [strip sense.XMNDET 1]
    foreach {name k} {sense.XMNDET 1 sense.XMNNOVEX 0 sense.XMNNOVDD 0} {
        sd_via $name $k [expr {$y - [get $name yd]}] h
    }
    hwire metal2 $y $xd [strip sense.XMNNOVDD 0]
    label_at DET metal2 [expr {$xd + 0.6}] $y
    via2 $xd $y
    lassign [gate resetdrv.XMPRSTB2] xp y_det
    vwire metal3 $xd $y $y_det 0.3
    via2 $xd $y_det h
    lassign [gate resetdrv.XMNRSTB2] xn yn
    hwire metal2 $y_det $xn $xd
    sd_via sense.XMPDET 1 [expr {$y_det - [get sense.XMPDET yd]}] h
    via1 $xp $y_det h
    via1 $xn $y_det h
    vwire metal1 $xn [expr {$yn - 0.115}] $y_det 0.29

    # detup, between the VDD PMOS of the DET inverter and the VEX-present switch
    set y 22.0
    foreach k {0 2} {sd_via sense.XMPDET $k [expr {$y - [get sense.XMPDET yd]}] h}
    foreach k {1 3} {sd_via sense.XMPVEXOK $k [expr {$y - [get sense.XMPVEXOK yd]}] h}
    hwire metal2 $y [strip sense.XMPDET 0] [strip sense.XMPVEXOK 3]

    # novex
    set xv [strip sense.XMNVEXSENSE 0]
    set yv [get sense.XMNVEXSENSE yd]
    stack $xv $yv
    vwire metal3 $xv $yv $t_novex 0.3
    stack $xv $t_novex h
    lassign [gate sense.XMNNOVEX] xn yn
    via1 $xn $yn v h
    vwire metal2 $xn $yn $t_novex
    stack $xn $t_novex h
    hwire metal1 $t_novex $xv $xn
    set yg [get sense.XMPVEXOK ygate]
    hwire metal1 $yg [lindex [get sense.XMPVEXOK gates] end] [expr {$xn + 0.15}] 0.23
    stack $xn $yg h
    set yw [get sense.XMPVEXWEAK yd]
    sd_via sense.XMPVEXWEAK 0 0 h
    via2 $xn $yw h
    hwire metal2 $yw $xn [strip sense.XMPVEXWEAK 0]
    vwire metal3 $xn $t_novex $yw 0.3


    # NOVDD, from the VDD-absent detector to the three presets
    set xn [strip resetdrv.XMNNOVDD 1]
    set yn [get resetdrv.XMNNOVDD yd]
    sd_via resetdrv.XMNNOVDD 1
    vwire metal2 $xn $yn $t_novdd
    via1 $xn $t_novdd
    set xp [strip resetdrv.XMPNOVDD 0]
    lassign [sd_via resetdrv.XMPNOVDD 0 0.155] - yp
    vwire metal2 $xp $t_novdd $yp
    via1 $xp $t_novdd
    set xs [expr {[lindex [get resetdrv.XMNRSTPRESET gates] 0] - 0.125}]
    hwire metal1 $t_novdd $xs $xn
    label_at NOVDD metal1 [expr {$xp - 1.0}] $t_novdd
    foreach {name dx} {resetdrv.XMNRSTPRESET -0.125 sense.XMNNOVDD 0 resetdrv.XMNGOFFPRESET 0} {
        lassign [gate_via $name $dx] x y
        vwire metal2 $x $y $t_novdd
        via1 $x $t_novdd
    }

    # qoff, the gate-OFF pull-down drive
    set x [strip resetdrv.XMPQOFF 1]
    set y [get resetdrv.XMPQOFFVDD yd]
    sd_via resetdrv.XMPQOFF 1 [expr {$y - [get resetdrv.XMPQOFF yd]}] h
    sd_via resetdrv.XMPQOFFVDD 0 0 h
    hwire metal2 $y $x [strip resetdrv.XMPQOFFVDD 0]
    vwire metal2 $x $t_qoff $y
    via1 $x $t_qoff
    set xn [strip resetdrv.XMNQOFF 0]
    sd_via resetdrv.XMNQOFF 0
    vwire metal2 $xn [get resetdrv.XMNQOFF yd] $t_qoff
    via1 $xn $t_qoff
    lassign [gate_via resetdrv.XMNGATEOFF 0.125] xg yg
    vwire metal2 $xg $yg $t_qoff
    via1 $xg $t_qoff
    hwire metal1 $t_qoff $xg $xn

    # qoffdn
    set y [expr {[get resetdrv.XMNQOFF yd] - 0.2}]
    sd_via resetdrv.XMNQOFF 1 -0.2 h
    sd_via resetdrv.XMNQOFFVDD 0 -0.2 h
    hwire metal2 $y [strip resetdrv.XMNQOFF 1] [strip resetdrv.XMNQOFFVDD 0]

    # goffx
    set xn [strip resetdrv.XMNGOFFX 1]
    sd_via resetdrv.XMNGOFFX 1
    vwire metal2 $xn [get resetdrv.XMNGOFFX yd] $t_goffx
    via1 $xn $t_goffx
    set xp [strip resetdrv.XMPGOFFX 1]
    sd_via resetdrv.XMPGOFFX 1
    vwire metal2 $xp $t_goffx [get resetdrv.XMPGOFFX yd]
    via1 $xp $t_goffx
    lassign [gate_via resetdrv.XMPGOFFXB] xg yg
    vwire metal2 $xg $t_goffx $yg
    via1 $xg $t_goffx
    hwire metal1 $t_goffx $xn $xg
    label_at goffx metal1 [expr {($xp + $xg) / 2}] $t_goffx

    # goffxb
    set x1 [strip resetdrv.XMNGOFFXB 0]
    sd_via resetdrv.XMNGOFFXB 0
    vwire metal2 $x1 [get resetdrv.XMNGOFFXB yd] $t_goffxb
    via1 $x1 $t_goffxb
    set x2 [strip resetdrv.XMNGOFFPRESET 0]
    sd_via resetdrv.XMNGOFFPRESET 0
    vwire metal2 $x2 [get resetdrv.XMNGOFFPRESET yd] $t_goffxb
    via1 $x2 $t_goffxb
    set x3 [strip resetdrv.XMPGOFFXB 1]
    sd_via resetdrv.XMPGOFFXB 1
    vwire metal2 $x3 $t_goffxb [get resetdrv.XMPGOFFXB yd]
    via1 $x3 $t_goffxb
    lassign [gate_via resetdrv.XMPGOFFX] x4 y4
    vwire metal2 $x4 $t_goffxb $y4
    via1 $x4 $t_goffxb
    lassign [gate_via resetdrv.XMPQOFF] x5 y5
    vwire metal2 $x5 $t_goffxb $y5
    via1 $x5 $t_goffxb
    lassign [gate_via resetdrv.XMNQOFF 0.105] x6 y6
    vwire metal2 $x6 $y6 $t_goffxb
    via1 $x6 $t_goffxb
    hwire metal1 $t_goffxb $x4 $x6

    # novddb
    lassign [gate_via resetdrv.XMNQOFFVDD] x1 y1
    vwire metal2 $x1 $y1 $t_goffx
    via1 $x1 $t_goffx
    lassign [gate_via resetdrv.XMPQOFFVDD] x2 y2
    vwire metal2 $x2 $t_goffx $y2
    via1 $x2 $t_goffx
    set x3 [strip resetdrv.XMPNOVDDB 0]
    sd_via resetdrv.XMPNOVDDB 0
    vwire metal2 $x3 $t_goffx [get resetdrv.XMPNOVDDB yd]
    via1 $x3 $t_goffx
    set x4 [strip resetdrv.XMNNOVDDB 1]
    sd_via resetdrv.XMNNOVDDB 1
    vwire metal2 $x4 [get resetdrv.XMNNOVDDB yd] $t_goffx
    via1 $x4 $t_goffx
    lassign [gate_via resetdrv.XMPNOVDD] x5 y5
    vwire metal2 $x5 $t_goffx $y5
    via1 $x5 $t_goffx
    lassign [gate_via resetdrv.XMNNOVDD] x6 y6
    vwire metal2 $x6 $y6 $t_goffx
    via1 $x6 $t_goffx
    hwire metal1 $t_goffx $x2 $x6

    # vddlow
    set x1 [strip resetdrv.XMNVDDSENSE 0]
    sd_via resetdrv.XMNVDDSENSE 0
    vwire metal2 $x1 [get resetdrv.XMNVDDSENSE yd] $t_goffxb
    via1 $x1 $t_goffxb
    lassign [gate_via resetdrv.XMPNOVDDB] x2 y2
    vwire metal2 $x2 $t_goffxb $y2
    via1 $x2 $t_goffxb
    set x3 [strip resetdrv.XMPVDDWEAK 1]
    set yvl [get resetdrv.XMPVDDWEAK yd]
    sd_via resetdrv.XMPVDDWEAK 1
    vwire metal2 $x3 $t_goffxb $yvl
    via1 $x3 $t_goffxb
    lassign [gate_via resetdrv.XMNNOVDDB] x4 y4
    vwire metal2 $x4 $y4 $t_goffxb
    via1 $x4 $t_goffxb
    hwire metal1 $t_goffxb $x1 $x4


    # SUPPLIES
    # VDD reaches the load gate and the thin PMOS from the left, and the VDD
    # PMOS rail over a riser between the thin devices and the sense PMOS.
    set xl 0.45
    set yl [expr {$ythin - 0.6}]
    lassign [gate_via pquench.XMLOAD [expr {2.0 - [lindex [gate pquench.XMLOAD] 0]}] h] x y
    via2 $xl $y h
    hwire metal2 $y $xl $x
    vwire metal3 $xl $y $yl 0.4
    via2 $xl $yl h
    set xvdd 12.5
    hwire metal2 $yl $xl $xvdd
    via2 $xvdd $yl h
    set x [expr {[lindex [get resetdrv.XMPRSTB ring] 0] + 0.37}]
    vwire metal2 $x $yl $ythin
    via1 $x $ythin
    set yr [get sense.XMPDET yrail]
    vwire metal3 $xvdd $yl $yr 0.3
    via2 $xvdd $yr h
    set x [expr {[lindex [get sense.XMPDET ring] 0] + 0.3}]
    hwire metal2 $yr $xvdd $x
    via1 $x $yr h
    label_at VDD metal1 [expr {$x + 1.0}] $yr

    set xv 37.435
    lassign [gate_via resetdrv.XMNVDDSENSE 0] - y1
    via2 $xv $y1
    stack $xv [get resetdrv.XMPVDDWEAK ygate] h
    stack $xv $yr h
    vwire metal3 $xv $y1 $yr 0.3

    # VSS on the left ties the thin NMOS rail to the main one; on the right it
    # brings the main rail up to the gate of the weak VDD PMOS and the exit.
    set x 3.3
    stack $x $ya h
    stack $x $ythin h
    vwire metal3 $x $ya $ythin 0.3
    label_at VSS metal1 [expr {$x + 1.0}] $ya
    set x 35.5
    set yw [get sense.XMPVEXWEAK ygate]
    stack $x $ya h
    stack $x $yw h
    vwire metal3 $x $ya $yw 0.3

    # VEX to the gate of the VEX-absent sense NMOS
    set x 23.5
    stack $x [get sense.XMNVEXSENSE ygate] h
    stack $x $yb h
    vwire metal3 $x [get sense.XMNVEXSENSE ygate] $yb 0.3
    label_at VEX metal1 [expr {$x + 1.0}] $yb

    # MIM CAPACITORS
    lassign [cap sense.XCVDDTRACK 23.6 20.3] cx1 cy1 cx2 cy2
    set y 22.5
    hwire metal4 $y $xn [expr {$cx1 + 0.9}] 0.4
    via3 $xn $y h
    set x [expr {$cx2 - 1.16}]
    via2 $x [expr {$cy2 - 0.3}]
    vwire metal2 $x [expr {$cy2 - 0.3}] $yr
    via1 $x $yr

    lassign [cap resetdrv.XCVEXTRACK 39.9 11.9] cx1 cy1 cx2 cy2
    set x 39.3
    stack $x $yb h
    hwire metal3 $yb $x $cx1 0.33
    set y [expr {$cy1 - 0.5}]
    set x [expr {$cx1 + 0.6}]
    vwire metal4 $x $y [expr {$cy1 + 0.8}] 0.4
    via3 $x $y h
    hwire metal3 $y $x3 $x 0.33
    via2 $x3 $y

    # EXITS
    set ytop 25.6
    set exits [dict create]
    dict set exits ANODE [list metal2 0 [expr {[get resetdrv.XMNRESET yd] - 0.15}] 1.0 [expr {[get resetdrv.XMNRESET yd] + 0.15}]]
    hwire metal2 $yb 0 5.4 0.5
    via1 5.4 $yb h
    dict set exits VEX [list metal2 0 [expr {$yb - 0.25}] 1.0 [expr {$yb + 0.25}]]
    dict set exits RST [list metal2 1.25 $y_rst 1.75 $ytop]
    dict set exits DET [list metal2 5.25 $y_det 5.75 $ytop]
    vwire metal3 11.0 $y_goff [expr {$ytop - 0.35}] 0.3
    via2 11.0 [expr {$ytop - 0.35}] h
    dict set exits GOFF [list metal2 10.75 [expr {$ytop - 0.7}] 11.25 $ytop]
    foreach x {25.3 26.2} {via1 $x $yr h}
    dict set exits VDD [list metal2 25.0 $yr 26.5 $ytop]
    via1 31.0 $yw h
    dict set exits VSS [list metal2 30.25 $yw 31.75 $ytop]
    dict for {net exit} $exits {
        rect {*}$exit
    }

    snap $saved_snap
    lassign $extent x1 y1 x2 y2
    set bbox [list 0 0 [expr {ceil($x2 * 10) / 10.0}] $ytop]
    foreach {net exit} $exits {
        lassign $exit layer a b c d
        dict set exits $net [list $layer [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]]
    }
    lassign $bbox a b c d
    return [dict merge [dict create bbox [list [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]]] $exits]
}
