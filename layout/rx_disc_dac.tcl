# rx_disc_dac: threshold DAC with its reference, steering switches and code inverters

# sizes
set unit_w 4
set unit_l 2
set rt_l 16.49
set cap_w 10
set cap_l 20
set ref_w 4.56
set ref_l 1
set ref_res_l 21.5
set bn_w 1
set bn_l 4
set bn_nf 4
set switch_w 2
set switch_l 0.15
# bit, devices a side, device width: xs3 and xs4 are split into 2 um devices to keep the row low
set switch_sizes {4 4 2  3 2 2  2 1 2  1 1 1  0 1 0.5}
set inv_n_w 0.5
set inv_p_w 1
set inv_l 0.15

# outline
set width 52.0
set rail 2.0

# own drawing steps

array set dac_cells {}

# a kit device with its lower-left corner at the origin
# returns its size and its contacts' centre, both from that corner; repeats reuse the generated cell
proc dac_device {name type args} {
    global dac_cells
    set key [list $type {*}$args]
    box 0 0 0 0
    if {[info exists dac_cells($key)]} {
        getcell [lindex $dac_cells($key) 0]
        identify $name
        select clear
        dac_at $name 0 0
        return [lrange $dac_cells($key) 1 end]
    }
    set parent [cellname list self]
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    select area pdiffc,ndiffc,xpolycontact
    lassign [select bbox] c1 d1 c2 d2
    select clear
    load $parent
    set result [list [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]] \
        [um [expr {($c1 + $c2) / 2.0 - $x1}]] [um [expr {($d1 + $d2) / 2.0 - $y1}]]]
    set dac_cells($key) [list $def {*}$result]
    dac_at $name 0 0
    return $result
}

# move an instance's lower-left corner to x y
proc dac_at {name x y} {
    select cell $name
    move to [grid $x] [grid $y]
    select clear
}

# a kit device with its contacts centred on x y
proc dac_centred {name type x y args} {
    lassign [dac_device $name $type {*}$args] w h cx cy
    dac_at $name [expr {$x - $cx}] [expr {$y - $cy}]
}

proc dac_box {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# metal1 to metal2 at x y, pads stretched along the strip (vertical) or the track (horizontal)
proc dac_via1 {x y {along vertical}} {
    if {$along eq "vertical"} {
        dac_box metal1 $x $y 0.26 0.36
        dac_box metal2 $x $y 0.26 0.36
    } else {
        dac_box metal1 $x $y 0.36 0.26
        dac_box metal2 $x $y 0.36 0.26
    }
    dac_box via1 $x $y 0.26 0.26
}

# metal2 to metal3 at x y
proc dac_via2 {x y {along horizontal}} {
    if {$along eq "horizontal"} {
        dac_box metal2 $x $y 0.38 0.28
    } else {
        dac_box metal2 $x $y 0.28 0.38
    }
    dac_box metal3 $x $y 0.34 0.34
    dac_box via2 $x $y 0.28 0.28
}

# metal1 to metal3 on a strip
proc dac_stack {x y} {
    dac_box metal1 $x $y 0.26 0.36
    dac_box metal2 $x $y 0.38 0.28
    dac_box via1 $x $y 0.26 0.26
    dac_box metal3 $x $y 0.34 0.34
    dac_box via2 $x $y 0.28 0.28
}

# wires of a given width between two centre points on one axis
proc dac_wire {layer x1 y1 x2 y2 {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# horizontal tap strip with its contacts up to metal1
proc dac_tap {tap contact x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $tap $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
    via mcon [expr {$x1 + 0.4}] [expr {$middle - 0.085}] [expr {$x2 - 0.4}] [expr {$middle + 0.085}]
}

# rails
rect metal1 0 0 $width $rail

# ZT decoupling gate, two 10/20 fingers, gate contacts on top only so the sources drop to the rail
# the bottom row's guard rings run under the VSS rail
set south 0.2
lassign [dac_device cap sky130_fd_pr__nfet_01v8 w $cap_w l $cap_l nf 2 guard 1 botc 0] cap_wd cap_ht cap_cx cap_cy
dac_at cap 0 $south
set cap_x $cap_cx
set cap_y [expr {$south + $cap_cy}]
set cap_top [expr {$south + $cap_ht}]
set cap_pitch [expr {$cap_l + 0.29}]
set cap_gate [expr {$cap_y + $cap_w / 2.0 + 0.275}]
rect metal1 [expr {$cap_x - $cap_pitch + 0.165}] [expr {$cap_gate - 0.115}] \
    [expr {$cap_x + $cap_pitch - 0.165}] [expr {$cap_gate + 0.115}]
ring_tie cap bottom
ring_tie cap top
foreach k {-1 0 1} {
    set x [expr {$cap_x + $k * $cap_pitch}]
    rect metal1 [expr {$x - 0.115}] $south [expr {$x + 0.115}] [expr {$cap_y - 4.9}]
}

# R_t row over the capacitor: D u1 u5 u4 u3 u2 D, so both of R_t's ends sit at the west
set rt_pitch 6.21
lassign [dac_device rt sky130_fd_pr__res_high_po_5p73 l $rt_l nx 7 guard 1] rt_wd rt_ht rt_cx rt_cy
dac_at rt 0 $cap_top
set rt_x $rt_cx
set rt_y [expr {$cap_top + $rt_cy}]
set rt_top [expr {$cap_top + $rt_ht}]
set pad_top_y1 [expr {$rt_y + $rt_l / 2 + 0.14}]
set pad_top_y2 [expr {$rt_y + $rt_l / 2 + 2.185}]
set pad_bot_y1 [expr {$rt_y - $rt_l / 2 - 2.185}]
set pad_bot_y2 [expr {$rt_y - $rt_l / 2 - 0.14}]

proc rt_pad {k} {
    global rt_x rt_pitch
    set x1 [expr {$rt_x - 21.475 + $k * $rt_pitch}]
    return [list $x1 [expr {$x1 + 5.69}]]
}

# rings to VSS, joined to the capacitor's ring
ring_tie rt left
ring_tie rt right
ring_tie rt bottom
rect metal1 20.0 [expr {$cap_top - 0.38}] 22.0 [expr {$cap_top + 0.38}]

# dummies, both ends to the ring
set ring_west 0.265
set ring_east [expr {$rt_wd - 0.265}]
lassign [rt_pad 0] a1 a2
rect metal1 [expr {$ring_west - 0.115}] $pad_top_y1 $a1 $pad_top_y2
rect metal1 [expr {$ring_west - 0.115}] $pad_bot_y1 $a1 $pad_bot_y2
lassign [rt_pad 6] a1 a2
rect metal1 $a2 $pad_top_y1 [expr {$ring_east + 0.115}] $pad_top_y2
rect metal1 $a2 $pad_bot_y1 [expr {$ring_east + 0.115}] $pad_bot_y2

# rt4 on top between u5 and u4, rt3 below between u4 and u3, rt2 on top between u3 and u2
foreach {k side} {2 top 3 bottom 4 top} {
    lassign [rt_pad $k] a1 a2
    lassign [rt_pad [expr {$k + 1}]] b1 b2
    if {$side eq "top"} {
        rect metal1 $a2 $pad_top_y1 $b1 $pad_top_y2
    } else {
        rect metal1 $a2 $pad_bot_y1 $b1 $pad_bot_y2
    }
}

# rt1 under the row from u1 to u2, in metal2
set rt1_y [expr {$pad_bot_y1 + 0.5}]
lassign [rt_pad 1] u1_x1 u1_x2
lassign [rt_pad 5] u2_x1 u2_x2
foreach x [list [expr {$u1_x1 + 1.0}] [expr {$u1_x1 + 2.0}] [expr {$u2_x2 - 2.0}] [expr {$u2_x2 - 1.0}]] {
    dac_via1 $x $rt1_y horizontal
}
dac_wire metal2 [expr {$u1_x1 + 1.0}] $rt1_y [expr {$u2_x2 - 1.0}] $rt1_y 0.4

# west channel: ZB in metal3, ZT in metal2
set zb_x 1.0
set zt_x 2.3

# ZB from u5's bottom end
lassign [rt_pad 2] u5_x1 u5_x2
set zb_low [expr {$pad_bot_y2 - 0.55}]
foreach x [list [expr {$u5_x1 + 1.5}] [expr {$u5_x1 + 2.5}] [expr {$u5_x1 + 3.5}]] {
    dac_stack $x $zb_low
}
dac_wire metal3 $zb_x $zb_low [expr {$u5_x1 + 3.5}] $zb_low 0.4

# ZT from u1's top end, down to the capacitor's gate
set zt_rt [expr {$pad_top_y1 + 0.6}]
foreach x [list [expr {$u1_x1 + 1.0}] [expr {$u1_x1 + 2.0}] [expr {$u1_x1 + 3.0}]] {
    dac_via1 $x $zt_rt horizontal
}
dac_wire metal2 $zt_x $zt_rt [expr {$u1_x1 + 3.0}] $zt_rt 0.4
dac_via1 $zt_x $cap_gate horizontal

# reference resistors along the east edge, VSS ends at the bottom
lassign [dac_device rr sky130_fd_pr__res_high_po_0p35 l $ref_res_l nx 3 guard 1] rr_wd rr_ht rr_cx rr_cy
set rr_x1 [expr {$width - $rr_wd}]
dac_at rr $rr_x1 $south
set rr_x [expr {$rr_x1 + $rr_cx}]
set rr_y [expr {$south + $rr_cy}]
set rr_top [expr {$south + $rr_ht}]
ring_tie rr bottom 0.4
ring_tie rr right 1.0
foreach k {-1 0 1} {
    set x [expr {$rr_x + 0.83 * $k}]
    rect metal1 [expr {$x - 0.125}] 1.9 [expr {$x + 0.125}] [expr {$rr_y - 10.7}]
}

# BN diode, turned upright between the capacitor and the resistors
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 bnd w $bn_w l $bn_l nf $bn_nf guard 1
select cell bnd
clockwise 90
lassign [bounds bnd] x1 y1 x2 y2
# its gate pads run the whole height, so it stands clear of the VSS rail
dac_at bnd [expr {$rr_x1 - 0.28 - ($x2 - $x1)}] 1.3
lassign [center bnd] bn_x bn_y
ring_tie bnd bottom 0.4
set bn_pitch [expr {$bn_l + 0.29}]

# gates along the east side, drains tied to them, sources down a metal2 spine
set bn_gate [expr {$bn_x + 0.775}]
rect metal1 [expr {$bn_gate - 0.115}] [expr {$bn_y - 8.415}] [expr {$bn_gate + 0.115}] [expr {$bn_y + 8.415}]
foreach k {-1 1} {
    set y [expr {$bn_y + $k * $bn_pitch}]
    rect metal1 [expr {$bn_x + 0.4}] [expr {$y - 0.115}] [expr {$bn_gate + 0.115}] [expr {$y + 0.115}]
}
foreach k {-2 0 2} {
    dac_via1 $bn_x [expr {$bn_y + $k * $bn_pitch}] horizontal
}
dac_wire metal2 $bn_x [expr {$bn_y - 2 * $bn_pitch}] $bn_x [expr {$bn_y + 2 * $bn_pitch}]
rect metal1 [expr {$bn_x - 0.5}] 1.9 [expr {$bn_x + 0.5}] [expr {$bn_y - 2 * $bn_pitch}]

# reference devices over the resistors, gate contacts on top
# xrf1 and xrf2 share their drain strip, xrf3 stands alone
set rf_y1 [expr {$rr_top + 0.08}]
lassign [dac_device rf2 sky130_fd_pr__nfet_01v8 w $ref_w l $ref_l nf 2 guard 1 botc 0] rf2_wd rf2_ht rf2_cx rf2_cy
lassign [dac_device rf1 sky130_fd_pr__nfet_01v8 w $ref_w l $ref_l nf 1 guard 1 botc 0] rf1_wd rf1_ht rf1_cx rf1_cy
set rf1_x1 [expr {$width - $rf1_wd}]
set rf2_x1 [expr {$rf1_x1 - $rf2_wd}]
dac_at rf2 $rf2_x1 $rf_y1
dac_at rf1 $rf1_x1 $rf_y1
set rf_y [expr {$rf_y1 + $rf2_cy}]
set rf_pitch [expr {$ref_l + 0.29}]
set rf2_x [expr {$rf2_x1 + $rf2_cx}]
set rf1_x [expr {$rf1_x1 + $rf1_cx}]
set rf_top [expr {$rf_y1 + $rf2_ht}]
ring_tie rf2 left 2.0
ring_tie rf1 right 2.0
set rt_ring_east [expr {$rt_wd - 0.265}]
rect metal1 [expr {$rt_ring_east - 0.115}] [expr {$rf_y - 0.5}] [expr {$rf2_x1 + 0.38}] [expr {$rf_y + 0.5}]

# rs1 and rs2 in two jogs under the reference devices, rs3 straight up
set rs_bottom [expr {$rr_y + 10.7}]
set rs1_x [expr {$rf2_x - $rf_pitch}]
set rs2_x [expr {$rf2_x + $rf_pitch}]
set rs3_x [expr {$rf1_x + $rf_pitch / 2.0}]
set diff_bottom [expr {$rf_y - $ref_w / 2.0}]
set jog1 [expr {$rr_top - 0.42}]
set jog2 [expr {$rr_top - 0.02}]
dac_wire metal1 [expr {$rr_x - 0.83}] $rs_bottom [expr {$rr_x - 0.83}] $jog1 0.25
dac_wire metal1 [expr {$rr_x - 0.83}] $jog1 $rs1_x $jog1 0.23
dac_wire metal1 $rs1_x $jog1 $rs1_x [expr {$diff_bottom + 0.2}] 0.23
dac_wire metal1 $rr_x $rs_bottom $rr_x $jog2 0.25
dac_wire metal1 $rr_x $jog2 $rs2_x $jog2 0.23
dac_wire metal1 $rs2_x $jog2 $rs2_x [expr {$diff_bottom + 0.2}] 0.23
rect metal1 [expr {$rr_x + 0.83 - 0.125}] $rs_bottom [expr {$rs3_x + 0.115}] [expr {$diff_bottom + 0.2}]

# PG on the reference drains
set pg_y [expr {$rf_y - 1.0}]
set pg_ref_x [expr {$rf1_x - $rf_pitch / 2.0}]
dac_via1 $rf2_x $pg_y
dac_via1 $pg_ref_x $pg_y
dac_wire metal2 $rf2_x $pg_y $pg_ref_x $pg_y

# BD on the reference gates
set bd_row [expr {$rf_y + $ref_w / 2.0 + 0.275}]
set bd_x [expr {$rf2_x1 + 0.21}]
rect metal1 [expr {$bd_x - 0.2}] [expr {$bd_row - 0.115}] [expr {$rs3_x + 0.1}] [expr {$bd_row + 0.115}]
dac_via1 $bd_x $bd_row horizontal
rect metal2 [expr {$bd_x - 0.2}] 0 [expr {$bd_x + 0.2}] [expr {$bd_row + 0.2}]

# BN and PG down to the south edge
set bn_pin_x $bn_gate
set pg_pin_x [expr {$bn_pin_x + 2.3}]
dac_via1 $bn_gate [expr {$bn_y + 8.0}]
dac_via1 $bn_gate [expr {$bn_y - 8.0}]
rect metal2 [expr {$bn_gate - 0.2}] 0 [expr {$bn_gate + 0.2}] [expr {$bn_y + 8.2}]
rect metal2 [expr {$pg_pin_x - 0.2}] 0 [expr {$pg_pin_x + 0.2}] [expr {$pg_y + 0.2}]

# current-unit array: three rows of the 4/2 finger in one n-well, dummies at the array's two ends
# pairs share a drain strip; a row's one odd finger sits at its open end
#   row 1: xcd1, 9 pairs, BN single (east)
#   row 2: PG single (west), 9 pairs
#   row 3: d0 single (west), 9 pairs, xcd2
set pairs(1) {PG d4 d2 PG d4 PG d3 d4 PG}
set pairs(2) {PG d4 d3 PG d1 PG d3 d4 PG}
set pairs(3) {PG d4 d3 PG d4 PG d2 d4 PG}

set unit_pitch [expr {$unit_l + 0.29}]
set row_pitch 5.2
set array_x 4.6
set array_mid [expr {$array_x + 10 * $unit_pitch}]
set well_bottom [expr {$rt_top + 0.1}]
set tap_low [expr {$well_bottom + 0.18}]
set row_y(1) [expr {$tap_low + 0.45 + 0.45 + $unit_w / 2.0}]
set row_y(2) [expr {$row_y(1) + $row_pitch}]
set row_y(3) [expr {$row_y(2) + $row_pitch}]
set tap_high [expr {$row_y(3) + $unit_w / 2.0 + 0.45}]
set tap_x1 3.8
set tap_x2 51.0
set vdd_x 3.95

dac_centred row1 sky130_fd_pr__pfet_01v8 $array_mid $row_y(1) w $unit_w l $unit_l nf 20 guard 0 botc 0
dac_centred row2 sky130_fd_pr__pfet_01v8 $array_mid $row_y(2) w $unit_w l $unit_l nf 19 guard 0
dac_centred row3 sky130_fd_pr__pfet_01v8 $array_mid $row_y(3) w $unit_w l $unit_l nf 20 guard 0 topc 0

# n-well taps below and above the array, on the VDD spine at the west end
dac_tap nsubdiff nsubdiffcont $tap_x1 $tap_low $tap_x2 [expr {$tap_low + 0.45}]
dac_tap nsubdiff nsubdiffcont $tap_x1 $tap_high $tap_x2 [expr {$tap_high + 0.45}]
foreach y [list [expr {$tap_low + 0.225}] [expr {$tap_high + 0.225}]] {
    rect metal1 [expr {$vdd_x - 0.2}] [expr {$y - 0.115}] [expr {$tap_x1 + 0.7}] [expr {$y + 0.115}]
}

# strip nets, west to east
proc unit_strip {row k} {
    global array_x unit_pitch
    if {$row == 2} {
        return [expr {$array_x + $unit_pitch / 2.0 + $k * $unit_pitch}]
    }
    return [expr {$array_x + $k * $unit_pitch}]
}
for {set row 1} {$row <= 3} {incr row} {
    set count [expr {$row == 2 ? 19 : 20}]
    for {set k 0} {$k <= $count} {incr k} {
        if {$k % 2 == 1 || ($row == 1 && $k == 0) || ($row == 3 && $k == 20)} {
            set net VDD
        } elseif {$k == 0} {
            set net [expr {$row == 2 ? "PG" : "d0"}]
        } elseif {$row == 1 && $k == 20} {
            set net BN
        } else {
            set net [lindex $pairs($row) [expr {$k / 2 - 1}]]
        }
        lappend strips($row,$net) [unit_strip $row $k]
    }
}

# metal2 tracks over each row, one per net
set track_offset(VDD) -1.65
set track_offset(PG) -0.99
set track_offset(d4) -0.33
set track_offset(d3) 0.33
set track_offset(d2) 0.99
set track_offset(d1) 0.99
set track_offset(BN) 1.65
set track_offset(d0) 1.65

# metal3 risers, each between two strips: d nets up to the switches, PG and BN down to the reference
set riser(d4) 12.0425
set riser(d3) 23.4925
set riser(d2) 31.5075
set riser(d1) 37.2325
set riser(d0) 42.9575
set riser(BN) $bn_gate
set riser(PG) 48.6

for {set row 1} {$row <= 3} {incr row} {
    foreach net {VDD PG d4 d3 d2 d1 d0 BN} {
        if {![info exists strips($row,$net)]} {continue}
        set y [expr {$row_y($row) + $track_offset($net)}]
        set xs $strips($row,$net)
        foreach x $xs {
            dac_via1 $x $y
        }
        if {$net eq "VDD"} {
            lappend xs $vdd_x
            dac_via1 $vdd_x $y
        } else {
            lappend xs $riser($net)
            dac_via2 $riser($net) $y
            lappend riser_y($net) $y
        }
        set xs [lsort -real $xs]
        dac_wire metal2 [lindex $xs 0] $y [lindex $xs end] $y
    }
}

# gate straps between the rows, each dummy's gate to its outer VDD strip
set pad_low 2.205
set pad_high [expr {$row_pitch - $pad_low}]
set strap_y(1) [expr {$row_y(1) + ($pad_low + $pad_high) / 2.0}]
set strap_y(2) [expr {$row_y(2) + ($pad_low + $pad_high) / 2.0}]
rect metal1 [expr {$array_x + $unit_pitch + 0.165}] [expr {$row_y(1) + $pad_low}] \
    [expr {$array_x + 19 * $unit_pitch + 2.125}] [expr {$row_y(1) + $pad_high}]
rect metal1 [expr {$array_x + 0.165}] [expr {$row_y(2) + $pad_low}] \
    [expr {$array_x + 18 * $unit_pitch + 2.125}] [expr {$row_y(2) + $pad_high}]
rect metal1 [expr {$array_x + 0.165}] [expr {$row_y(2) + $pad_low}] \
    [expr {[unit_strip 2 19] - 0.165}] [expr {$row_y(2) + $pad_low + 0.23}]
rect metal1 [expr {$array_x - 0.115}] [expr {$row_y(1) + 1.9}] [expr {$array_x + 0.3}] [expr {$row_y(1) + $pad_low + 0.23}]
set east_strip [unit_strip 3 20]
rect metal1 [expr {$east_strip - 0.3}] [expr {$row_y(3) - $pad_low - 0.23}] [expr {$east_strip + 0.115}] [expr {$row_y(3) - 1.4}]

# straps to the PG riser; the upper strap stops short of the dummy, so it jogs in metal2
dac_via1 $riser(PG) $strap_y(1) horizontal
dac_via2 $riser(PG) $strap_y(1)
set strap_join [expr {$array_x + 18 * $unit_pitch + 1.4}]
dac_via1 $strap_join $strap_y(2) horizontal
dac_wire metal2 $strap_join $strap_y(2) $riser(PG) $strap_y(2) 0.28
dac_via2 $riser(PG) $strap_y(2)
lappend riser_y(PG) $strap_y(1) $strap_y(2)

# PG riser down to the reference drains, BN riser down to the diode's gate line
dac_via2 $riser(PG) $pg_y
lappend riser_y(PG) $pg_y
dac_via2 $riser(BN) [expr {$bn_y + 7.2}] vertical
lappend riser_y(BN) [expr {$bn_y + 7.2}]

# n-well over the array and the switches
set switch_well_top [expr {$tap_high + 0.45 + 0.35 + $switch_w + 0.32 + 0.3}]
rect nwell [expr {$tap_x1 - 0.25}] $well_bottom [expr {$tap_x2 + 0.25}] $switch_well_top

# switches: one row of 2/0.15 devices, top-aligned, gate contacts on top
# left strips to ZB (b devices) or ZT (t devices) on metal3 tracks, right strips to dN in metal2
set switch_bottom [expr {$tap_high + 0.45 + 0.35}]
set switch_gate [expr {$switch_bottom + $switch_w + 0.32}]
set d_line [expr {$tap_high + 0.9}]
set zb_track [expr {$d_line + 0.7}]
set zt_track [expr {$zb_track + 0.7}]

# inverters above, n-fets on a VSS tap strip, p-fets under the VDD rail
set vss_tap [expr {$switch_well_top + 0.19}]
set inv_n_y [expr {$vss_tap + 0.45 + 0.33 + $inv_n_w / 2.0}]
set inv_gate [expr {$inv_n_y + $inv_n_w / 2.0 + 0.275}]
set inv_p_y [expr {$inv_gate + 0.905 + 0.17 + 0.085 + 0.06}]
set top_rail_y [expr {ceil(($inv_p_y + $inv_p_w / 2.0 + 0.15) * 10.0) / 10.0}]
set height [expr {$top_rail_y + $rail}]

set device_pitch 1.7
set slot_gap 2.2
set x 5.6
set z_east(ZB) 0
set z_east(ZT) 0
foreach {bit count sw} $switch_sizes {
    set d_points {}
    foreach side {b t} {
        set pads {}
        for {set k 0} {$k < $count} {incr k} {
            dac_centred sw${bit}${side}$k sky130_fd_pr__pfet_01v8 $x [expr {$switch_gate - 0.32 - $sw / 2.0}] w $sw l $switch_l nf 1 guard 0 botc 0
            set z [expr {$side eq "b" ? "ZB" : "ZT"}]
            set track [expr {$side eq "b" ? $zb_track : $zt_track}]
            dac_stack [expr {$x - 0.22}] $track
            set z_east($z) [expr {max($z_east($z), $x - 0.22)}]
            rect metal1 [expr {$x - 0.335}] [expr {$track - 0.2}] [expr {$x - 0.105}] [expr {$switch_gate - 0.32 - $sw / 2.0}]
            dac_via1 [expr {$x + 0.22}] $d_line
            rect metal1 [expr {$x + 0.105}] $d_line [expr {$x + 0.335}] [expr {$switch_gate - 0.32 - $sw / 2.0}]
            lappend d_points [expr {$x + 0.22}]
            lappend pads $x
            set x [expr {$x + $device_pitch}]
        }
        rect metal1 [expr {[lindex $pads 0] - 0.145}] [expr {$switch_gate - 0.115}] \
            [expr {[lindex $pads end] + 0.145}] [expr {$switch_gate + 0.115}]
        set column($bit,$side) [expr {[lindex $pads [expr {$side eq "b" ? "end" : 0}]] + 0.22}]
    }
    lappend d_points $riser(d$bit)
    set d_points [lsort -real $d_points]
    dac_wire metal2 [lindex $d_points 0] $d_line [lindex $d_points end] $d_line
    dac_via2 $riser(d$bit) $d_line
    lappend riser_y(d$bit) $d_line
    set x [expr {$x + $slot_gap}]
}

# ZB and ZT tracks from the west channel
dac_wire metal3 $zb_x $zb_track $z_east(ZB) $zb_track 0.4
dac_wire metal3 $zt_x $zt_track $z_east(ZT) $zt_track 0.4
dac_wire metal3 $zb_x $zb_low $zb_x $zb_track 0.4
dac_wire metal2 $zt_x $cap_gate $zt_x $zt_track 0.4
dac_via2 $zt_x $zt_track vertical

# risers
foreach net [array names riser_y] {
    set ys [lsort -real $riser_y($net)]
    dac_wire metal3 $riser($net) [lindex $ys 0] $riser($net) [lindex $ys end] 0.4
}

# code inverters, two per bit: A (THR to tb) over the t switches, B (tb to t) over the b switches
# each column's drain strip sits right over its switches' gate strap, so the output drops straight down
set first_column $column(4,b)
set last_column $column(0,t)
foreach bit {4 3 2 1 0} {
    foreach side {b t} {
        set col $column($bit,$side)
        dac_centred inv${bit}${side}n sky130_fd_pr__nfet_01v8 $col $inv_n_y w $inv_n_w l $inv_l nf 1 guard 0 botc 0
        dac_centred inv${bit}${side}p sky130_fd_pr__pfet_01v8 $col $inv_p_y w $inv_p_w l $inv_l nf 1 guard 0 topc 0

        # gate: both contacts joined in poly and metal1, input on a jog to the east
        rect poly [expr {$col - 0.165}] [expr {$inv_gate + 0.1}] [expr {$col + 0.165}] [expr {$inv_gate + 0.3}]
        rect metal1 [expr {$col - 0.145}] [expr {$inv_gate - 0.115}] [expr {$col + 0.145}] [expr {$inv_gate + 0.515}]
        rect metal1 [expr {$col - 0.145}] [expr {$inv_gate - 0.115}] [expr {$col + 0.93}] [expr {$inv_gate + 0.185}]
        set in_y [expr {$inv_gate + 0.035}]
        dac_via1 [expr {$col + 0.75}] $in_y horizontal

        # output from both drains down to the switch gates
        set out [expr {$col - 0.22}]
        dac_via1 $out $inv_n_y
        dac_via1 $out $inv_p_y
        dac_via1 $out $switch_gate horizontal
        dac_wire metal2 $out $switch_gate $out $inv_p_y 0.26

        # sources to the VSS strip and the VDD rail
        rect metal1 [expr {$col + 0.105}] [expr {$vss_tap + 0.3}] [expr {$col + 0.335}] $inv_n_y
        rect metal1 [expr {$col + 0.105}] $inv_p_y [expr {$col + 0.335}] [expr {$top_rail_y + 0.2}]
    }

    # A's output into B's gate, THR into A's gate from the north edge
    set col_a $column($bit,t)
    set col_b $column($bit,b)
    dac_wire metal2 [expr {$col_b + 0.75}] $in_y [expr {$col_a - 0.22}] $in_y 0.26
    set thr_x($bit) [expr {$col_a + 0.75}]
    rect metal2 [expr {$thr_x($bit) - 0.2}] [expr {$in_y - 0.13}] [expr {$thr_x($bit) + 0.2}] $height
}

# VSS strip under the n-fets, fed up the east edge
set vss_x1 [expr {$first_column - 1.0}]
dac_tap psubdiff psubdiffcont $vss_x1 $vss_tap [expr {$width - 0.6}] [expr {$vss_tap + 0.45}]
rect metal1 $vss_x1 [expr {$vss_tap + 0.075}] $width [expr {$vss_tap + 0.375}]
rect metal1 [expr {$width - 0.4}] 0 $width [expr {$vss_tap + 0.375}]

# n-well and tap under the VDD rail for the p-fets
rect nwell [expr {$first_column - 1.0}] [expr {$inv_p_y - 1.0}] [expr {$last_column + 1.2}] [expr {$top_rail_y + 0.95}]
dac_tap nsubdiff nsubdiffcont [expr {$first_column - 0.7}] [expr {$top_rail_y + 0.25}] [expr {$last_column + 0.9}] [expr {$top_rail_y + 0.7}]

# VDD spine on the west, from the array's taps to the rail
rect metal1 [expr {$vdd_x - 0.2}] [expr {$tap_low + 0.1}] [expr {$vdd_x + 0.2}] $top_rail_y

# supply rails
rect metal1 0 $top_rail_y $width $height

# ports, in the subcircuit's order
set zt_pin_y 40.0
set zb_pin_y 44.0
pin ZT metal2 0 [expr {$zt_pin_y - 0.25}] [expr {$zt_x + 0.2}] [expr {$zt_pin_y + 0.25}]
dac_via2 $zb_x $zb_pin_y
pin ZB metal2 0 [expr {$zb_pin_y - 0.25}] [expr {$zb_x + 0.4}] [expr {$zb_pin_y + 0.25}]
foreach bit {4 3 2 1 0} {
    pin THR$bit metal2 [expr {$thr_x($bit) - 0.2}] [expr {$height - 1.0}] [expr {$thr_x($bit) + 0.2}] $height
}
pin PG metal2 [expr {$pg_pin_x - 0.2}] 0 [expr {$pg_pin_x + 0.2}] 1.0
pin BN metal2 [expr {$bn_pin_x - 0.2}] 0 [expr {$bn_pin_x + 0.2}] 1.0
pin BD metal2 [expr {$bd_x - 0.2}] 0 [expr {$bd_x + 0.2}] 1.0
pin VDD metal1 0 $top_rail_y $width $height
pin VSS metal1 0 0 $width $rail
port VDD use power
port VSS use ground
