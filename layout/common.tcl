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
