# rx_input: lvt PMOS pair over a degenerated NMOS mirror, tail beside the pair, native shunt device at the Y corner

# via1 on a narrow strip, m1 pad stretched along y and m2 pad along x
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a drain strip that the generator left with li only
proc drain_via {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.26}] [expr {$x + 0.115}] [expr {$y + 0.26}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    via1 $x $y
}

# a row of via1 cuts from x1 to x2 at height y, on wide metal
proc via_row {x1 x2 y} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y - 0.16}] [expr {$x2 + 0.03}] [expr {$y + 0.16}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y - 0.16}] [expr {$x2 + 0.03}] [expr {$y + 0.16}]
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# p+ substrate tap on VSS, with or without metal1 over it
proc tap {x1 y1 x2 y2 {metal 1}} {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect psc {*}$cut
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$cut
    }
}

# outline
set width 93.8
set height 48.8
set rail_vdd 46.3

# load row: 20 units of four fingers, ABAB... mirrored at the centre
# a is xload_ref (DN drains, dns sources), b is xload_y (AO drains, aos sources)
set load_pattern {a b a b a b a b a b b a b a b a b a b a}
set row_y 10.945
set unit_pitch 3.72
set load_centres {}
for {set unit 0} {$unit < 20} {incr unit} {
    lappend load_centres [expr {11.595 + $unit * $unit_pitch}]
}
set first [lindex $load_centres 0]
set last [lindex $load_centres end]
set dummy_centres {8.665 85.205}
set bottom_res_y 4.945
set top_res_y [expr {$bottom_res_y + 6.29}]
set west_res_x 4.265
set east_res_x 89.605

# upper band
set pair_x 36.485
set pair_y 32.195
set tail_x 72.885
set tail_y 34.105
set shunt_x 7.935
set shunt_y 39.5
set gain_x 58.975
set gain_y [expr {$pair_y - 1.6}]

# north straps, x ranges
set y_col {0.9 1.4}
set m_col {4.9 5.4}
set sg_col {12.7 13.2}
set ao_col {14.75 15.05}
set vref_col {22.3 22.8}
set dn_col {57.7 58.1}

# devices
set unit 0
foreach centre $load_centres {
    device load$unit sky130_fd_pr__nfet_01v8_lvt [expr {$centre - 1.725}] [expr {$row_y - 5.285}] \
        w 10 l 0.5 nf 4 guard 0 botc 0 viasrc 6
    incr unit
}
foreach centre $dummy_centres side {w e} {
    device load_dummy_$side sky130_fd_pr__nfet_01v8_lvt [expr {$centre - 0.935}] [expr {$row_y - 5.285}] \
        w 10 l 0.5 nf 2 guard 0 botc 0
}
foreach {name x y} [list deg_ref_a $west_res_x $bottom_res_y deg_y_a $west_res_x $top_res_y \
                        deg_y_b $east_res_x $bottom_res_y deg_ref_b $east_res_x $top_res_y] {
    device $name sky130_fd_pr__res_high_po_5p73 [expr {$x - 2.865}] [expr {$y - 2.845}] l 1.53 guard 0
}
device pair sky130_fd_pr__pfet_01v8_lvt [expr {$pair_x - 20.585}] [expr {$pair_y - 13.595}] \
    w 25 l 0.5 nf 50 guard 1 viadrn 3 viagr 100
device tail sky130_fd_pr__pfet_01v8_lvt [expr {$tail_x - 12.685}] [expr {$tail_y - 11.685}] \
    w 10 l 0.5 nf 30 m 2 guard 1 viagt 100
device gain sky130_fd_pr__res_high_po_0p35 [expr {$gain_x - 0.175}] [expr {$gain_y - 3.68}] l 3.6 guard 0
device shunt sky130_fd_pr__nfet_03v3_nvt [expr {$shunt_x - 6.335}] [expr {$shunt_y - 6.29}] \
    w 10 l 0.6 nf 12 guard 1 viasrc 50 viagl 100
foreach name {a b c d} x {4.77 11.1 4.77 11.1} y {29.765 29.765 23.475 23.475} {
    device deg_shunt_$name sky130_fd_pr__res_high_po_5p73 [expr {$x - 2.865}] [expr {$y - 2.845}] l 1.53 guard 0
}

# rails and substrate ring
# the ring runs as li alone under the VDD rail
rect m1 0 0 $width 2
rect m1 0 $rail_vdd $width $height
tap 0.3 0.5 [expr {$width - 0.3}] 1.0
tap 0.3 47.3 [expr {$width - 0.3}] 47.8 0
foreach x [list 0.3 [expr {$width - 0.8}]] {
    tap $x 0.5 [expr {$x + 0.5}] 47.8 0
    rect m1 $x 0 [expr {$x + 0.5}] [expr {$rail_vdd - 0.3}]
    rect mcon [expr {$x + 0.165}] 1.2 [expr {$x + 0.335}] [expr {$rail_vdd - 0.5}]
}
tap 0.3 [expr {$row_y + 6.3}] [expr {$width - 0.3}] [expr {$row_y + 6.8}]

# load row buses
# AO runs alone through the middle of the row, DN above it, the sources below
set ao_bus [expr {$row_y - 0.155}]
set dn_bus [expr {$row_y + 2.5}]
set aos_bus [expr {$row_y - 3.1}]
set dns_bus [expr {$row_y - 4.475}]
rect m2 [expr {[lindex $load_centres 1] - 0.95}] [expr {$ao_bus - 0.15}] [expr {[lindex $load_centres 18] + 0.95}] [expr {$ao_bus + 0.15}]
rect m2 2.0 [expr {$aos_bus - 0.5}] 88.0 [expr {$aos_bus + 0.5}]
rect m2 5.0 [expr {$dns_bus - 0.475}] 91.5 [expr {$dns_bus + 0.475}]
foreach centre $load_centres side $load_pattern {
    foreach offset {-1.58 0 1.58} {
        via1 [expr {$centre + $offset}] [expr {$side eq "a" ? $dns_bus : $aos_bus}]
    }
    foreach offset {-0.79 0.79} {
        if {$side eq "a"} {
            drain_via [expr {$centre + $offset}] $dn_bus
        } else {
            via1 [expr {$centre + $offset}] $ao_bus
        }
    }
}

# load gates: one bar over the row, tied to the DN bus over every ref unit
# the DN bus is cut where the AO strap comes down, and the bar joins the two pieces
rect m2 [expr {$first - 0.95}] [expr {$dn_bus - 0.15}] [expr {$first + 0.95}] [expr {$dn_bus + 0.15}]
rect m2 [expr {[lindex $load_centres 2] - 0.95}] [expr {$dn_bus - 0.15}] [expr {$last + 0.95}] [expr {$dn_bus + 0.15}]
rect m1 [expr {$first - 1.415}] [expr {$row_y + 5.0}] [expr {$last + 1.415}] [expr {$row_y + 5.6}]
foreach centre $load_centres side $load_pattern {
    if {$side eq "a"} {
        rect m2 [expr {$centre - 0.25}] [expr {$dn_bus - 0.15}] [expr {$centre + 0.25}] [expr {$row_y + 5.6}]
        via1 $centre [expr {$row_y + 5.3}]
    }
}

# load dummies on VSS
foreach centre $dummy_centres {
    rect m1 [expr {$centre - 0.905}] [expr {$row_y + 4.5}] [expr {$centre + 0.905}] [expr {$row_y + 5.235}]
    rect m1 [expr {$centre - 0.905}] 1.5 [expr {$centre + 0.905}] [expr {$row_y - 5.0}]
}

# load degeneration, crossed: dns at west bottom and east top, aos at west top and east bottom
# the outer heads go to VSS, the bottom ones on the rail and the top ones on the ring
foreach x [list $west_res_x $east_res_x] {
    rect m1 [expr {$x - 2.845}] 1.5 [expr {$x + 2.845}] [expr {$bottom_res_y - 0.74}]
}
rect m1 0.3 [expr {$top_res_y + 1.0}] [expr {$west_res_x + 2.845}] [expr {$top_res_y + 2.5}]
rect m1 [expr {$east_res_x - 2.845}] [expr {$top_res_y + 1.0}] [expr {$width - 0.3}] [expr {$top_res_y + 2.5}]
via_row 5.2 6.6 $dns_bus
rect m2 2.0 [expr {$aos_bus - 0.5}] 3.0 [expr {$top_res_y - 1.3}]
via_row 2.2 2.8 [expr {$top_res_y - 1.7}]
via_row 87.0 87.8 [expr {$bottom_res_y + 2.5}]
rect m2 90.5 [expr {$dns_bus - 0.475}] 91.5 [expr {$top_res_y - 1.3}]
via_row 90.7 91.3 [expr {$top_res_y - 1.7}]

# input pair: 24 units of two fingers, ABAB... mirrored at the centre, a dummy finger at each end
# a is xin_y (gate Y on the bottom bar, drain AO), b is xin_ref (gate VREF on the top bar, drain DN)
set pair_pattern {a b a b a b a b a b a b b a b a b a b a b a b a}
proc pair_strip {j} {
    return [expr {$::pair_x + ($j - 25) * 0.79}]
}
proc pair_gate {k} {
    return [expr {$::pair_x + ($k - 24.5) * 0.79}]
}
set ao_pair $pair_y
set dn_pair [expr {$pair_y - 5.0}]
set ts_upper [expr {$pair_y + 7.25}]
set ts_lower [expr {$pair_y - 7.25}]
set ring_east [expr {$pair_x + 20.32}]
set top_bar [expr {$pair_y + 13.2}]
set bottom_bar [expr {$pair_y - 13.55}]
rect m2 [lindex $ao_col 0] [expr {$ao_pair - 0.15}] [expr {$gain_x + 0.2}] [expr {$ao_pair + 0.15}]
rect m2 [expr {[pair_strip 4] - 0.2}] [expr {$dn_pair - 0.15}] [expr {$gain_x + 0.2}] [expr {$dn_pair + 0.15}]
rect m2 [expr {[pair_strip 1] - 0.2}] [expr {$ts_upper - 0.75}] 60.5 [expr {$ts_upper + 0.75}]
rect m2 [expr {[pair_strip 1] - 0.2}] [expr {$ts_lower - 0.75}] [expr {$ring_east + 0.2}] [expr {$ts_lower + 0.75}]
foreach y [list $ts_upper $ts_lower] {
    via1 $ring_east $y
    for {set j 1} {$j < 50} {incr j 2} {
        via1 [pair_strip $j] $y
    }
}
for {set unit 0} {$unit < 24} {incr unit} {
    set drain [pair_strip [expr {2 + 2 * $unit}]]
    set left [expr {[pair_gate [expr {1 + 2 * $unit}]] - 0.23}]
    set right [expr {[pair_gate [expr {2 + 2 * $unit}]] + 0.23}]
    if {[lindex $pair_pattern $unit] eq "a"} {
        via1 $drain $ao_pair
        rect m1 $left [expr {$pair_y - 13.2}] $right [expr {$pair_y - 12.705}]
    } else {
        drain_via $drain $dn_pair
        rect m1 $left [expr {$pair_y + 12.705}] $right [expr {$pair_y + 13.2}]
    }
}
rect m1 [expr {[pair_gate 3] - 0.23}] $top_bar [expr {[pair_gate 46] + 0.23}] [expr {$top_bar + 0.35}]
rect m1 13.2 $bottom_bar [expr {[pair_gate 48] + 0.23}] [expr {$bottom_bar + 0.35}]

# end strips and dummy gates to the n-well ring, which is on ts
foreach k {0 49} sign {-1 1} {
    set gate [pair_gate $k]
    set ring [expr {$pair_x + $sign * 20.32}]
    rect li [expr {min($gate, $gate + $sign * 0.95)}] [expr {$pair_y + 12.735}] [expr {max($gate, $gate + $sign * 0.95)}] [expr {$pair_y + 12.905}]
    rect li [expr {min($ring, $gate - $sign * 0.395)}] [expr {$pair_y - 12.0}] [expr {max($ring, $gate - $sign * 0.395)}] [expr {$pair_y + 12.0}]
}

# gain resistor, AO on its top head and DN on its bottom one
rect m2 [expr {$gain_x - 0.16}] $ao_pair [expr {$gain_x + 0.16}] [expr {$ao_pair + 0.33}]
via1 $gain_x [expr {$ao_pair + 0.2}]
via1 $gain_x $dn_pair

# DN down to the load gate bar
rect m2 [lindex $dn_col 0] [expr {$row_y + 5.0}] [lindex $dn_col 1] [expr {$dn_pair + 0.15}]
via1 [expr {([lindex $dn_col 0] + [lindex $dn_col 1]) / 2.0}] [expr {$row_y + 5.3}]

# tail: two rows of 30 fingers, VDD on the even strips, gates joined between the rows
proc tail_strip {j} {
    return [expr {$::tail_x + ($j - 15) * 0.79}]
}
set vdd_buses [list [expr {$tail_y - 8.84}] [expr {$tail_y + 8.84}]]
set ts_buses [list [expr {$tail_y - 2.34}] [expr {$tail_y + 2.34}]]
foreach y $vdd_buses {
    rect m2 60.8 [expr {$y - 0.75}] 86.5 [expr {$y + 0.75}]
    for {set j 0} {$j <= 30} {incr j 2} {via1 [tail_strip $j] $y}
}
foreach y $ts_buses {
    rect m2 59.6 [expr {$y - 0.75}] [expr {[tail_strip 29] + 0.2}] [expr {$y + 0.75}]
    for {set j 1} {$j < 30} {incr j 2} {via1 [tail_strip $j] $y}
}
rect m2 59.6 [expr {[lindex $ts_buses 0] - 0.75}] 60.5 [expr {$ts_upper + 0.75}]
rect m2 85.0 [expr {[lindex $vdd_buses 0] - 0.75}] 86.5 [expr {$rail_vdd + 1.0}]
via_row 85.2 86.3 [expr {$rail_vdd + 0.6}]
rect m1 [expr {$tail_x - 12.4}] [expr {$tail_y + 11.33}] [expr {$tail_x + 12.4}] [expr {$rail_vdd + 0.1}]
rect m1 [expr {$tail_x - 11.685}] [expr {$tail_y - 0.385}] 87.6 [expr {$tail_y + 0.385}]
via1 87.3 $tail_y
rect m2 87.1 [expr {$tail_y - 0.3}] $width [expr {$tail_y + 0.3}]

# shunt device: M on the odd strips, ys on the even ones, gates on the top bar
proc shunt_strip {j} {
    return [expr {$::shunt_x + ($j - 6) * 0.89}]
}
set m_bus [expr {$shunt_y + 1.0}]
set ys_bus [expr {$shunt_y - 1.5}]
rect m2 [expr {[shunt_strip 1] - 0.2}] [expr {$m_bus - 0.2}] [expr {[shunt_strip 11] + 0.2}] [expr {$m_bus + 0.2}]
rect m2 [expr {[shunt_strip 0] - 0.2}] [expr {$ys_bus - 0.5}] [expr {[shunt_strip 12] + 0.2}] [expr {$ys_bus + 0.5}]
for {set j 0} {$j <= 12} {incr j} {
    via1 [shunt_strip $j] [expr {$j % 2 ? $m_bus : $ys_bus}]
}
rect m1 [expr {$shunt_x - 5.175}] [expr {$shunt_y + 5.16}] [expr {$shunt_x + 5.175}] [expr {$shunt_y + 5.39}]
via1 12.95 [expr {$shunt_y + 5.275}]
rect m1 0.3 [expr {$shunt_y - 0.5}] 2.0 [expr {$shunt_y + 0.5}]

# shunt degeneration: ys plate in the middle of the block, Y heads above and below it
rect m1 1.925 24.215 13.945 29.025
rect m1 1.925 20.69 13.945 22.735
rect m1 1.925 30.505 13.945 32.55
rect m2 8.6 26.0 9.4 [expr {$ys_bus - 0.5}]
via_row 8.7 9.3 28.0
foreach y {21.7 31.5} {
    rect m2 [lindex $y_col 0] [expr {$y - 0.3}] 2.8 [expr {$y + 0.3}]
    via_row 2.1 2.6 $y
}
rect m1 13.2 $bottom_bar 13.9 21.5

# north straps
rect m2 [lindex $y_col 0] 21.4 [lindex $y_col 1] $height
rect m2 [lindex $m_col 0] [expr {$m_bus - 0.2}] [lindex $m_col 1] $height
rect m2 [lindex $sg_col 0] [expr {$shunt_y + 5.1}] [lindex $sg_col 1] $height
rect m2 [lindex $ao_col 0] [expr {$ao_bus - 0.15}] [lindex $ao_col 1] $height
rect m2 [lindex $vref_col 0] $top_bar [lindex $vref_col 1] $height
via1 [expr {([lindex $vref_col 0] + [lindex $vref_col 1]) / 2.0}] [expr {$top_bar + 0.175}]

# ports
set top [expr {$height - 1.0}]
pin Y m2 [lindex $y_col 0] $top [lindex $y_col 1] $height
pin M m2 [lindex $m_col 0] $top [lindex $m_col 1] $height
pin SG m2 [lindex $sg_col 0] $top [lindex $sg_col 1] $height
pin AO m2 14.6 $top 15.1 $height
pin VREF m2 [lindex $vref_col 0] $top [lindex $vref_col 1] $height
pin PT m2 [expr {$width - 1.0}] [expr {$tail_y - 0.3}] $width [expr {$tail_y + 0.3}]
pin VDD m1 0 $rail_vdd $width $height
pin VSS m1 0 0 $width 2
