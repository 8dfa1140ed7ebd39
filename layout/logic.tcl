namespace eval logic {

    # DEVICE SIZES
    # Schematic name, model, total W and L in um, and the fingers drawn for it. The
    # dummies at both ends of XMstarve are drawn with its model and size. A finger can
    # be at most 2.9 um wide in the lower PMOS row, 2.1 in the lower NMOS row, 2.3 in
    # the upper PMOS row and 1.85 in the upper NMOS row.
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

    # FLOORPLAN (um from the lower-left corner)
    variable width 38.1
    variable height 18.9
    variable vss1 0.5      ;# lower VSS rail
    variable nedge1 3.2    ;# top of the lower NMOS row
    variable gap1 {3.7 4.2 4.7 5.2 5.7 6.2}
    variable pedge1 6.7    ;# bottom of the lower PMOS row
    variable ptrack1 {8.3 8.8}
    variable ntrack1 2.2
    variable vdd 10.15
    variable ptrack2 11.3
    variable pedge2 13.0   ;# top of the upper PMOS row
    variable gap2 {13.5 14.0 14.5}
    variable nedge2 15.0   ;# bottom of the upper NMOS row
    variable ntrack2 15.7
    variable vss2 17.4

    variable x0 0.0
    variable y0 0.0
    variable dev
    array set dev {}
}

# PRIMITIVES

proc logic::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc logic::rect {layer x1 y1 x2 y2} {
    variable x0
    variable y0
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um [expr {$x0 + $x1}]] [um [expr {$y0 + $y1}]] [um [expr {$x0 + $x2}]] [um [expr {$y0 + $y2}]]
    paint $layer
}

proc logic::label {text layer x y} {
    variable x0
    variable y0
    box [um [expr {$x0 + $x - 0.05}]] [um [expr {$y0 + $y - 0.05}]] \
        [um [expr {$x0 + $x + 0.05}]] [um [expr {$y0 + $y + 0.05}]]
    magic::label $text FreeSans 0.1um 0 0 0 c $layer
}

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

# Place a kit device by its diffusion edge on the gate side, which faces up or down.
# Only that side gets a gate contact, and the generator then shifts the channel off
# the cell origin by 0.155 um (NMOS) or 0.18 um (PMOS) away from the contact.
proc logic::mos {name device cx edge side} {
    variable x0
    variable y0
    variable dev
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

proc logic::pad {name} {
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

proc logic::mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc logic::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc logic::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc logic::via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via1 on a source or drain strip, stretching the strip to reach it
proc logic::drop {name side y} {
    stretch $name $side $y
    via1 [strip $name $side] $y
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
    if {$xv eq ""} {set xv [pad [lindex $names end]]}
    set from [tcl::mathfunc::min $xv {*}$lefts]
    set to [tcl::mathfunc::max $xv {*}$lefts]
    rect locali $from [expr {$y - 0.085}] [expr {$to + 0.17}] [expr {$y + 0.085}]
    mcon $xv $y
    via1 $xv $y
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

proc logic::riser {x ya yb} {
    rect metal3 [expr {$x - 0.17}] $ya [expr {$x + 0.17}] $yb
}

# tap diffusion, li and metal1 of a supply rail
proc logic::rail {kind x1 x2 y} {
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

# kit MIM capacitor centred on (cx, cy)
proc logic::mim {name cx cy} {
    variable x0
    variable y0
    variable capacitors
    set w [dict get $capacitors $name w]
    set l [dict get $capacitors $name l]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 logic_$name w $w l $l
    set def [instance list celldef logic_$name]
    select cell logic_$name
    delete
    getcell $def child 0 0 parent [um [expr {$x0 + $cx}]] [um [expr {$y0 + $cy}]]
    identify logic_$name
    select clear
}

proc logic::shift {value offset} {
    return [expr {round(($value + $offset) * 1000.0) / 1000.0}]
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

proc logic::draw {ox oy} {
    variable x0
    variable y0
    variable dev
    variable width
    variable height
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
    set x0 $ox
    set y0 $oy
    array unset dev
    set snapping [snap]
    snap internal
    lassign $gap1 L0 L1 L2 L3 L4 L5
    lassign $gap2 M0 M1 M2
    lassign $ptrack1 PA PB

    # LOWER ROW DEVICES
    # Columns 1.4 um apart, each a PMOS above an NMOS on one gate. The DET gates
    # (columns 5 to 8) sit together beside the DET exit.
    set cx 1.3
    foreach {pmos nmos} {
        XMgoffp XMgoffn  XMgatebp XMgatebn  XMoutp XMoutn  XMoutbp2 XMoutbn2
        XMoutbp1 XMoutbn1  XMdetbp XMdetbn  XMdetp XMdetn  XMarmsetp2 XMarmkeepn2
        XMarmkeepp2 XMarmclrn2  XMarmsetp1 XMarmclrn1  XMarmkeepp1 XMarmkeepn1
        XMarmedbp XMarmedbn  XMdetlp XMdetln  XMrstp3 XMrstn3  XMrstp1 XMrstn1
        XMrstp2 XMrstn2  XMholdbp XMholdbn  XMreqbp XMreqbn  XMreqp1 XMreqn1
        XMreqp4 XMreqn4  XMreqp2 XMreqn2  XMreqp3 XMreqn3
    } {
        mos $pmos $pmos $cx $pedge1 down
        mos $nmos $nmos $cx $nedge1 up
        set cx [expr {$cx + 1.4}]
    }

    # UPPER ROW DEVICES
    # The starving PMOS sits between two dummies under the VCON capacitor, with the
    # ramp inverter beside it and the timing capacitor over the ramp and the charge pair.
    mos dummy1 XMstarve 3.1 $pedge2 up
    mos XMstarve XMstarve 8.28 $pedge2 up
    mos dummy2 XMstarve 13.46 $pedge2 up
    set ramp 16.82
    foreach finger {1 2 3} {
        mos XMrampp.$finger XMrampp [expr {$ramp + 1.53 * ($finger - 1)}] $pedge2 up
    }
    mos XMrampn XMrampn [expr {$ramp - 0.075}] $nedge2 down
    set charge 21.41
    mos XMcharge.1 XMcharge $charge $pedge2 up
    mos XMcharge.2 XMcharge [expr {$charge + 1.53}] $pedge2 up
    mos XMdischarge.1 XMdischarge [expr {$charge + 0.1}] $nedge2 down
    mos XMdischarge.2 XMdischarge [expr {$charge + 1.43}] $nedge2 down

    # The hold NOR takes four PMOS columns, timerb outside and detb inside, so that HOLD
    # is one shared strip in the middle. Its NMOS pair sits under the detb columns.
    set nor 24.37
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
    rect nwell 0.1 6.0 [expr {$width - 0.1}] 13.7
    rail p 0.3 [expr {$width - 0.3}] $vss1
    rail n 0.4 [expr {$width - 0.4}] $vdd
    rail p 0.3 [expr {$width - 0.3}] $vss2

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
    rect metal2 0 [expr {$L0 - 0.13}] [expr {[pad XMgatebn] + 0.16}] [expr {$L0 + 0.13}]
    via1 [strip XMoutp l] $L1
    rect metal2 0 [expr {$L1 - 0.13}] [expr {[strip XMoutp l] + 0.16}] [expr {$L1 + 0.13}]
    set goff 3.55
    via1 [strip XMgoffp l] $L2
    track $L2 [strip XMgoffp l] $goff
    via2 $goff $L2
    riser $goff 0.3 $L2
    via2 $goff 0.45
    rect metal2 [expr {$goff - 0.25}] 0 [expr {$goff + 0.25}] 0.8

    # outb
    gate {XMoutp XMoutn} $L2
    drop XMoutbp2 r $L2
    drop XMoutbn1 r $L2
    track $L2 [pad XMoutn] [strip XMoutbn1 r]

    # DET and its exit, with L1 left empty above it
    foreach {pmos nmos} {XMoutbp1 XMoutbn1  XMdetbp XMdetbn  XMdetp XMdetn  XMarmsetp2 XMarmkeepn2} {
        gate [list $pmos $nmos] $L0
    }
    track $L0 [pad XMoutbn1] [pad XMarmkeepn2]
    set det [pad XMdetn]
    via2 $det $L0
    riser $det 0.3 $L0
    via2 $det 0.45
    rect metal2 [expr {$det - 0.25}] 0 [expr {$det + 0.25}] 0.8

    # armed and armedb
    gate {XMoutbp2 XMoutbn2} $L4
    via1 [strip XMarmsetp2 r] $L4
    gate {XMarmedbp XMarmedbn} $L4
    track $L4 [pad XMoutbn2] [pad XMarmedbn]
    gate {XMarmkeepp1 XMarmkeepn1} $L0
    via1 [strip XMarmedbp r] $L0
    track $L0 [pad XMarmkeepn1] [strip XMarmedbp r]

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
    via1 [strip XMdetbp r] $L2
    gate {XMarmkeepp2 XMarmclrn2} $L2
    gate {XMdetlp XMdetln} $L2
    track $L2 [strip XMdetbp r] [pad XMdetln]
    set detl 28.0
    via1 [strip XMdetlp r] $L5
    gate {XMreqp1 XMreqn1} $L5
    track $L5 [strip XMdetlp r] $detl
    via2 $detl $L5
    riser $detl $L5 $M2
    via2 $detl $M2

    # gateb
    via1 [strip XMgatebp r] $L3
    gate {XMarmsetp1 XMarmclrn1} $L3
    gate {XMrstp3 XMrstn3} $L3
    track $L3 [strip XMgatebp r] [pad XMrstn3]

    # hdetb up to the charge pair and the hold NOR, between the two capacitors
    set hdetb 14.9
    via1 [strip XMdetp r] $L5
    track $L5 [strip XMdetp r] $hdetb
    via2 $hdetb $L5
    riser $hdetb $L5 $M0
    via2 $hdetb $M0

    # RST and its exit
    set rst $dev(XMrstp3,cx)
    drop XMrstp3 l $L0
    drop XMrstn3 r $L0
    track $L0 [strip XMrstp3 l] [strip XMrstn3 r]
    via2 $rst $L0
    riser $rst 0.3 $L0
    via2 $rst 0.45
    rect metal2 [expr {$rst - 0.25}] 0 [expr {$rst + 0.25}] 0.8
    drop XMrstp3 r $PA
    drop XMrstp2 r $PA
    track $PA [strip XMrstp3 r] [strip XMrstp2 r]

    # HOLD down from the hold NOR, and holdb
    set hold 24.1
    gate {XMholdbp XMholdbn} $L4
    track $L4 $hold [pad XMholdbn]
    via2 $hold $L4
    riser $hold $L4 $M1
    via2 $hold $M1
    gate {XMrstp1 XMrstn1} $L1
    via1 [strip XMholdbp r] $L1
    track $L1 [pad XMrstn1] [strip XMholdbp r]

    # reqb and req
    gate {XMrstp2 XMrstn2} $L2
    gate {XMreqbp XMreqbn} $L2
    drop XMreqp4 l $L2
    drop XMreqn4 r $L2
    track $L2 [pad XMrstn2] [strip XMreqp4 l] [strip XMreqn4 r]
    via1 [strip XMreqbp r] $L0
    gate {XMreqp4 XMreqn4} $L0
    track $L0 [strip XMreqbp r] [pad XMreqn4]
    drop XMreqp4 r $PA
    drop XMreqp3 r $PA
    track $PA [strip XMreqp4 r] [strip XMreqp3 r]
    drop XMreqn1 r $ntrack1
    drop XMreqn3 r $ntrack1
    track $ntrack1 [strip XMreqn1 r] [strip XMreqn3 r]

    # CRST from the top edge to both rows
    # The riser runs beside the NOR, not over its HOLD strips, and jogs to the exit
    # above the upper NMOS row.
    set crst 26.9
    set crstriser $dev(XMreqp2,cx)
    gate {XMreqp2 XMreqn2} $L1
    track $L1 $crstriser [pad XMreqn2]
    via2 $crstriser $L1
    riser $crstriser $L1 $height
    rect metal3 [expr {$crst - 0.17}] [expr {$height - 0.5}] [expr {$crstriser + 0.17}] $height
    via2 $crstriser $M0
    gate {XMcrstbp XMcrstbn} $M0
    track $M0 [pad XMcrstbn] $crstriser

    # primed down to the request latch
    set primed 31.9
    gate {XMprimedp3 XMprimedn3} $M0
    via1 [strip XMprimedbp r] $M0
    track $M0 [pad XMprimedn3] $primed [strip XMprimedbp r]
    via2 $primed $M0
    riser $primed $L4 $M0
    via2 $primed $L4
    gate {XMreqp3 XMreqn3} $L4
    track $L4 [pad XMreqn3] $primed

    # UPPER ROW GATE ROUTING
    foreach {pmos side} {XMrampp.1 r  XMcharge.1 r  XMholdp2.1 r  XMcrstbp r  XMprimedbp r} {
        stretch $pmos $side $nedge2
    }

    # VCON from the left edge to the starving gate
    gate XMstarve $M0
    track $M0 0.2 [pad XMstarve]
    via2 0.2 $M0
    rect metal3 0 [expr {$M0 - 0.17}] 0.4 14.66
    via3 0.2 14.5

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
    set timer 19.5
    gate {XMrampn XMrampp.1 XMrampp.2 XMrampp.3} $M1
    via1 [strip XMcharge.1 r] $M1
    track $M1 $timer [strip XMcharge.1 r]
    via2 $timer $M1
    via3 $timer $M1
    rect metal3 [expr {$timer - 0.3}] [expr {$M1 - 0.25}] [expr {$timer + 0.3}] [expr {$M1 + 0.2}]

    # hdetb on the charge pair and the NOR
    set landing [expr {$dev(XMcharge.1,cx) - 0.75}]
    gate {XMdischarge.1 XMdischarge.2 XMcharge.1 XMcharge.2} $M0 $landing
    set nordetb [expr {$nor + 0.73}]
    gate {XMholdp2.1 XMholdn2 XMholdp2.2} $M0 $nordetb
    track $M0 $hdetb $landing $nordetb

    # timerb
    # The NOR's second timerb via sits left of its gates, so that M2 stays free for detl.
    via1 [strip XMrampp.1 r] $M2
    drop XMrampp.3 r $M2
    gate XMholdp.1 $M2
    set nortimerb [expr {$nor + 2.13}]
    gate {XMholdn XMholdp.2} $M2 $nortimerb
    track $M2 [strip XMrampp.1 r] [pad XMholdp.1] $nortimerb

    # HOLD
    via1 [strip XMholdp2.1 r] $M1
    track $M1 $hold [strip XMholdp2.1 r]

    # crstb, primedb and detl in the primed latch
    via1 [strip XMcrstbp r] $M1
    gate {XMprimedp2 XMprimedn2} $M1
    track $M1 [strip XMcrstbp r] [pad XMprimedn2]
    drop XMprimedp1 l $M1
    drop XMprimedn1 r $M1
    gate {XMprimedbp XMprimedbn} $M1
    track $M1 [strip XMprimedp1 l] [strip XMprimedn1 r] [pad XMprimedbn]
    gate {XMprimedp1 XMprimedn1} $M2
    track $M2 $detl [pad XMprimedn1]
    drop XMprimedn2 l $ntrack2
    drop XMprimedn3 r $ntrack2
    track $ntrack2 [strip XMprimedn2 l] [strip XMprimedn3 r]

    # CAPACITORS
    # Other metal3 must stay 1.2 um from a bottom plate and 1.34 um from capm, and
    # no via2 may sit under capm, so each bottom plate is tied down beside its capm
    # and each top plate leaves in metal4.
    mim XCvcon 7.58 13.65
    rect metal4 0.035 14.3 2.3 14.7
    foreach xv {12.3 12.9} {
        via1 $xv $vdd
        via2 $xv $vdd
    }
    mim XCtimer 18.93 17.15
    rect metal4 [expr {$timer - 0.5}] [expr {$M1 - 0.165}] [expr {$timer + 0.165}] 16.4
    foreach xv {20.2 20.8} {
        via1 $xv $vss2
        via2 $xv $vss2
    }

    # SUPPLY EXITS
    # VSS rails are joined at the right end. VDD leaves below the primed latch, where
    # the lower rows have already ended.
    set vssx 36.65
    rect metal2 $vssx [expr {$vss1 - 0.24}] [expr {$vssx + 1.0}] [expr {$vss2 + 0.24}]
    rect via1 [expr {$vssx + 0.1}] [expr {$vss1 - 0.13}] [expr {$vssx + 0.9}] [expr {$vss1 + 0.13}]
    rect via1 [expr {$vssx + 0.1}] [expr {$vss2 - 0.13}] [expr {$vssx + 0.9}] [expr {$vss2 + 0.13}]
    rect metal2 0.3 0 1.8 0.8
    rect via1 0.4 [expr {$vss1 - 0.13}] 1.7 [expr {$vss1 + 0.13}]
    set vddx 34.05
    rect metal2 $vddx 0 [expr {$vddx + 1.5}] [expr {$vdd + 0.24}]
    rect via1 [expr {$vddx + 0.1}] [expr {$vdd - 0.13}] [expr {$vddx + 1.4}] [expr {$vdd + 0.13}]

    # NET LABELS
    foreach {text layer xl yl} [list \
        DET metal2 $det 0.4  RST metal2 $rst 0.4  GOFF metal2 $goff 0.4 \
        VSS metal2 1.05 0.4  VDD metal2 [expr {$vddx + 0.75}] 0.4 \
        OUT metal2 0.2 $L1  GATE metal2 0.2 $L0  VCON metal3 0.2 14.0 \
        CRST metal3 $crst [expr {$height - 0.2}]  HOLD metal2 $hold $L4 \
        armed metal2 9.5 $L4  req metal2 26.5 $L0  primed metal2 [expr {$primed + 1.0}] $M0  timer metal2 21.0 $M1] {
        label $text $layer $xl $yl
    }
    snap $snapping

    # EXITS
    set exits [dict create bbox [list 0 0 $width $height]]
    foreach {net xe} [list DET $det RST $rst GOFF $goff] {
        dict set exits $net [list metal2 [expr {$xe - 0.25}] 0 [expr {$xe + 0.25}] 0.8]
    }
    dict set exits VSS {metal2 0.3 0 1.8 0.8}
    dict set exits VDD [list metal2 $vddx 0 [expr {$vddx + 1.5}] 0.8]
    dict set exits OUT [list metal2 0 [expr {$L1 - 0.13}] 0.5 [expr {$L1 + 0.13}]]
    dict set exits GATE [list metal2 0 [expr {$L0 - 0.13}] 0.5 [expr {$L0 + 0.13}]]
    dict set exits VCON [list metal3 0 [expr {$M0 - 0.17}] 0.4 14.66]
    dict set exits CRST [list metal3 [expr {$crst - 0.17}] [expr {$height - 0.5}] [expr {$crst + 0.17}] $height]
    dict for {net shape} $exits {
        if {$net eq "bbox"} {
            set corners {}
            foreach {xc yc} $shape {
                lappend corners [shift $xc $ox] [shift $yc $oy]
            }
            dict set exits bbox $corners
        } else {
            lassign $shape layer xa ya xb yb
            dict set exits $net [list $layer [shift $xa $ox] [shift $ya $oy] [shift $xb $ox] [shift $yb $oy]]
        }
    }
    return $exits
}
