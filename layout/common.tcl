# shared drawing steps for the mamut-rx layout scripts
# coordinates are in microns; Magic's internal grid is 5 nm

snap internal

proc grid {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {value} {
    return [expr {$value / 200.0}]
}

proc set_box {x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

# one kit device from Magic's generator, its bounding box moved to x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    move to [grid $x] [grid $y]
    return [bounds $name]
}

# bounding box of an instance, in microns
proc bounds {name} {
    select cell $name
    set result {}
    foreach value [box values] {
        lappend result [um $value]
    }
    select clear
    return $result
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a port label on a drawn rectangle
proc pin {name layer x1 y1 x2 y2 {class inout}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 center $layer
    port make
    port class $class
    port use signal
}

proc center {name} {
    lassign [bounds $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# tie a generator's guard ring to metal1 along one side (bottom, top, left or right)
# the ring's contacts run 0.265 um inside the device's bounding box
proc ring_tie {name side {inset 1.0}} {
    lassign [bounds $name] x1 y1 x2 y2
    set ring 0.265
    switch $side {
        bottom { set y [expr {$y1 + $ring}]; via mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}] }
        top    { set y [expr {$y2 - $ring}]; via mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}] }
        left   { set x [expr {$x1 + $ring}]; via mcon [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}] }
        right  { set x [expr {$x2 - $ring}]; via mcon [expr {$x - 0.085}] [expr {$y1 + $inset}] [expr {$x + 0.085}] [expr {$y2 - $inset}] }
    }
}

# a contact area with its metals drawn past it along its longer side
proc via {layer x1 y1 x2 y2} {
    # mcon needs 0.03 um of metal1 all round as well
    if {$layer eq "mcon"} {
        set long 0.06
        set short 0.03
    } else {
        set long 0.04
        set short 0.0
    }
    if {[expr {$x2 - $x1}] >= [expr {$y2 - $y1}]} {
        set ex $long
        set ey $short
    } else {
        set ex $short
        set ey $long
    }
    switch $layer {
        via1 { set metals {metal1 metal2} }
        via2 { set metals {metal2 metal3} }
        mcon { set metals {metal1} }
    }
    foreach metal $metals {
        rect $metal [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# metal1 over a lone gate contact, which is under the minimum area on its own
proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.26}] [expr {$y - 0.085}] [expr {$x + 0.26}] [expr {$y + 0.085}]
}

# centre x of source/drain strip k, counted from the west, of a generator MOS
# short gates interleave their poly contacts, which widens the finger pitch
proc strip {name nf length k} {
    lassign [center $name] cx cy
    if {$nf > 1 && $length < 0.26} {
        set pitch 0.48
    } else {
        set pitch [expr {$length + 0.29}]
    }
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# y of a MOS gate-contact row, side 1 above the channel or -1 below
proc gate_row {name width side} {
    lassign [center $name] cx cy
    if {[string match *pfet* [instance list celldef $name]]} {
        set offset 0.32
    } else {
        set offset 0.275
    }
    return [expr {$cy + $side * ($width / 2.0 + $offset)}]
}

# metal2 strap over every other strip (parity 0 even, 1 odd), with a via on each
proc strap {name nf length parity y1 y2} {
    set first [strip $name $nf $length $parity]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip $name $nf $length $k]
        via via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    }
    rect metal2 [expr {$first - 0.2}] $y1 [expr {$x + 0.2}] $y2
    return [list [expr {$first - 0.2}] [expr {$x + 0.2}]]
}

# metal1 strap along one gate-contact row, from strip 0 to strip nf
proc gate_strap {name nf length width side} {
    set y [gate_row $name $width $side]
    set x1 [strip $name $nf $length 0]
    set x2 [strip $name $nf $length $nf]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

# port rectangles of a built cell, from its .mag in the working folder: name -> {layer x1 y1 x2 y2}
proc ports_of {cell} {
    set file [open $cell.mag]
    set result [dict create]
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "flabel"} {
            set box {}
            foreach value [lrange $line 2 5] {
                lappend box [um $value]
            }
            dict set result [lindex $line end] [list [lindex $line 1] {*}$box]
        }
    }
    close $file
    return $result
}

# centre x of one port's rectangle
proc pin_x {ports name} {
    lassign [pin_box $ports $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# straight wires between two points on one axis, width drawn past both ends
proc hwire {layer y x1 x2 {width 0.5}} {
    rect $layer [expr {min($x1, $x2) - $width / 2.0}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2) + $width / 2.0}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2) - $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2) + $width / 2.0}]
}

# a cell placed with its lower-left corner at x y; its ports come back shifted into the parent
proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    set shifted [dict create]
    dict for {port shape} [ports_of $cell] {
        lassign $shape layer x1 y1 x2 y2
        dict set shifted $port [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $shifted
}

# one port's rectangle from a dict that place or ports_of returned
proc pin_box {ports name} {
    return [lrange [dict get $ports $name] 1 4]
}

# contacts from one metal up to another over one area, each layer drawn over the whole area
proc stack {from to x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level < $high} {incr level} {
        rect [lindex $metals $level] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect [lindex $metals [expr {$level + 1}]] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        # via4 wants 0.12 um more metal5 round it than the others give
        if {[lindex $cuts $level] eq "via4"} {
            rect via4 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        } else {
            rect [lindex $cuts $level] $x1 $y1 $x2 $y2
        }
    }
}

# rx_core's two loops closed and X joined to the string's top end, drawn in the cell that places the core
proc close_loops {core} {
    # input loop: AO to SG over the input's north edge, short because AO's pole sets the margin
    lassign [pin_box $core AO] a1 b1 a2 b2
    lassign [pin_box $core SG] s1 t1 s2 t2
    set strap_y [expr {$b2 + 0.5}]
    rect metal2 $a1 $b1 $a2 [expr {$strap_y + 0.2}]
    rect metal2 $s1 $t1 $s2 [expr {$strap_y + 0.2}]
    rect metal2 [expr {min($a1, $s1)}] [expr {$strap_y - 0.2}] [expr {max($a2, $s2)}] [expr {$strap_y + 0.2}]

    # follower loop: FA to FG along the follower's south edge
    lassign [pin_box $core FA] a1 b1 a2 b2
    lassign [pin_box $core FG] s1 t1 s2 t2
    rect metal2 [expr {min($a1, $s1)}] [expr {$b1 + 0.2}] [expr {max($a2, $s2)}] [expr {$b1 + 0.7}]

    # X down to the string's top end
    lassign [pin_box $core X] a1 b1 a2 b2
    lassign [pin_box $core XS] s1 t1 s2 t2
    set x [expr {($a1 + $a2) / 2.0}]
    set join_y [expr {($t1 + $t2) / 2.0}]
    rect metal3 [expr {$x - 0.2}] [expr {$join_y - 0.3}] [expr {$x + 0.2}] $b2
    stack metal2 metal3 [expr {$x - 0.2}] [expr {$join_y - 0.2}] [expr {$x + 0.2}] [expr {$join_y + 0.2}]
}
