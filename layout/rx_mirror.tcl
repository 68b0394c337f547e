# rx_mirror: cascoded PMOS mirror M to X, matched Y and X sinks
# device positions below are diffusion centres, in microns

# own drawing steps

# generated cells by parameter set
array set generated {}

# a kit device centred on its diffusion; repeats reuse the first generated cell
proc place_centred {name type cx cy args} {
    global generated
    set key [list $type {*}$args]
    if {![info exists generated($key)]} {
        set parent [cellname list self]
        box 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        set def [instance list celldef $name]
        load $def
        select top cell
        set extent [box values]
        select clear
        select area pdiffc,ndiffc,mvndiffc
        if {[catch {select bbox} contacts]} {set contacts {}}
        select clear
        if {[llength $contacts] == 4} {
            set centre_x [expr {([lindex $contacts 0] + [lindex $contacts 2]) / 2}]
            set centre_y [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2}]
        } else {
            set centre_x [expr {([lindex $extent 0] + [lindex $extent 2]) / 2}]
            set centre_y [expr {([lindex $extent 1] + [lindex $extent 3]) / 2}]
        }
        set generated($key) [list $def [lindex $extent 0] [lindex $extent 1] $centre_x $centre_y]
        load $parent
        select clear
    } else {
        box 0 0 0 0
        getcell [lindex $generated($key) 0]
        identify $name
        select clear
    }
    lassign $generated($key) def left bottom centre_x centre_y
    select cell $name
    move to [expr {[grid $cx] - $centre_x + $left}] [expr {[grid $cy] - $centre_y + $bottom}]
    select clear
}

# a resistor laid on its side, centred on cx cy
proc place_turned {name type cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    clockwise 90
    set size [bounds $name]
    select cell $name
    move to [grid [expr {$cx - [lindex $size 2] / 2.0}]] [grid [expr {$cy - [lindex $size 3] / 2.0}]]
    select clear
}

proc centred {layer x y width height} {
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# metal1 to metal2; Magic draws via1 at 0.26 and cuts it smaller
proc via1_at {x y} {
    centred metal1 $x $y 0.26 0.36
    centred metal2 $x $y 0.36 0.26
    centred via1 $x $y 0.26 0.26
}

# li1 to metal2 stack
proc stack_at {x y} {
    centred metal1 $x $y 0.32 0.42
    centred mcon $x $y 0.17 0.17
    via1_at $x $y
}

# diffusion contact run
proc contact_run {type x y1 y2} {
    rect $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# tap strip
proc tap_strip {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$middle - 0.15}] [expr {$y1 + 0.1}] [expr {$middle + 0.15}] [expr {$y2 - 0.1}]
    }
}

# cell outline
set width 69.2
set height 100.6

# west spines and columns, outside in
set m_spine {1.2 1.7}
set y_route {2.5 3.0}
set min_spine {2.3 2.7}
set mout_spine {3.3 3.7}
set vdd_west {4.1 4.6}
set pcas_spine {5.14 5.54}

# east column and X spine
set vdd_east {65.0 65.5}
set x_spine {66.85 67.15}

# cascode rows
set pitch 4.2
set units 10
set array_west 5.8
set row_y {43.7 55.2 67.6 79.1}
set mirror_y 92.2
set mirror_x [expr {$array_west + $units * $pitch / 2.0}]

# NMOS section
set sink_y 8.5
set csc_y 25.4
set stack_x 57.4
set follow_x 5.34
set follow_y 32.0
set res_bottom 3.85
set res_x {39.7 41.9 44.1 46.3}

proc unit_x {index} {
    global array_west pitch
    return [expr {$array_west + $pitch / 2.0 + $pitch * $index}]
}

# rows 1 and 4 start with the input side and rows 2 and 3 with the output side, so both share one centroid
proc unit_side {row index} {
    global units
    if {$index == 0 || $index == $units - 1} {return dummy}
    set odd [expr {$index % 2}]
    if {$row == 0 || $row == 3} {
        return [expr {$odd ? "in" : "out"}]
    }
    return [expr {$odd ? "out" : "in"}]
}

# rails and substrate ring
rect metal1 0 0 $width 2.0
rect metal1 0 [expr {$height - 2.0}] $width $height
set ring_in 0.75
tap_strip psubdiff psubdiffcont 0.15 0.15 [expr {$width - 0.15}] $ring_in
tap_strip psubdiff psubdiffcont 0.15 [expr {$height - $ring_in}] [expr {$width - 0.15}] [expr {$height - 0.15}]
tap_strip psubdiff psubdiffcont 0.15 0.15 $ring_in [expr {$height - 0.15}]
tap_strip psubdiff psubdiffcont [expr {$width - $ring_in}] 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]
rect mcon 0.8 0.365 [expr {$width - 0.8}] 0.535
foreach x {0.45 68.75} {
    rect metal1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$height - 2.3}]
    rect mcon [expr {$x - 0.085}] 0.8 [expr {$x + 0.085}] [expr {$height - 2.6}]
}

# n-well and its taps
set well_bottom 37.2
set well_top [expr {$height - 1.2}]
rect nwell 3.9 $well_bottom 65.7 $well_top
set tap_west [lindex $vdd_west 0]
set tap_east [lindex $vdd_east 1]
tap_strip nsubdiff nsubdiffcont $tap_west [expr {$height - 1.9}] $tap_east [expr {$height - 1.4}]
rect mcon 4.8 [expr {$height - 1.735}] 64.8 [expr {$height - 1.565}]
lassign $row_y row1 row2 row3 row4
foreach y [list 37.4 [expr {$row2 + 5.95}] [expr {$row4 + 5.75}]] {
    tap_strip nsubdiff nsubdiffcont $tap_west $y $tap_east [expr {$y + 0.5}]
}
foreach column [list $vdd_west $vdd_east] {
    lassign $column x1 x2
    tap_strip nsubdiff nsubdiffcont $x1 37.4 $x2 [expr {$height - 1.4}]
    set middle [expr {($x1 + $x2) / 2.0}]
    rect mcon [expr {$middle - 0.085}] 38.2 [expr {$middle + 0.085}] [expr {$height - 2.2}]
    rect metal1 [expr {$x1 + 0.05}] 38.0 [expr {$x2 - 0.05}] [expr {$height - 1.0}]
}

# cascode rows, 8 units and a dummy at each end
# every stripe is contacted over its middle 2 um only, since li1 beside the gates loads M and X;
# X takes its bar there, M takes a short contact near the bottom end and min and mout near the
# top, so that no other bar runs within 3 um of X
set cascode {w 10 l 1.5 nf 2 guard 0 diffcov 20 viasrc 0 viadrn 0}
set cascode_dummy {w 10 l 1.5 nf 2 guard 0 viasrc 0 viadrn 0 viagate 0}
set last_active [unit_x [expr {$units - 2}]]
set m_offset -3.8
set min_offset 4.2
set mout_offset 3.4
set x_offset 0.0

foreach y $row_y row {0 1 2 3} {
    set in_units {}
    set out_units {}
    for {set index 0} {$index < $units} {incr index} {
        set x [unit_x $index]
        set side [unit_side $row $index]
        if {$side eq "dummy"} {
            place_centred cas_dummy_${row}_$index sky130_fd_pr__pfet_01v8_lvt $x $y {*}$cascode_dummy
            rect locali [expr {$x - 1.875}] [expr {$y + 5.0}] [expr {$x + 1.875}] [expr {$y + 5.405}]
            rect locali [expr {$x - 1.875}] [expr {$y - 5.405}] [expr {$x + 1.875}] [expr {$y - 5.0}]
            if {$index == 0} {
                rect locali [lindex $vdd_west 0] [expr {$y - 0.2}] [expr {$x - 1.705}] [expr {$y + 0.2}]
            } else {
                rect locali [expr {$x + 1.705}] [expr {$y - 0.2}] [lindex $vdd_east 1] [expr {$y + 0.2}]
            }
            continue
        }
        place_centred cas_${side}_${row}_$index sky130_fd_pr__pfet_01v8_lvt $x $y {*}$cascode
        foreach outer [list [expr {$x - 1.79}] [expr {$x + 1.79}]] {
            contact_run pdiffc $outer [expr {$y + 3.0}] [expr {$y + 4.6}]
        }
        if {$side eq "in"} {
            lappend in_units $x
            contact_run pdiffc $x [expr {$y - 4.6}] [expr {$y - 3.0}]
            stack_at [expr {$x - 1.79}] [expr {$y + $min_offset}]
            stack_at [expr {$x + 1.79}] [expr {$y + $min_offset}]
            stack_at $x [expr {$y + $m_offset}]
        } else {
            lappend out_units $x
            stack_at [expr {$x - 1.79}] [expr {$y + $mout_offset}]
            stack_at [expr {$x + 1.79}] [expr {$y + $mout_offset}]
            stack_at $x [expr {$y + $x_offset}]
        }
    }

    # row bars: M, min and mout run west, X east
    set east_in [tcl::mathfunc::max {*}$in_units]
    set west_out [tcl::mathfunc::min {*}$out_units]
    set y_m [expr {$y + $m_offset}]
    set y_min [expr {$y + $min_offset}]
    set y_mout [expr {$y + $mout_offset}]
    set y_x [expr {$y + $x_offset}]
    rect metal2 [lindex $m_spine 0] [expr {$y_m - 0.16}] [expr {$east_in + 0.18}] [expr {$y_m + 0.16}]
    rect metal2 [lindex $min_spine 0] [expr {$y_min - 0.16}] [expr {$east_in + 1.97}] [expr {$y_min + 0.16}]
    via1_at [expr {[lindex $min_spine 0] + 0.25}] $y_min
    set east_out [tcl::mathfunc::max {*}$out_units]
    rect metal2 [lindex $mout_spine 0] [expr {$y_mout - 0.16}] [expr {$east_out + 1.97}] [expr {$y_mout + 0.16}]
    via1_at [expr {[lindex $mout_spine 0] + 0.2}] $y_mout
    rect metal2 [expr {$west_out - 0.18}] [expr {$y_x - 0.07}] [lindex $x_spine 1] [expr {$y_x + 0.07}]
}

# cascode gate bars between the rows, joined on the west spine
# rows 2 and 3 keep separate bars with the n-well tap strip between them
set pad_east [expr {$last_active + 1.625}]
set spine_west [lindex $pcas_spine 0]
rect metal1 $spine_west [expr {$row1 - 5.435}] $pad_east [expr {$row1 - 5.205}]
rect metal1 $spine_west [expr {$row1 + 5.205}] $pad_east [expr {$row2 - 5.205}]
rect metal1 $spine_west [expr {$row2 + 5.205}] $pad_east [expr {$row2 + 5.435}]
rect metal1 $spine_west [expr {$row3 - 5.435}] $pad_east [expr {$row3 - 5.205}]
rect metal1 $spine_west [expr {$row3 + 5.205}] $pad_east [expr {$row4 - 5.205}]
rect metal1 $spine_west [expr {$row4 + 5.205}] $pad_east [expr {$row4 + 5.435}]
rect metal1 $spine_west [expr {$follow_y + 2.9}] [lindex $pcas_spine 1] [expr {$row4 + 5.435}]

# mirror, one row of 16 fingers in pairs with a dummy finger at each end
# only bottom gate contacts, so the VDD stripes can rise straight into the rail
place_centred mirror sky130_fd_pr__pfet_01v8_lvt $mirror_x $mirror_y w 12 l 1 nf 18 guard 0 topc 0
set stripe_west [expr {$mirror_x - 11.61}]
for {set stripe 0} {$stripe <= 18} {incr stripe} {
    set x [expr {$stripe_west + 1.29 * $stripe}]
    if {$stripe % 2 || $stripe == 0 || $stripe == 18} {
        rect metal1 [expr {$x - 0.115}] [expr {$mirror_y + 5.9}] [expr {$x + 0.115}] [expr {$height - 1.0}]
    } elseif {$stripe % 4 == 2} {
        via1_at $x [expr {$mirror_y - 2.5}]
        set min_east $x
    } else {
        via1_at $x [expr {$mirror_y + 2.5}]
        set mout_east $x
    }
}
rect metal2 [lindex $min_spine 0] [expr {$mirror_y - 2.66}] [expr {$min_east + 0.18}] [expr {$mirror_y - 2.34}]
via1_at [expr {[lindex $min_spine 0] + 0.25}] [expr {$mirror_y - 2.5}]
rect metal2 [lindex $mout_spine 0] [expr {$mirror_y + 2.34}] [expr {$mout_east + 0.18}] [expr {$mirror_y + 2.66}]
via1_at [expr {[lindex $mout_spine 0] + 0.2}] [expr {$mirror_y + 2.5}]

# mirror gates to M; the dummy fingers tie to their VDD stripes
set gate_y1 [expr {$mirror_y - 6.435}]
set gate_y2 [expr {$mirror_y - 6.205}]
rect metal1 [expr {$mirror_x - 10.155}] $gate_y1 [expr {$mirror_x + 10.155}] $gate_y2
via1_at $mirror_x [expr {$mirror_y - 6.5}]
rect metal2 [lindex $m_spine 0] [expr {$mirror_y - 6.66}] [expr {$mirror_x + 0.18}] [expr {$mirror_y - 6.34}]
foreach side {-1 1} {
    set outer [expr {$mirror_x + $side * 11.725}]
    set stripe_inner [expr {$mirror_x + $side * 11.495}]
    set pad_inner [expr {$mirror_x + $side * 10.485}]
    rect metal1 $outer $gate_y1 $pad_inner $gate_y2
    rect metal1 $outer $gate_y1 $stripe_inner [expr {$mirror_y - 6.0}]
}

# spines
rect metal2 [lindex $m_spine 0] 0 [lindex $m_spine 1] [expr {$mirror_y - 6.34}]
rect metal1 [lindex $min_spine 0] [expr {$row1 + $min_offset - 0.2}] [lindex $min_spine 1] [expr {$mirror_y - 2.3}]
rect metal1 [lindex $mout_spine 0] [expr {$row1 + $mout_offset - 0.2}] [lindex $mout_spine 1] [expr {$mirror_y + 2.7}]
set x_bar_y [expr {$csc_y + 4.2}]
rect metal2 [lindex $x_spine 0] [expr {$x_bar_y - 0.07}] [lindex $x_spine 1] [expr {$row4 + $x_offset + 0.07}]

# Y and X sinks (A B B A) under their cascodes, dummies at the ends
# sinks drain on the outer stripes so each joins the cascode source straight above it
set sink_a {w 10 l 1 nf 2 guard 0 topc 0 viasrc 0}
set sink_b {w 10 l 1 nf 4 guard 0 topc 0 viasrc 0}
set csc_half 7.5
set csc_a {w 15 l 1 nf 2 guard 0 topc 0 diffcov 67 viasrc 0 viadrn 0 viagate 0}
set csc_b {w 15 l 1 nf 4 guard 0 topc 0 diffcov 67 viasrc 0 viadrn 0 viagate 0}
set a_west [expr {$stack_x - 4.76}]
set a_east [expr {$stack_x + 4.76}]
set nfet sky130_fd_pr__nfet_01v8

place_centred sink_y_west $nfet $a_west $sink_y {*}$sink_a
place_centred sink_x $nfet $stack_x $sink_y {*}$sink_b
place_centred sink_y_east $nfet $a_east $sink_y {*}$sink_a
place_centred csc_y_west $nfet $a_west $csc_y {*}$csc_a
place_centred csc_x $nfet $stack_x $csc_y {*}$csc_b
place_centred csc_y_east $nfet $a_east $csc_y {*}$csc_a

foreach side {west east} x [list [expr {$stack_x - 7.585}] [expr {$stack_x + 7.585}]] {
    place_centred sink_dummy_$side $nfet $x $sink_y w 10 l 1 nf 1 guard 0 botc 0
    place_centred csc_dummy_$side $nfet $x $csc_y w 15 l 1 nf 1 guard 0 botc 0
    rect metal1 [expr {$x - 0.76}] 1.9 [expr {$x + 0.76}] [expr {$sink_y - 4.9}]
    rect metal1 [expr {$x - 0.76}] [expr {$sink_y + 4.9}] [expr {$x + 0.76}] [expr {$csc_y - $csc_half + 0.1}]
    rect metal1 [expr {$x - 0.76}] [expr {$csc_y + $csc_half - 0.1}] [expr {$x + 0.76}] [expr {$csc_y + $csc_half + 0.39}]
}

# sink gates on NS, bottom contacts
rect metal1 [expr {$a_west - 1.125}] [expr {$sink_y - 5.39}] [expr {$a_east + 1.125}] [expr {$sink_y - 5.16}]
via1_at $stack_x 2.9
rect metal1 [expr {$stack_x - 0.13}] 2.72 [expr {$stack_x + 0.13}] [expr {$sink_y - 5.16}]
rect metal2 [expr {$stack_x - 0.25}] 0 [expr {$stack_x + 0.25}] 3.03

# sink sources to their resistors
set srx_y 4.36
set sry_y 5.26
foreach x [list [expr {$stack_x - 1.29}] [expr {$stack_x + 1.29}]] {
    stack_at $x $srx_y
}
foreach x [list $a_west $a_east] {
    stack_at $x $sry_y
}

# each sink drain straight up into its cascode source
# the cascodes are contacted over their middle 10 um only, which halves the li1 on X and Y
foreach x [list [expr {$a_west - 1.29}] [expr {$a_west + 1.29}] [expr {$stack_x - 2.58}] $stack_x [expr {$stack_x + 2.58}] [expr {$a_east - 1.29}] [expr {$a_east + 1.29}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$sink_y + 4.9}] [expr {$x + 0.115}] [expr {$csc_y + 4.9}]
    rect mcon [expr {$x - 0.085}] [expr {$csc_y - 4.8}] [expr {$x + 0.085}] [expr {$csc_y + 4.8}]
}

# cascode gates on NC, li1 under the drain joins and the east dummy
set nc_x 66.3
rect locali [expr {$a_west - 1.145}] [expr {$csc_y - $csc_half - 0.36}] [expr {$nc_x + 0.1}] [expr {$csc_y - $csc_half - 0.19}]
stack_at $nc_x [expr {$csc_y - $csc_half - 0.275}]
rect metal2 [expr {$nc_x - 0.25}] 0 [expr {$nc_x + 0.25}] [expr {$csc_y - $csc_half - 0.145}]

# cascode ties and outputs
foreach x [list [expr {$a_west - 1.29}] [expr {$a_west + 1.29}] [expr {$a_east - 1.29}] [expr {$a_east + 1.29}]] {
    via1_at $x [expr {$csc_y - 1.8}]
}
rect metal2 [expr {$a_west - 1.47}] [expr {$csc_y - 1.96}] [expr {$a_east + 1.47}] [expr {$csc_y - 1.64}]
foreach x [list [expr {$stack_x - 2.58}] $stack_x [expr {$stack_x + 2.58}]] {
    via1_at $x [expr {$csc_y + 0.8}]
}
rect metal2 [expr {$stack_x - 2.76}] [expr {$csc_y + 0.64}] [expr {$stack_x + 2.76}] [expr {$csc_y + 0.96}]
set y_bar_y [expr {$csc_y - 4.4}]
stack_at $a_west $y_bar_y
stack_at $a_east $y_bar_y
rect metal2 [lindex $y_route 0] [expr {$y_bar_y - 0.16}] [expr {$a_east + 0.18}] [expr {$y_bar_y + 0.16}]
rect metal2 [lindex $y_route 0] 0 [lindex $y_route 1] [expr {$y_bar_y + 0.16}]
stack_at [expr {$stack_x - 1.29}] $x_bar_y
stack_at [expr {$stack_x + 1.29}] $x_bar_y
rect metal2 [expr {$stack_x - 1.47}] [expr {$x_bar_y - 0.07}] $width [expr {$x_bar_y + 0.07}]

# degeneration resistors, dummy Ry Rx dummy
set res {l 10.6 guard 0}
set res_y [expr {$res_bottom + 7.38}]
foreach name {res_dummy_west deg_y deg_x res_dummy_east} x $res_x {
    place_centred $name sky130_fd_pr__res_high_po_1p41 $x $res_y {*}$res
}
lassign $res_x dummy_west_x ry_x rx_x dummy_east_x
foreach x [list $dummy_west_x $dummy_east_x] {
    rect metal1 [expr {$x - 0.655}] 1.9 [expr {$x + 0.655}] 4.0
}
via1_at $ry_x $sry_y
via1_at $rx_x $srx_y
rect metal2 [expr {$rx_x - 0.18}] [expr {$srx_y - 0.16}] [expr {$stack_x + 1.47}] [expr {$srx_y + 0.16}]
rect metal2 [expr {$ry_x - 0.18}] [expr {$sry_y - 0.16}] [expr {$a_east + 0.18}] [expr {$sry_y + 0.16}]
rect metal1 38.9 [expr {$res_y + 5.37}] [expr {$dummy_east_x + 0.655}] [expr {$res_y + 7.35}]
rect metal1 38.9 1.9 39.4 [expr {$res_y + 7.35}]

# substrate tap beside the stack, so every sink lies within 15 um of one
set tap_x [expr {$stack_x - 9.35}]
tap_strip psubdiff psubdiffcont [expr {$tap_x - 0.25}] 0.75 [expr {$tap_x + 0.25}] [expr {$csc_y + 10.0}]
rect mcon [expr {$tap_x - 0.085}] 1.0 [expr {$tap_x + 0.085}] [expr {$csc_y + 9.7}]
rect metal1 [expr {$tap_x - 0.2}] 0 [expr {$tap_x + 0.2}] [expr {$csc_y + 10.0}]

# cascode gate follower, its sink and degeneration
# the sink sits one stripe east of the follower, so its west drain rises straight into the
# follower's middle stripe and PC keeps its place under the gate bar
set cas_sink_x [expr {$follow_x + 1.29}]
place_centred cas_sink $nfet $cas_sink_x $sink_y w 10 l 1 nf 4 guard 0 topc 0
rect metal1 [expr {$cas_sink_x - 2.415}] [expr {$sink_y - 5.39}] [expr {$cas_sink_x + 2.415}] [expr {$sink_y - 5.16}]
via1_at $follow_x 2.9
rect metal1 [expr {$follow_x - 0.13}] 2.72 [expr {$follow_x + 0.13}] [expr {$sink_y - 5.16}]
rect metal2 [expr {$follow_x - 0.25}] 0 [expr {$follow_x + 0.25}] 3.03

# sources on the outer and middle stripes, to the resistor's west head
set deg_west 11.5
place_turned cas_deg sky130_fd_pr__res_high_po_1p41 [expr {$deg_west + 6.38}] 3.5 l 10.6 guard 0
rect metal1 [expr {$deg_west + 11.7}] 1.9 [expr {$deg_west + 13.7}] 3.0
via1_at $deg_west 3.76
foreach offset {-2.58 0 2.58} {
    via1_at [expr {$cas_sink_x + $offset}] 3.76
}
rect metal2 [expr {$cas_sink_x - 2.76}] 3.6 [expr {$deg_west + 0.18}] 3.92

# drains joined on metal2, the west one up to the follower
foreach offset {-1.29 1.29} {
    via1_at [expr {$cas_sink_x + $offset}] 12.5
}
rect metal2 [expr {$cas_sink_x - 1.47}] 12.34 [expr {$cas_sink_x + 1.47}] 12.66
rect metal1 [expr {$follow_x - 0.15}] [expr {$sink_y + 4.9}] [expr {$follow_x + 0.15}] [expr {$follow_y - 2.9}]

# follower stripes: VDD on the second and fourth, pcas on the rest
place_centred cas_follow sky130_fd_pr__nfet_03v3_nvt $follow_x $follow_y w 6 l 0.7 nf 4 guard 0 viagate 0
set follow_west [expr {$follow_x - 0.99}]
set follow_east [expr {$follow_x + 0.99}]
rect metal1 [expr {$follow_west - 0.2}] [expr {$follow_y + 2.9}] [expr {$follow_west + 0.2}] 38.1
via1_at $follow_west 33.0
via1_at $follow_east 33.0
rect metal2 [expr {$follow_west - 0.18}] 32.84 [expr {$follow_east + 0.18}] 33.16
foreach offset {-1.98 0 1.98} {
    via1_at [expr {$follow_x + $offset}] 31.0
}
rect metal2 [expr {$follow_x - 2.16}] 30.84 [expr {$follow_x + 2.16}] 31.16

# gates to M
rect locali 2.25 [expr {$follow_y - 3.36}] [expr {$follow_x + 1.815}] [expr {$follow_y - 3.19}]
stack_at 2.4 [expr {$follow_y - 3.275}]
rect metal2 [lindex $m_spine 0] [expr {$follow_y - 3.435}] 2.58 [expr {$follow_y - 3.115}]

# ports, in the order of the subcircuit
pin M metal2 [lindex $m_spine 0] 0 [lindex $m_spine 1] 1.0
pin X metal2 [expr {$width - 1.0}] [expr {$x_bar_y - 0.25}] $width [expr {$x_bar_y + 0.25}]
pin Y metal2 [lindex $y_route 0] 0 [lindex $y_route 1] 1.0
pin PC metal2 [expr {$follow_x - 0.25}] 0 [expr {$follow_x + 0.25}] 1.0
pin NS metal2 [expr {$stack_x - 0.25}] 0 [expr {$stack_x + 0.25}] 1.0
pin NC metal2 [expr {$nc_x - 0.25}] 0 [expr {$nc_x + 0.25}] 1.0
pin VDD metal1 0 [expr {$height - 2.0}] $width $height
pin VSS metal1 6.0 0 [expr {$stack_x - 1.0}] 2.0
