source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval logic {

    # DEVICE SIZES
    # Schematic name, model, total W and L in um, and the fingers drawn for it. The
    # dummies at both ends of XMstarve are drawn with its model and size. Each row is
    # as tall as its widest finger needs. XMstarve is wired as one finger and XMcharge
    # as two.
    variable holdoff {
        XMdetp       pfet_01v8      2     0.15  1
        XMdetn       nfet_01v8      1     0.15  1
        XMstarve     pfet_01v8_lvt  2     4     1
        XMcharge     pfet_01v8_lvt  4     0.35  2
        XMdischarge  nfet_01v8      3     0.15  2
        XMrampp      pfet_01v8_lvt  5.25  0.35  3
        XMrampn      nfet_01v8      1     0.5   1
        XMholdp      pfet_01v8      4     0.15  2
        XMholdp2     pfet_01v8      4     0.15  2
        XMholdn      nfet_01v8      1     0.15  1
        XMholdn2     nfet_01v8      1     0.15  1
    }
    variable pixlogic {
        XMdetbp      pfet_01v8      1.68  0.15  1
        XMdetbn      nfet_01v8      0.84  0.15  1
        XMgatebp     pfet_01v8      1.68  0.15  1
        XMgatebn     nfet_01v8      0.84  0.15  1
        XMcrstbp     pfet_01v8      0.84  0.15  1
        XMcrstbn     nfet_01v8      0.42  0.15  1
        XMholdbp     pfet_01v8      1.68  0.15  1
        XMholdbn     nfet_01v8      0.84  0.15  1
        XMgoffp      pfet_01v8      1     0.15  1
        XMgoffn      nfet_01v8      0.5   0.15  1
        XMarmsetp1   pfet_01v8      2.1   0.15  1
        XMarmsetp2   pfet_01v8      2.1   0.15  1
        XMarmclrn2   nfet_01v8      0.84  0.15  1
        XMarmclrn1   nfet_01v8      0.84  0.15  1
        XMarmkeepp1  pfet_01v8      0.84  0.15  1
        XMarmkeepp2  pfet_01v8      0.84  0.15  1
        XMarmkeepn2  nfet_01v8      0.42  0.15  1
        XMarmkeepn1  nfet_01v8      0.42  0.15  1
        XMarmedbp    pfet_01v8      0.84  0.15  1
        XMarmedbn    nfet_01v8      1.26  0.15  1
        XMprimedp1   pfet_01v8      1.68  0.15  1
        XMprimedp2   pfet_01v8      0.84  0.15  1
        XMprimedp3   pfet_01v8      0.84  0.15  1
        XMprimedn1   nfet_01v8      0.84  0.15  1
        XMprimedn2   nfet_01v8      0.84  0.15  1
        XMprimedn3   nfet_01v8      0.84  0.15  1
        XMprimedbp   pfet_01v8      1.68  0.15  1
        XMprimedbn   nfet_01v8      1.26  0.15  1
        XMreqp1      pfet_01v8      2.5   0.15  1
        XMreqp2      pfet_01v8      0.84  0.15  1
        XMreqp3      pfet_01v8      0.84  0.15  1
        XMreqp4      pfet_01v8      0.84  0.15  1
        XMreqn2      nfet_01v8      1.68  0.15  1
        XMreqn3      nfet_01v8      1.68  0.15  1
        XMreqn4      nfet_01v8      0.84  0.15  1
        XMreqn1      nfet_01v8      1.68  0.15  1
        XMreqbp      pfet_01v8      1.68  0.15  1
        XMreqbn      nfet_01v8      1.26  0.15  1
        XMrstp1      pfet_01v8      2.5   0.15  1
        XMrstp2      pfet_01v8      2.5   0.15  1
        XMrstp3      pfet_01v8      2.5   0.15  1
        XMrstn1      nfet_01v8      1.26  0.15  1
        XMrstn2      nfet_01v8      1.26  0.15  1
        XMrstn3      nfet_01v8      1     0.15  1
        XMoutbp1     pfet_01v8      0.84  0.15  1
        XMoutbp2     pfet_01v8      0.84  0.15  1
        XMoutbn1     nfet_01v8      0.84  0.15  1
        XMoutbn2     nfet_01v8      0.84  0.15  1
        XMoutp       pfet_01v8      2     0.15  1
        XMoutn       nfet_01v8      1     0.15  1
        XMdetlp      pfet_01v8      1.68  0.15  1
        XMdetln      nfet_01v8      0.84  0.15  1
    }
    variable capacitors {
        XCtimer  {w 2 l 2.5}
        XCvcon   {w 10 l 10}
    }

    # ROWS
    # The lower rows are columns 1.4 um apart, each a PMOS above an NMOS on one gate.
    variable columns {
        XMgoffp XMgoffn  XMgatebp XMgatebn  XMoutp XMoutn  XMoutbp2 XMoutbn2
        XMoutbp1 XMoutbn1  XMdetbp XMdetbn  XMdetp XMdetn  XMarmsetp2 XMarmkeepn2
        XMarmkeepp2 XMarmclrn2  XMarmsetp1 XMarmclrn1  XMarmkeepp1 XMarmkeepn1
        XMarmedbp XMarmedbn  XMdetlp XMdetln  XMrstp3 XMrstn3  XMrstp1 XMrstn1
        XMrstp2 XMrstn2  XMholdbp XMholdbn  XMreqbp XMreqbn  XMreqp1 XMreqn1
        XMreqp4 XMreqn4  XMreqp2 XMreqn2  XMreqp3 XMreqn3
    }
    variable upper_p {XMstarve XMrampp XMcharge XMholdp XMholdp2 XMcrstbp XMprimedp2
        XMprimedp3 XMprimedp1 XMprimedbp}
    variable upper_n {XMrampn XMdischarge XMholdn2 XMholdn XMcrstbn XMprimedn2 XMprimedn3
        XMprimedn1 XMprimedbn}

    # FLOORPLAN
    # Rails, row edges and tracks in um from the lower-left corner, which floorplan
    # sets from the widest finger of each row
    variable vss1 0.5       ;# lower VSS rail
    variable nedge1         ;# top of the lower NMOS row
    variable gap1           ;# tracks between the lower rows
    variable pedge1         ;# bottom of the lower PMOS row
    variable ptrack1        ;# tracks over the lower PMOS row
    variable ntrack1        ;# track over the lower NMOS row
    variable vdd            ;# VDD rail
    variable ptrack2        ;# track over the upper PMOS row
    variable pedge2         ;# top of the upper PMOS row
    variable gap2           ;# tracks between the upper rows
    variable nedge2         ;# bottom of the upper NMOS row
    variable ntrack2        ;# track over the upper NMOS row
    variable vss2           ;# upper VSS rail

    variable dev
    array set dev {}
    namespace import ::draw::*
}

# PRIMITIVES

proc logic::size {name field} {
    variable holdoff
    variable pixlogic
    foreach {device model w l fingers} [concat $holdoff $pixlogic] {
        if {$device ne $name} continue
        switch $field {
            model {return $model}
            l {return $l}
            fingers {return $fingers}
            w {return [expr {double($w) / $fingers}]}
        }
    }
    error "no size for $name"
}

proc logic::widest {devices} {
    set most 0
    foreach device $devices {
        set most [expr {max($most, [size $device w])}]
    }
    return $most
}

# The lower NMOS keep 0.6 um from their diffusion to the rail, the other rows 0.55 um.
# Tracks between rows are 0.5 um apart.
proc logic::floorplan {} {
    variable columns
    variable upper_p
    variable upper_n
    variable vss1
    variable nedge1
    variable gap1
    variable pedge1
    variable ptrack1
    variable ntrack1
    variable vdd
    variable ptrack2
    variable pedge2
    variable gap2
    variable nedge2
    variable ntrack2
    variable vss2
    set nedge1 [expr {$vss1 + 0.6 + [widest [dict values $columns]]}]
    set ntrack1 [expr {$nedge1 - 1.0}]
    set gap1 [lmap k {1 2 3 4 5 6} {expr {$nedge1 + 0.5 * $k}}]
    set pedge1 [expr {$nedge1 + 3.5}]
    set ptrack1 [list [expr {$pedge1 + 1.6}] [expr {$pedge1 + 2.1}]]
    set vdd [expr {max($pedge1 + 0.55 + [widest [dict keys $columns]], [lindex $ptrack1 end] + 0.55)}]
    set ptrack2 [expr {$vdd + 1.15}]
    set pedge2 [expr {$vdd + 0.55 + [widest $upper_p]}]
    set gap2 [lmap k {1 2 3} {expr {$pedge2 + 0.5 * $k}}]
    set nedge2 [expr {$pedge2 + 2.0}]
    set ntrack2 [expr {$nedge2 + 0.7}]
    set vss2 [expr {max($nedge2 + 0.55 + [widest $upper_n], $ntrack2 + 0.55)}]
}

# Place a kit device by its diffusion edge on the gate side, which faces up or down.
# Only that side gets a gate contact, and the generator then shifts the channel off
# the cell origin by 0.155 um (NMOS) or 0.18 um (PMOS) away from the contact.
proc logic::mos {name device cx edge side} {
    variable dev
    lassign $draw::origin x0 y0
    set model [size $device model]
    set w [size $device w]
    set l [size $device l]
    if {$model eq "nfet_01v8"} {
        set reach 0.275
        set shift 0.155
    } else {
        set reach 0.32
        set shift 0.18
    }
    if {$side eq "up"} {
        set ytop $edge
        set ybot [expr {$edge - $w}]
        set gy [expr {$ytop + $reach}]
        set contacts {topc 1 botc 0}
        set oy [expr {($ybot + $ytop) / 2.0 + $shift}]
    } else {
        set ybot $edge
        set ytop [expr {$edge + $w}]
        set gy [expr {$ybot - $reach}]
        set contacts {topc 0 botc 1}
        set oy [expr {($ybot + $ytop) / 2.0 - $shift}]
    }
    set instance logic_[string map {. _} $name]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf 1 guard 0 viagate 0 {*}$contacts
    set def [instance list celldef $instance]
    select cell $instance
    delete
    getcell $def child 0 0 parent [um [expr {$x0 + $cx}]] [um [expr {$y0 + $oy}]]
    identify $instance
    select clear
    set stripe [expr {$l / 2.0 + 0.145}]
    set dev($name,cx) $cx
    set dev($name,l) $l
    set dev($name,xl) [expr {$cx - $stripe}]
    set dev($name,xr) [expr {$cx + $stripe}]
    set dev($name,pad) [expr {$cx + $l / 2.0 + 0.575}]
    set dev($name,y1) $ybot
    set dev($name,y2) $ytop
    set dev($name,gy) $gy
    set dev($name,side) $side
    if {$name eq $device || [string match $device.* $name]} {
        incr dev($device,drawn)
    }
}

proc logic::strip {name side} {
    variable dev
    return $dev($name,x[string index $side 0])
}

proc logic::head {name} {
    variable dev
    return $dev($name,pad)
}

# stretch the metal1 strip of a source or drain to y
proc logic::stretch {name side y} {
    variable dev
    set x [strip $name $side]
    set ya [expr {min($y, $dev($name,y1))}]
    set yb [expr {max($y, $dev($name,y2))}]
    rect metal1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb
}

# metal1 bridge between the facing terminals of neighbouring devices
proc logic::bridge {a b} {
    variable dev
    set xa [strip $a r]
    set xb [strip $b l]
    if {$dev($a,side) eq "up"} {
        set y [expr {min($dev($a,y2), $dev($b,y2)) - 0.21}]
    } else {
        set y [expr {max($dev($a,y1), $dev($b,y1)) + 0.21}]
    }
    rect metal1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
}

# via1 on a source or drain strip, stretching the strip to reach it
proc logic::drop {name side y} {
    stretch $name $side $y
    via1 [strip $name $side] $y h v
}

# li strap from the gate head of each device to track y, then a jog to the via, by
# default beside the last device. The strap runs along the left edge of the head, away
# from the drain strips that cross the gap on the right, and widens to the full head
# where the jog comes close.
proc logic::gate {names y {xv ""}} {
    variable dev
    set lefts {}
    foreach name $names {
        set cx $dev($name,cx)
        set gy $dev($name,gy)
        set half [expr {max(0.165, $dev($name,l) / 2.0)}]
        set left [expr {$cx - $half}]
        rect locali $left $gy [expr {$left + 0.17}] $y
        if {abs($y - $gy) < 0.34} {
            rect locali $left $gy [expr {$cx + $half}] $y
        }
        lappend lefts $left
    }
    if {$xv eq ""} {set xv [head [lindex $names end]]}
    set from [tcl::mathfunc::min $xv {*}$lefts]
    set to [tcl::mathfunc::max $xv {*}$lefts]
    rect locali $from [expr {$y - 0.085}] [expr {$to + 0.17}] [expr {$y + 0.085}]
    mcon $xv $y
    via1 $xv $y h v
}

# A metal2 track spans the x positions given, which must include every pair of vias
# closer than 0.6 um. It is drawn at minimum width to keep the coupling between
# neighbours down, and at pad height between such a pair, where a narrow part would leave
# an illegal notch beside the pads.
proc logic::track {y args} {
    set xs [lsort -real $args]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.07}]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa < 0.6} {
            rect metal2 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
        }
    }
}

# Kit MIM capacitor with its bottom plate's lower-left corner at (x, y)
proc logic::capacitor {name x y} {
    variable capacitors
    return [mim logic_$name [dict get $capacitors $name w] [dict get $capacitors $name l] $x $y]
}

# Bottom plate of the VCON capacitor, 1.25 um from the VCON riser on the left edge
# and 0.05 um below the top edge. The generator's plate is 1.86 um wider and
# 0.4 um taller than the capacitor.
proc logic::vcon_plate {height} {
    variable capacitors
    set x [expr {0.4 + 1.25}]
    set y [expr {$height - 0.05 - [dict get $capacitors XCvcon l] - 0.4}]
    return [list $x $y [expr {$x + [dict get $capacitors XCvcon w] + 1.86}] [expr {$height - 0.05}]]
}

# Every table entry must be drawn with its number of fingers, and a device widened past
# its row would reach a tap row.
proc logic::check {} {
    variable holdoff
    variable pixlogic
    variable dev
    variable vss1
    variable vdd
    variable vss2
    foreach {device model w l fingers} [concat $holdoff $pixlogic] {
        if {![info exists dev($device,drawn)] || $dev($device,drawn) != $fingers} {
            error "$device is not drawn with $fingers fingers"
        }
    }
    foreach key [array names dev *,side] {
        set name [lindex [split $key ,] 0]
        if {$dev($key) eq "up"} {set far $dev($name,y1)} else {set far $dev($name,y2)}
        foreach rail [list $vss1 $vdd $vss2] {
            if {abs($far - $rail) < 0.51} {
                error "$name is too wide for its row"
            }
        }
    }
}

# DRAWING

proc logic::draw {ox oy {vdd_column ""}} {
    variable dev
    variable columns
    variable capacitors
    variable vss1
    variable nedge1
    variable gap1
    variable pedge1
    variable ptrack1
    variable ntrack1
    variable vdd
    variable ptrack2
    variable pedge2
    variable gap2
    variable nedge2
    variable ntrack2
    variable vss2
    draw::enter $ox $oy
    array unset dev
    set snapping [snap]
    snap internal
    floorplan
    lassign $gap1 L0 L1 L2 L3 L4 L5
    lassign $gap2 M0 M1 M2
    lassign $ptrack1 PA PB

    # The timing capacitor's plate keeps 1.2 um above the timer via, and the VCON
    # capacitor's as much above the GOFF and DET vias.
    set height [expr {max($M1 + 1.45 + [dict get $capacitors XCtimer l] + 0.4 + 0.05, $vss2 + 0.5)}]
    if {[lindex [vcon_plate $height] 1] < $L2 + 0.165 + 1.2} {
        error "the VCON capacitor reaches down to the GOFF and DET vias"
    }

    # LOWER ROW DEVICES
    # Columns 1.4 um apart, each a PMOS above an NMOS on one gate. The DET gates
    # (columns 5 to 8) sit together beside the DET exit.
    set cx 1.3
    foreach {pmos nmos} $columns {
        mos $pmos $pmos $cx $pedge1 down
        mos $nmos $nmos $cx $nedge1 up
        set cx [expr {$cx + 1.4}]
    }

    # UPPER ROW DEVICES
    # The starving PMOS sits between two dummies under the VCON capacitor, with the
    # ramp inverter beside it and the timing capacitor over the ramp and the charge
    # pair. Single fingers stand left to right with 0.6 um between their diffusions,
    # which reach 0.29 um past the gate on each side.
    foreach device {XMstarve XMcharge} fingers {1 2} {
        if {[size $device fingers] != $fingers} {
            error "$device is wired for $fingers fingers, not [size $device fingers]"
        }
    }
    set edge 0.81
    foreach {name device} {
        dummy1 XMstarve  XMstarve XMstarve  dummy2 XMstarve
        XMrampp.1 XMrampp  XMrampp.2 XMrampp  XMrampp.3 XMrampp  XMcharge.1 XMcharge  XMcharge.2 XMcharge
    } {
        set half [expr {[size $device l] / 2.0 + 0.29}]
        mos $name $device [expr {$edge + $half}] $pedge2 up
        set edge [expr {$edge + 2 * $half + 0.6}]
    }
    set ramp $dev(XMrampp.1,cx)
    mos XMrampn XMrampn [expr {$ramp - 0.075}] $nedge2 down
    set charge $dev(XMcharge.1,cx)
    set pitch [expr {[size XMdischarge l] + 1.18}]
    for {set k 1} {$k <= [size XMdischarge fingers]} {incr k} {
        mos XMdischarge.$k XMdischarge [expr {$charge + 0.1 + ($k - 1) * $pitch}] $nedge2 down
    }

    # The hold NOR takes four PMOS columns, timerb outside and detb inside, so that HOLD
    # is one shared strip in the middle. Its NMOS pair sits under the detb columns.
    set nor [expr {$edge + [size XMholdp l] / 2.0 + 0.29}]
    mos XMholdp.1 XMholdp $nor $pedge2 up
    mos XMholdp2.1 XMholdp2 [expr {$nor + 1.4}] $pedge2 up
    mos XMholdp2.2 XMholdp2 [expr {$nor + 2.8}] $pedge2 up
    mos XMholdp.2 XMholdp [expr {$nor + 4.2}] $pedge2 up
    mos XMholdn2 XMholdn2 [expr {$nor + 1.4}] $nedge2 down
    mos XMholdn XMholdn [expr {$nor + 2.8}] $nedge2 down
    set cx [expr {$nor + 5.6}]
    foreach {pmos nmos} {
        XMcrstbp XMcrstbn  XMprimedp2 XMprimedn2
        XMprimedp3 XMprimedn3  XMprimedp1 XMprimedn1  XMprimedbp XMprimedbn
    } {
        mos $pmos $pmos $cx $pedge2 up
        mos $nmos $nmos $cx $nedge2 down
        set cx [expr {$cx + 1.4}]
    }
    check

    # SUPPLY RAILS, TAPS AND WELL
    # The VDD riser leaves below the primed latch, where the lower rows have already
    # ended, or under the exit that the caller asks for. The VSS rails are joined
    # beside it at the right end.
    set vddx [expr {$dev(XMreqp3,cx) + 3.35}]
    if {$vdd_column ne ""} {
        if {$vdd_column < $vddx} {
            error "the VDD riser must stay right of [format %.2f $vddx] um, not at $vdd_column"
        }
        set vddx $vdd_column
    }
    set vssx [expr {$vddx + 1.9}]
    set width [expr {$vssx + 1.45}]
    rect nwell 0.1 [expr {$pedge1 - 0.7}] [expr {$width - 0.1}] [expr {$pedge2 + 0.7}]
    tap_rail p 0.3 [expr {$width - 0.3}] $vss1
    tap_rail n 0.4 [expr {$width - 0.4}] $vdd
    tap_rail p 0.3 [expr {$width - 0.3}] $vss2

    foreach {name side} {
        XMgoffp r  XMgatebp l  XMoutp r  XMoutbp2 l  XMoutbp1 r  XMdetp l  XMdetbp l
        XMarmsetp1 l  XMarmkeepp1 r  XMarmedbp l  XMdetlp l  XMrstp1 r  XMrstp2 l  XMholdbp l
        XMreqbp l  XMreqp1 l  XMreqp2 r  XMreqp3 l
        dummy1 l  dummy1 r  XMstarve l  dummy2 l  dummy2 r  XMrampp.1 l  XMrampp.2 r  XMrampp.3 l
        XMholdp.1 l  XMholdp.2 r  XMcrstbp l  XMprimedp2 l  XMprimedp1 r  XMprimedbp l
    } {
        stretch $name $side $vdd
    }
    foreach {name side} {
        XMgoffn r  XMgatebn l  XMoutn r  XMoutbn2 l  XMdetn l  XMdetbn l  XMarmclrn1 r
        XMarmkeepn1 l  XMarmedbn l  XMdetln l  XMrstn3 l  XMrstn2 r  XMholdbn l  XMreqbn l
        XMreqn1 l
    } {
        stretch $name $side $vss1
    }
    foreach {name side} {
        XMrampn l  XMdischarge.1 l  XMdischarge.2 r  XMholdn2 l  XMholdn r  XMcrstbn l  XMprimedn2 r
        XMprimedn3 l  XMprimedbn l
    } {
        stretch $name $side $vss2
    }

    # Dummy gates are tied to their own source and drain in li over the gate head.
    foreach name {dummy1 dummy2} {
        set gy $dev($name,gy)
        set xl [strip $name l]
        set xr [strip $name r]
        rect locali [expr {$xl - 0.085}] [expr {$gy - 0.085}] [expr {$xr + 0.085}] [expr {$gy + 0.085}]
        foreach xs [list $xl $xr] {
            rect locali [expr {$xs - 0.085}] $dev($name,y2) [expr {$xs + 0.085}] $gy
        }
    }

    # SHARED DIFFUSION NODES
    foreach {a b} {
        XMoutbp2 XMoutbp1  XMoutbn2 XMoutbn1  XMarmsetp2 XMarmkeepp2  XMarmkeepn2 XMarmclrn2
        XMarmclrn2 XMarmclrn1  XMrstp3 XMrstp1  XMrstn3 XMrstn1  XMrstn1 XMrstn2
        XMreqp1 XMreqp4  XMreqp4 XMreqp2  XMreqn1 XMreqn4  XMreqn4 XMreqn2  XMreqn2 XMreqn3
        XMrampp.1 XMrampp.2  XMcharge.1 XMcharge.2  XMdischarge.1 XMdischarge.2
        XMprimedp2 XMprimedp3  XMprimedp3 XMprimedp1  XMprimedn3 XMprimedn1
        XMholdp.1 XMholdp2.1  XMholdp2.1 XMholdp2.2  XMholdp2.2 XMholdp.2  XMholdn2 XMholdn
    } {
        bridge $a $b
    }

    # LOWER ROW GATE ROUTING
    # Outputs that cross the gap join the PMOS and NMOS drains in metal1.
    foreach {pmos side} {
        XMgoffp l  XMgatebp r  XMoutp l  XMdetp r  XMdetbp r  XMarmsetp2 r  XMarmedbp r
        XMdetlp r  XMholdbp r  XMreqbp r
    } {
        stretch $pmos $side $nedge1
    }

    # GATE, OUT and GOFF
    gate {XMgoffp XMgoffn} $L0
    gate {XMgatebp XMgatebn} $L0
    rect metal2 0 [expr {$L0 - 0.13}] [expr {[head XMgatebn] + 0.16}] [expr {$L0 + 0.13}]
    via1 [strip XMoutp l] $L1 h v
    rect metal2 0 [expr {$L1 - 0.13}] [expr {[strip XMoutp l] + 0.16}] [expr {$L1 + 0.13}]
    set goff [expr {$dev(XMgatebp,cx) + 0.85}]
    via1 [strip XMgoffp l] $L2 h v
    track $L2 [strip XMgoffp l] $goff
    via2 $goff $L2 h

    # outb
    gate {XMoutp XMoutn} $L2
    drop XMoutbp2 r $L2
    drop XMoutbn1 r $L2
    track $L2 [head XMoutn] [strip XMoutbn1 r]

    # DET and its exit, with L1 left empty above it
    foreach {pmos nmos} {XMoutbp1 XMoutbn1  XMdetbp XMdetbn  XMdetp XMdetn  XMarmsetp2 XMarmkeepn2} {
        gate [list $pmos $nmos] $L0
    }
    track $L0 [head XMoutbn1] [head XMarmkeepn2]
    set det [head XMdetn]
    via2 $det $L0 h

    # armed and armedb
    gate {XMoutbp2 XMoutbn2} $L4
    via1 [strip XMarmsetp2 r] $L4 h v
    gate {XMarmedbp XMarmedbn} $L4
    track $L4 [head XMoutbn2] [head XMarmedbn]
    gate {XMarmkeepp1 XMarmkeepn1} $L0
    via1 [strip XMarmedbp r] $L0 h v
    track $L0 [head XMarmkeepn1] [strip XMarmedbp r]

    # Set, keeper and clear nodes of the armed latch
    drop XMarmsetp2 l $PB
    drop XMarmsetp1 r $PB
    track $PB [strip XMarmsetp2 l] [strip XMarmsetp1 r]
    drop XMarmkeepp2 r $PA
    drop XMarmkeepp1 l $PA
    track $PA [strip XMarmkeepp2 r] [strip XMarmkeepp1 l]
    drop XMarmkeepn2 l $ntrack1
    drop XMarmkeepn1 r $ntrack1
    track $ntrack1 [strip XMarmkeepn2 l] [strip XMarmkeepn1 r]

    # detb and detl
    via1 [strip XMdetbp r] $L2 h v
    gate {XMarmkeepp2 XMarmclrn2} $L2
    gate {XMdetlp XMdetln} $L2
    track $L2 [strip XMdetbp r] [head XMdetln]
    set detl [expr {$dev(XMreqp4,cx) + 0.1}]
    via1 [strip XMdetlp r] $L5 h v
    gate {XMreqp1 XMreqn1} $L5
    track $L5 [strip XMdetlp r] $detl
    via2 $detl $L5 h
    vwire metal3 $detl $L5 $M2 0.34
    via2 $detl $M2 h

    # gateb
    via1 [strip XMgatebp r] $L3 h v
    gate {XMarmsetp1 XMarmclrn1} $L3
    gate {XMrstp3 XMrstn3} $L3
    track $L3 [strip XMgatebp r] [head XMrstn3]

    # hdetb up to the charge pair and the hold NOR, 1.2 um clear of the VCON
    # capacitor's bottom plate
    lassign [vcon_plate $height] - - hdetb
    set hdetb [expr {$hdetb + 1.39}]
    via1 [strip XMdetp r] $L5 h v
    track $L5 [strip XMdetp r] $hdetb
    via2 $hdetb $L5 h
    vwire metal3 $hdetb $L5 $M0 0.34
    via2 $hdetb $M0 h

    # RST and its exit
    set rst $dev(XMrstp3,cx)
    drop XMrstp3 l $L0
    drop XMrstn3 r $L0
    track $L0 [strip XMrstp3 l] [strip XMrstn3 r]
    via2 $rst $L0 h
    drop XMrstp3 r $PA
    drop XMrstp2 r $PA
    track $PA [strip XMrstp3 r] [strip XMrstp2 r]

    # HOLD down from the hold NOR, and holdb
    set hold [expr {$nor - 0.27}]
    gate {XMholdbp XMholdbn} $L4
    track $L4 $hold [head XMholdbn]
    via2 $hold $L4 h
    vwire metal3 $hold $L4 $M1 0.34
    via2 $hold $M1 h
    gate {XMrstp1 XMrstn1} $L1
    via1 [strip XMholdbp r] $L1 h v
    track $L1 [head XMrstn1] [strip XMholdbp r]

    # reqb and req
    gate {XMrstp2 XMrstn2} $L2
    gate {XMreqbp XMreqbn} $L2
    drop XMreqp4 l $L2
    drop XMreqn4 r $L2
    track $L2 [head XMrstn2] [strip XMreqp4 l] [strip XMreqn4 r]
    via1 [strip XMreqbp r] $L0 h v
    gate {XMreqp4 XMreqn4} $L0
    track $L0 [strip XMreqbp r] [head XMreqn4]
    drop XMreqp4 r $PA
    drop XMreqp3 r $PA
    track $PA [strip XMreqp4 r] [strip XMreqp3 r]
    drop XMreqn1 r $ntrack1
    drop XMreqn3 r $ntrack1
    track $ntrack1 [strip XMreqn1 r] [strip XMreqn3 r]

    # CRST from the top edge to both rows
    # The riser runs beside the NOR, not over its HOLD strips.
    set crst $dev(XMreqp2,cx)
    gate {XMreqp2 XMreqn2} $L1
    track $L1 $crst [head XMreqn2]
    via2 $crst $L1 h
    vwire metal3 $crst $L1 $height 0.34
    via2 $crst $M0 h
    gate {XMcrstbp XMcrstbn} $M0
    track $M0 [head XMcrstbn] $crst

    # primed down to the request latch
    set primed [expr {$dev(XMreqp3,cx) + 1.2}]
    gate {XMprimedp3 XMprimedn3} $M0
    via1 [strip XMprimedbp r] $M0 h v
    track $M0 [head XMprimedn3] $primed [strip XMprimedbp r]
    via2 $primed $M0 h
    vwire metal3 $primed $L4 $M0 0.34
    via2 $primed $L4 h
    gate {XMreqp3 XMreqn3} $L4
    track $L4 [head XMreqn3] $primed

    # UPPER ROW GATE ROUTING
    foreach {pmos side} {XMrampp.1 r  XMcharge.1 r  XMholdp2.1 r  XMcrstbp r  XMprimedbp r} {
        stretch $pmos $side $nedge2
    }

    # VCON from the left edge to the starving gate, and up to the capacitor's top
    # plate in metal4
    set yvcon [expr {$M0 + 1.0}]
    gate XMstarve $M0
    track $M0 0.2 [head XMstarve]
    via2 0.2 $M0 h
    rect metal3 0 [expr {$M0 - 0.17}] 0.4 [expr {$yvcon + 0.16}]
    via3 0.2 $yvcon h

    # starve node
    drop XMstarve r $ptrack2
    drop XMcharge.1 l $ptrack2
    drop XMcharge.2 r $ptrack2
    track $ptrack2 [strip XMstarve r] [strip XMcharge.2 r]

    # holdup joins the two series pairs of the NOR
    drop XMholdp2.1 l $ptrack2
    drop XMholdp2.2 r $ptrack2
    track $ptrack2 [strip XMholdp2.1 l] [strip XMholdp2.2 r]

    # timer, which climbs to the capacitor's top plate in metal4
    set timer [expr {$dev(XMrampp.3,cx) - 0.38}]
    gate {XMrampn XMrampp.1 XMrampp.2 XMrampp.3} $M1
    via1 [strip XMcharge.1 r] $M1 h v
    track $M1 $timer [strip XMcharge.1 r]
    via2 $timer $M1 h
    via3 $timer $M1 h
    rect metal3 [expr {$timer - 0.3}] [expr {$M1 - 0.25}] [expr {$timer + 0.3}] [expr {$M1 + 0.2}]

    # hdetb on the charge pair and the NOR
    set landing [expr {$dev(XMcharge.1,cx) - 0.75}]
    gate {XMdischarge.1 XMdischarge.2 XMcharge.1 XMcharge.2} $M0 $landing
    set nordetb [expr {$nor + 0.73}]
    gate {XMholdp2.1 XMholdn2 XMholdp2.2} $M0 $nordetb
    track $M0 $hdetb $landing $nordetb

    # timerb
    # The NOR's second timerb via sits left of its gates, so that M2 stays free for detl.
    via1 [strip XMrampp.1 r] $M2 h v
    drop XMrampp.3 r $M2
    gate XMholdp.1 $M2
    set nortimerb [expr {$nor + 2.13}]
    gate {XMholdn XMholdp.2} $M2 $nortimerb
    track $M2 [strip XMrampp.1 r] [head XMholdp.1] $nortimerb

    # HOLD
    via1 [strip XMholdp2.1 r] $M1 h v
    track $M1 $hold [strip XMholdp2.1 r]

    # crstb, primedb and detl in the primed latch
    via1 [strip XMcrstbp r] $M1 h v
    gate {XMprimedp2 XMprimedn2} $M1
    track $M1 [strip XMcrstbp r] [head XMprimedn2]
    drop XMprimedp1 l $M1
    drop XMprimedn1 r $M1
    gate {XMprimedbp XMprimedbn} $M1
    track $M1 [strip XMprimedp1 l] [strip XMprimedn1 r] [head XMprimedbn]
    gate {XMprimedp1 XMprimedn1} $M2
    track $M2 $detl [head XMprimedn1]
    drop XMprimedn2 l $ntrack2
    drop XMprimedn3 r $ntrack2
    track $ntrack2 [strip XMprimedn2 l] [strip XMprimedn3 r]

    # CAPACITORS
    # Other metal3 must stay 1.2 um from a bottom plate and 1.34 um from capm, and
    # no via2 may sit under capm, so each bottom plate is tied down beside its capm
    # and each top plate leaves in metal4. The generator draws capm 0.2 um in from
    # the plate's left edge and 0.3 um up from its lower edge, and the plate's
    # contact strip on the right.
    lassign [capacitor XCvcon {*}[lrange [vcon_plate $height] 0 1]] x1 - x2
    foreach xv [list [expr {$x2 - 1.21}] [expr {$x2 - 0.61}]] {
        via1 $xv $vdd h v
        via2 $xv $vdd h
    }
    rect metal4 0.035 [expr {$yvcon - 0.2}] [expr {$x1 + 0.65}] [expr {$yvcon + 0.2}]
    lassign [dict get $capacitors XCtimer] - w - l
    set capm [list [expr {$timer + 0.2 - $w}] [expr {$M1 + 1.75}] [expr {$timer + 0.2}] [expr {$M1 + 1.75 + $l}]]
    capacitor XCtimer [expr {[lindex $capm 0] - 0.2}] [expr {[lindex $capm 1] - 0.3}]
    rect metal4 [expr {$timer - 0.5}] [expr {$M1 - 0.165}] [expr {$timer + 0.165}] [expr {[lindex $capm 1] + 0.65}]
    foreach dx {0.5 1.1} {
        via1 [expr {[lindex $capm 2] + $dx}] $vss2 h v
        via2 [expr {[lindex $capm 2] + $dx}] $vss2 h
    }

    # SUPPLY RISERS
    rect metal2 $vssx [expr {$vss1 - 0.24}] [expr {$vssx + 1.0}] [expr {$vss2 + 0.24}]
    rect via1 [expr {$vssx + 0.1}] [expr {$vss1 - 0.13}] [expr {$vssx + 0.9}] [expr {$vss1 + 0.13}]
    rect via1 [expr {$vssx + 0.1}] [expr {$vss2 - 0.13}] [expr {$vssx + 0.9}] [expr {$vss2 + 0.13}]
    rect metal2 $vddx 0 [expr {$vddx + 1.5}] [expr {$vdd + 0.24}]
    rect via1 [expr {$vddx + 0.1}] [expr {$vdd - 0.13}] [expr {$vddx + 1.4}] [expr {$vdd + 0.13}]

    # NET LABELS
    foreach {text layer xl yl} [list \
        DET metal2 $det $L0  RST metal2 $rst $L0  GOFF metal2 $goff $L2 \
        OUT metal2 0.2 $L1  GATE metal2 0.2 $L0  VCON metal3 0.2 [expr {$M0 + 0.5}] \
        CRST metal3 $crst [expr {$height - 0.2}]  HOLD metal2 $hold $L4 \
        armed metal2 [expr {[head XMoutbn2] + 3.35}] $L4  req metal2 [strip XMreqbp r] $L0 \
        primed metal2 [expr {$primed + 1.0}] $M0  timer metal2 [strip XMcharge.1 r] $M1] {
        label_at $text $layer $xl $yl
    }
    snap $snapping

    # EXITS
    # DET, RST and GOFF leave downwards on metal3 from their via2 pads, the supplies
    # from the lower VSS rail and the foot of the VDD riser.
    set exits [dict create bbox [list 0 0 $width $height]]
    foreach {net xe ye} [list DET $det $L0 RST $rst $L0 GOFF $goff $L2] {
        dict set exits $net [list metal3 [expr {$xe - 0.17}] [expr {$ye - 0.17}] [expr {$xe + 0.17}] [expr {$ye + 0.17}]]
    }
    dict set exits VSS [list metal1 0.3 [expr {$vss1 - 0.24}] [expr {$width - 0.3}] [expr {$vss1 + 0.24}]]
    dict set exits VDD [list metal2 $vddx 0 [expr {$vddx + 1.5}] 0.8]
    dict set exits OUT [list metal2 0 [expr {$L1 - 0.13}] 0.5 [expr {$L1 + 0.13}]]
    dict set exits GATE [list metal2 0 [expr {$L0 - 0.13}] 0.5 [expr {$L0 + 0.13}]]
    dict set exits VCON [list metal3 0 [expr {$M0 - 0.17}] 0.4 [expr {$yvcon - 0.2}]]
    dict set exits CRST [list metal3 [expr {$crst - 0.17}] [expr {$height - 0.5}] [expr {$crst + 0.17}] $height]
    dict for {net shape} $exits {
        if {$net eq "bbox"} {
            dict set exits bbox [moved {*}$shape]
        } else {
            dict set exits $net [list [lindex $shape 0] {*}[moved {*}[lrange $shape 1 end]]]
        }
    }
    draw::leave
    return $exits
}
