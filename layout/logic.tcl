namespace eval logic {

    # DEVICE SIZES
    # Schematic name, model, total W, L and the number of separate fingers drawn.
    variable sizes {
        XMdetp       pfet_01v8      2     0.15  1
        XMdetn       nfet_01v8      1     0.15  1
        XMstarve     pfet_01v8_lvt  2     4     1
        XMcharge     pfet_01v8_lvt  4     0.35  2
        XMdischarge  nfet_01v8      3     0.15  2
        XMrampp      pfet_01v8_lvt  6     0.35  3
        XMrampn      nfet_01v8      1     0.5   1
        XMholdp      pfet_01v8      2     0.15  1
        XMholdn      nfet_01v8      1     0.15  1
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
        dummy        pfet_01v8_lvt  2     4     1
    }
    variable capacitors {
        XCtimer  3   3
        XCvcon   10  10
    }

    # FLOORPLAN (um from the lower-left corner)
    variable width 36.0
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
    variable sizes
    set index [lsearch -exact $sizes $name]
    if {$index < 0} {error "no size for $name"}
    lassign [lrange $sizes [expr {$index + 1}] [expr {$index + 4}]] model w l fingers
    switch $field {
        model {return $model}
        l {return $l}
        fingers {return $fingers}
        w {return [expr {double($w) / $fingers}]}
    }
}

# Place a kit device by its diffusion. The gate-side edge is the diffusion edge
# that faces the gate routing, and side says whether that edge is up or down.
# Contact heads are drawn at both ends so that the cell is centred on the channel.
proc logic::mos {name device cx edge side} {
    variable x0
    variable y0
    variable dev
    set model [size $device model]
    set w [size $device w]
    set l [size $device l]
    if {$model eq "nfet_01v8"} {set reach 0.275} else {set reach 0.32}
    if {$side eq "up"} {
        set ytop $edge
        set ybot [expr {$edge - $w}]
        set gy [expr {$ytop + $reach}]
        set fy [expr {$ybot - $reach}]
    } else {
        set ybot $edge
        set ytop [expr {$edge + $w}]
        set gy [expr {$ybot - $reach}]
        set fy [expr {$ytop + $reach}]
    }
    set cy [expr {($ybot + $ytop) / 2.0}]
    set instance logic_[string map {. _} $name]
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf 1 guard 0 viagate 0
    set def [instance list celldef $instance]
    select cell $instance
    delete
    getcell $def child 0 0 parent [um [expr {$x0 + $cx}]] [um [expr {$y0 + $cy}]]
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
    set dev($name,fy) $fy
    set dev($name,side) $side
}

proc logic::x {name side} {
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
    set x [x $name $side]
    set ya [expr {min($y, $dev($name,y1))}]
    set yb [expr {max($y, $dev($name,y2))}]
    rect metal1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb
}

# metal1 bridge between the facing terminals of neighbouring devices
proc logic::bridge {a b} {
    variable dev
    set xa [x $a r]
    set xb [x $b l]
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
proc logic::tap {name side y} {
    stretch $name $side $y
    via1 [x $name $side] $y
}

# li strap from the gate head of each device to track y, then a jog to the via beside the
# last device. The strap runs along the left edge of the head, away from the drain strips
# that cross the gap on the right, and widens to the full head where the jog comes close.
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
    rect locali [tcl::mathfunc::min {*}$lefts] [expr {$y - 0.085}] $xv [expr {$y + 0.085}]
    mcon $xv $y
    via1 $xv $y
}

proc logic::track {y xa xb} {
    rect metal2 [expr {min($xa, $xb) - 0.16}] [expr {$y - 0.13}] [expr {max($xa, $xb) + 0.16}] [expr {$y + 0.13}]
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
    set index [lsearch -exact $capacitors $name]
    lassign [lrange $capacitors [expr {$index + 1}] [expr {$index + 2}]] w l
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

# A device widened past its row would put its far contact head on a tap row.
proc logic::clearance {} {
    variable dev
    variable vss1
    variable vdd
    variable vss2
    foreach key [array names dev *,fy] {
        set name [lindex [split $key ,] 0]
        set fy $dev($key)
        foreach {rail room} [list $vss1 0.555 $vdd 0.51 $vss2 0.555] {
            if {abs($fy - $rail) < $room} {
                error "$name is too wide for its row: its far contact is [format %.2f [expr {abs($fy - $rail)}]] um from a tap row"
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
        XMoutbp1 XMoutbn1  XMdetp XMdetn  XMdetbp XMdetbn  XMarmsetp2 XMarmkeepn2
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
    mos dummy1 dummy 3.1 $pedge2 up
    mos XMstarve XMstarve 8.28 $pedge2 up
    mos dummy2 dummy 13.46 $pedge2 up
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
    set cx 24.37
    foreach {pmos nmos} {
        XMholdp XMholdn  XMcrstbp XMcrstbn  XMprimedp2 XMprimedn2
        XMprimedp3 XMprimedn3  XMprimedp1 XMprimedn1  XMprimedbp XMprimedbn
    } {
        mos $pmos $pmos $cx $pedge2 up
        mos $nmos $nmos $cx $nedge2 down
        set cx [expr {$cx + 1.4}]
    }
    clearance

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
        XMholdp l  XMcrstbp l  XMprimedp2 l  XMprimedp1 r  XMprimedbp l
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
        XMrampn l  XMdischarge.1 l  XMdischarge.2 r  XMholdn l  XMcrstbn l  XMprimedn2 r
        XMprimedn3 l  XMprimedbn l
    } {
        stretch $name $side $vss2
    }

    # Dummy gates are tied to the VDD rail through their far contact heads.
    foreach name {dummy1 dummy2} {
        set cx $dev($name,cx)
        set fy $dev($name,fy)
        mcon $cx $fy
        rect metal1 [expr {$cx - 0.13}] $vdd [expr {$cx + 0.13}] $fy
    }

    # SHARED DIFFUSION NODES
    foreach {a b} {
        XMoutbp2 XMoutbp1  XMoutbn2 XMoutbn1  XMarmsetp2 XMarmkeepp2  XMarmkeepn2 XMarmclrn2
        XMarmclrn2 XMarmclrn1  XMrstp3 XMrstp1  XMrstn3 XMrstn1  XMrstn1 XMrstn2
        XMreqp1 XMreqp4  XMreqp4 XMreqp2  XMreqn1 XMreqn4  XMreqn4 XMreqn2  XMreqn2 XMreqn3
        XMrampp.1 XMrampp.2  XMcharge.1 XMcharge.2  XMdischarge.1 XMdischarge.2
        XMprimedp2 XMprimedp3  XMprimedp3 XMprimedp1  XMprimedn3 XMprimedn1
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
    via1 [x XMoutp l] $L1
    rect metal2 0 [expr {$L1 - 0.13}] [expr {[x XMoutp l] + 0.16}] [expr {$L1 + 0.13}]
    set goff 3.55
    via1 [x XMgoffp l] $L2
    track $L2 [x XMgoffp l] $goff
    via2 $goff $L2
    riser $goff 0.3 $L2
    via2 $goff 0.45
    rect metal2 [expr {$goff - 0.25}] 0 [expr {$goff + 0.25}] 0.8

    # outb
    gate {XMoutp XMoutn} $L2
    tap XMoutbp2 r $L2
    tap XMoutbn1 r $L2
    track $L2 [pad XMoutn] [x XMoutbn1 r]

    # DET, its exit under the hold-off inverter's gate, and L1 kept clear above it
    foreach {pmos nmos} {XMoutbp1 XMoutbn1  XMdetp XMdetn  XMdetbp XMdetbn  XMarmsetp2 XMarmkeepn2} {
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
    via1 [x XMarmsetp2 r] $L4
    gate {XMarmedbp XMarmedbn} $L4
    track $L4 [pad XMoutbn2] [pad XMarmedbn]
    gate {XMarmkeepp1 XMarmkeepn1} $L0
    via1 [x XMarmedbp r] $L0
    track $L0 [pad XMarmkeepn1] [x XMarmedbp r]

    # Set, keeper and clear nodes of the armed latch
    tap XMarmsetp2 l $PB
    tap XMarmsetp1 r $PB
    track $PB [x XMarmsetp2 l] [x XMarmsetp1 r]
    tap XMarmkeepp2 r $PA
    tap XMarmkeepp1 l $PA
    track $PA [x XMarmkeepp2 r] [x XMarmkeepp1 l]
    tap XMarmkeepn2 l $ntrack1
    tap XMarmkeepn1 r $ntrack1
    track $ntrack1 [x XMarmkeepn2 l] [x XMarmkeepn1 r]

    # detb and detl
    via1 [x XMdetbp r] $L2
    gate {XMarmkeepp2 XMarmclrn2} $L2
    gate {XMdetlp XMdetln} $L2
    track $L2 [x XMdetbp r] [pad XMdetln]
    set detl 28.0
    via1 [x XMdetlp r] $L5
    gate {XMreqp1 XMreqn1} $L5
    track $L5 [x XMdetlp r] $detl
    via2 $detl $L5
    riser $detl $L5 $M2
    via2 $detl $M2

    # gateb
    via1 [x XMgatebp r] $L3
    gate {XMarmsetp1 XMarmclrn1} $L3
    gate {XMrstp3 XMrstn3} $L3
    track $L3 [x XMgatebp r] [pad XMrstn3]

    # hdetb up to the charge pair, between the two capacitors
    set hdetb 14.9
    via1 [x XMdetp r] $L5
    track $L5 [x XMdetp r] $hdetb
    via2 $hdetb $L5
    riser $hdetb $L5 $M0
    via2 $hdetb $M0

    # RST and its exit
    set rst [expr {[x XMrstp3 l] + 0.22}]
    tap XMrstp3 l $L0
    tap XMrstn3 r $L0
    track $L0 [x XMrstp3 l] [x XMrstn3 r]
    via2 $rst $L0
    riser $rst 0.3 $L0
    via2 $rst 0.45
    rect metal2 [expr {$rst - 0.25}] 0 [expr {$rst + 0.25}] 0.8
    tap XMrstp3 r $PA
    tap XMrstp2 r $PA
    track $PA [x XMrstp3 r] [x XMrstp2 r]

    # HOLD down from the hold inverter, and holdb
    set hold 24.1
    gate {XMholdbp XMholdbn} $L0
    track $L0 $hold [pad XMholdbn]
    via2 $hold $L0
    riser $hold $L0 $M1
    via2 $hold $M1
    gate {XMrstp1 XMrstn1} $L1
    via1 [x XMholdbp r] $L1
    track $L1 [pad XMrstn1] [x XMholdbp r]

    # reqb and req
    gate {XMrstp2 XMrstn2} $L2
    gate {XMreqbp XMreqbn} $L2
    tap XMreqp4 l $L2
    tap XMreqn4 r $L2
    track $L2 [pad XMrstn2] [x XMreqn4 r]
    via1 [x XMreqbp r] $L0
    gate {XMreqp4 XMreqn4} $L0
    track $L0 [x XMreqbp r] [pad XMreqn4]
    tap XMreqp4 r $PA
    tap XMreqp3 r $PA
    track $PA [x XMreqp4 r] [x XMreqp3 r]
    tap XMreqn1 r $ntrack1
    tap XMreqn3 r $ntrack1
    track $ntrack1 [x XMreqn1 r] [x XMreqn3 r]

    # CRST from the top edge to both rows
    set crst 26.9
    gate {XMreqp2 XMreqn2} $L1
    track $L1 $crst [pad XMreqn2]
    via2 $crst $L1
    riser $crst $L1 $height
    via2 $crst $M0
    gate {XMcrstbp XMcrstbn} $M0
    track $M0 [pad XMcrstbn] $crst

    # primed down to the request latch
    set primed 31.9
    gate {XMprimedp3 XMprimedn3} $M0
    via1 [x XMprimedbp r] $M0
    track $M0 [pad XMprimedn3] $primed
    via2 $primed $M0
    riser $primed $L4 $M0
    via2 $primed $L4
    gate {XMreqp3 XMreqn3} $L4
    track $L4 [pad XMreqn3] $primed

    # UPPER ROW GATE ROUTING
    foreach {pmos side} {XMrampp.1 r  XMcharge.1 r  XMholdp r  XMcrstbp r  XMprimedbp r} {
        stretch $pmos $side $nedge2
    }

    # VCON from the left edge to the starving gate
    gate XMstarve $M0
    track $M0 0.2 [pad XMstarve]
    via2 0.2 $M0
    rect metal3 0 [expr {$M0 - 0.17}] 0.4 14.66
    via3 0.2 14.5

    # starve node
    tap XMstarve r $ptrack2
    tap XMcharge.1 l $ptrack2
    tap XMcharge.2 r $ptrack2
    track $ptrack2 [x XMstarve r] [x XMcharge.2 r]

    # timer, which climbs to the capacitor's top plate in metal4
    set timer 19.5
    gate {XMrampn XMrampp.1 XMrampp.2 XMrampp.3} $M1
    via1 [x XMcharge.1 r] $M1
    track $M1 $timer [x XMcharge.1 r]
    via2 $timer $M1
    via3 $timer $M1
    rect metal3 [expr {$timer - 0.3}] [expr {$M1 - 0.25}] [expr {$timer + 0.3}] [expr {$M1 + 0.2}]

    # hdetb on the charge pair
    gate {XMdischarge.1 XMdischarge.2 XMcharge.1 XMcharge.2} $M0
    track $M0 $hdetb [pad XMcharge.2]

    # timerb
    via1 [x XMrampp.1 r] $M2
    tap XMrampp.3 r $M2
    gate {XMholdp XMholdn} $M2
    track $M2 [x XMrampp.1 r] [pad XMholdn]

    # HOLD
    via1 [x XMholdp r] $M1
    track $M1 $hold [x XMholdp r]

    # crstb, primedb and detl in the primed latch
    via1 [x XMcrstbp r] $M1
    gate {XMprimedp2 XMprimedn2} $M1
    track $M1 [x XMcrstbp r] [pad XMprimedn2]
    tap XMprimedp1 l $M1
    tap XMprimedn1 r $M1
    gate {XMprimedbp XMprimedbn} $M1
    track $M1 [x XMprimedp1 l] [pad XMprimedbn]
    gate {XMprimedp1 XMprimedn1} $M2
    track $M2 $detl [pad XMprimedn1]
    tap XMprimedn2 l $ntrack2
    tap XMprimedn3 r $ntrack2
    track $ntrack2 [x XMprimedn2 l] [x XMprimedn3 r]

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
    # VSS rails are joined at the right end, and VDD leaves beside them.
    set vssx 32.45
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
        CRST metal3 $crst [expr {$height - 0.2}]  HOLD metal2 $hold $L0 \
        armed metal2 9.5 $L4  req metal2 26.5 $L0  primed metal2 30.5 $M0] {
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
