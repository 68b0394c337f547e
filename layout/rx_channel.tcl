# rx_channel: rx_core with both loops closed and X joined to the string's top end

set core [place rx_core xcore 0.0 0.0]

# ports, in the subcircuit's order, on the core's own shapes
foreach name {VDD VSS Y Z RANGE VREF IBIAS} {
    lassign [dict get $core $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# VREF to VRET on the core's free metal3 track, one 1.2 um pitch above the input's north edge
lassign [pin_box $core VREF] a1 b1 a2 b2
lassign [pin_box $core VRET] s1 t1 s2 t2
set track_y [expr {$b2 + 1.2}]
set vref_x [expr {($a1 + $a2) / 2.0}]
set vret_x [expr {($s1 + $s2) / 2.0}]
rect metal2 $a1 $b1 $a2 [expr {$track_y + 0.3}]
rect metal2 $s1 [expr {$track_y - 0.3}] $s2 $t2
foreach x [list $vref_x $vret_x] {
    stack metal2 metal3 [expr {$x - 0.2}] [expr {$track_y - 0.2}] [expr {$x + 0.2}] [expr {$track_y + 0.2}]
}
rect metal3 [expr {$vref_x - 0.25}] [expr {$track_y - 0.25}] [expr {$vret_x + 0.25}] [expr {$track_y + 0.25}]

close_loops $core
