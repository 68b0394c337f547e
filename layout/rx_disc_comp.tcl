# rx_disc_comp: preamp and output stage on VDD, hysteresis sink, logic on VDDD in its own substrate

set width 30.0
set height 47.1

# device sizes
set pair_w 6.0
set pair_l 0.5
set tail_w 5.7
set tail_l 1.0
set tail_res_l 8.6
set load_w 4.0
set load_l 0.5
set mirror_w 4.0
set mirror_l 0.5
set sink_w 1.0
set sink_l 4.0
set switch_w 0.5
set logic_l 0.15
array set logic_n {g1 1.5 g2 1.0 g3 1.5 g4 2.0}
array set logic_p {g1 0.5 g2 2.0 g3 1.0 g4 4.0}

# floorplan
set res_x 0.3
set res_y 2.05
set tail_x 1.77
set tail_y 5.05
set pair_x 0.4
set pair_y 15.625
set load_x 1.19
set load_y 23.9
set mirror_x 10.9
set mirror_y 24.0
set sink_x 15.3
set sink_y 15.0
set switch_x 16.0
set switch_y 19.9
set logic_x 16.9
set logic_n_y 31.0
set logic_p_top 44.7
set logic_pitch 2.11

# tracks
set vss_spine {10.15 10.65}
set zt_y 22.95
set zb_y 19.5
set gap_hn 35.8
set gap_in 36.7
set co_x 15.6
set vssd_x 16.4
set vddd_x 19.25
set bd_x 7.0
set bn_x 15.8
set acqb_x [expr {$logic_x + 3 * $logic_pitch + 0.3}]
set enl_x [expr {$logic_x + 4 * $logic_pitch + 0.3}]

# own drawing steps

# a via1 centred on x y; tall is the contact's extent along y
proc comp_via {x y {tall 0.26}} {
    via via1 [expr {$x - 0.13}] [expr {$y - $tall / 2.0}] [expr {$x + 0.13}] [expr {$y + $tall / 2.0}]
}

# metal2 to metal3 over a 0.4 um square centred on x y
proc comp_via2 {x y} {
    stack metal2 metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal1 up to metal3 at one point
proc comp_stack {x y} {
    comp_via $x $y
    comp_via2 $x $y
}

# an mcon with its metal1 pad, on a gate contact or a guard ring
proc comp_mcon {x y} {
    via mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# a wire of one layer between two points on one axis, 0.4 um wide unless told
proc comp_wire {layer x1 y1 x2 y2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a kit device whose box starts at x y; returns x1 y1 x2 y2 and the y of its diffusion's centre
proc comp_device {name type x y args} {
    lassign [device $name $type $x $y {*}$args] x1 y1 x2 y2
    set def [instance list celldef $name]
    set parent [cellname list self]
    load $def
    select top cell
    set extent [box values]
    select clear
    select area pdiffc,ndiffc
    set contacts [select bbox]
    select clear
    load $parent
    set centre [expr {$y1 + [um [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0 - [lindex $extent 1]}]]}]
    return [list $x1 $y1 $x2 $y2 $centre]
}

# x of source/drain strip k of a device whose box starts at x1
proc comp_strip {x1 pitch k} {
    return [expr {$x1 + 0.835 + $k * $pitch}]
}

# li from a source strip across to the guard ring beside it
proc comp_to_ring {x_strip x_ring y} {
    rect locali [expr {min($x_strip, $x_ring) - 0.085}] [expr {$y - 0.1}] [expr {max($x_strip, $x_ring) + 0.085}] [expr {$y + 0.1}]
}

# supply rails
rect metal1 0 0 $width 2.0
rect metal1 0 [expr {$height - 2.0}] $width $height

# tail resistors, on their side under the tail
# the generator puts the head contacts 4.245 to 6.35 um from the middle, the bars 0.415 um off it
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xctr l $tail_res_l nx 2 guard 1
select cell xctr
clockwise 90
move to [grid $res_x] [grid $res_y]
select clear
lassign [bounds xctr] r_x1 r_y1 r_x2 r_y2
set r_cx [expr {($r_x1 + $r_x2) / 2.0}]
set r_cy [expr {($r_y1 + $r_y2) / 2.0}]
set head_low [expr {$r_cy - 0.415}]
set head_high [expr {$r_cy + 0.415}]
set head_west [list [expr {$r_cx - 6.35}] [expr {$r_cx - 4.245}]]
set head_east [list [expr {$r_cx + 4.245}] [expr {$r_cx + 6.35}]]

# resistor ring and east ends to VSS
ring_tie xctr bottom
ring_tie xctr top
rect metal1 [expr {$r_x1 + 0.9}] 1.9 [expr {$r_x2 - 0.9}] [expr {$r_y1 + 0.35}]
rect metal1 [lindex $head_east 0] 1.9 [lindex $head_east 1] [expr {$head_high + 0.125}]

# tail, two units of two fingers each, common centroid: ctr1 ct ctr2 ct ctr1
lassign [comp_device xct sky130_fd_pr__nfet_01v8 $tail_x $tail_y w $tail_w l $tail_l nf 4 guard 1 topc 0] t_x1 t_y1 t_x2 t_y2 t_cy
set t_pitch [expr {$tail_l + 0.29}]
set t_row [expr {$t_cy - $tail_w / 2.0 - 0.275}]
rect metal1 [comp_strip $t_x1 $t_pitch 0] [expr {$t_row - 0.115}] [comp_strip $t_x1 $t_pitch 4] [expr {$t_row + 0.115}]
ring_tie xct bottom 0.4

# tail ring down to the resistor ring
rect metal1 8.0 [expr {$r_y2 - 0.35}] 8.8 [expr {$t_y1 + 0.35}]

# tail drains (ct) on top, the ctr1 pair in the middle, ctr2 below
set ct_bar [list [expr {$t_cy + 1.95}] [expr {$t_cy + 2.65}]]
set ctr1_bar [list [expr {$t_cy - 0.35}] [expr {$t_cy + 0.35}]]
set ctr2_bar [list [expr {$t_cy - 2.65}] [expr {$t_cy - 1.95}]]
foreach k {1 3} {
    comp_via [comp_strip $t_x1 $t_pitch $k] [expr {[lindex $ct_bar 0] + 0.35}] 0.5
}
rect metal2 [expr {[comp_strip $t_x1 $t_pitch 1] - 0.2}] [lindex $ct_bar 0] [expr {[comp_strip $t_x1 $t_pitch 3] + 0.2}] [lindex $ct_bar 1]
set ctr1_x [expr {[lindex $head_west 0] + 0.25}]
foreach k {0 4} {
    comp_via [comp_strip $t_x1 $t_pitch $k] $t_cy 0.5
}
rect metal2 [expr {$ctr1_x - 0.2}] [lindex $ctr1_bar 0] [expr {[comp_strip $t_x1 $t_pitch 4] + 0.2}] [lindex $ctr1_bar 1]
comp_wire metal2 $ctr1_x $head_low $ctr1_x $t_cy
comp_via $ctr1_x $head_low
set ctr2_x [expr {[lindex $head_west 1] - 0.3}]
comp_via [comp_strip $t_x1 $t_pitch 2] [expr {[lindex $ctr2_bar 0] + 0.35}] 0.5
rect metal2 [expr {$ctr2_x - 0.2}] [lindex $ctr2_bar 0] [expr {[comp_strip $t_x1 $t_pitch 2] + 0.2}] [lindex $ctr2_bar 1]
comp_wire metal2 $ctr2_x $head_high $ctr2_x [expr {[lindex $ctr2_bar 0] + 0.35}]
comp_via $ctr2_x $head_high

# BD to the tail gates
rect metal2 [expr {$bd_x - 0.2}] 0 [expr {$bd_x + 0.2}] $t_row
comp_via $bd_x $t_row

# input pair, one row of ten fingers: dummy A A B B B B A A dummy
# strips: ct ct ca ct cb ct cb ct ca ct ct; the dummies have every terminal on ct
lassign [comp_device pair sky130_fd_pr__nfet_01v8 $pair_x $pair_y w $pair_w l $pair_l nf 10 guard 1 viagate 0] p_x1 p_y1 p_x2 p_y2 p_cy
set p_pitch [expr {$pair_l + 0.29}]
set p_low [expr {$p_cy - $pair_w / 2.0 - 0.275}]
set p_high [expr {$p_cy + $pair_w / 2.0 + 0.275}]
proc pair_finger {k} {
    global p_x1 p_pitch
    return [expr {[comp_strip $p_x1 $p_pitch $k] + $p_pitch / 2.0}]
}

# A gates (Z) on the bottom row, B gates (ZT) on the top row
foreach k {1 2 7 8} {
    comp_mcon [pair_finger $k] $p_low
}
rect metal1 [expr {[pair_finger 1] - 0.25}] [expr {$p_low - 0.115}] [expr {[pair_finger 8] + 0.25}] [expr {$p_low + 0.115}]
foreach k {3 4 5 6} {
    comp_mcon [pair_finger $k] $p_high
}
rect metal1 [expr {[pair_finger 3] - 0.25}] [expr {$p_high - 0.115}] [expr {[pair_finger 6] + 0.25}] [expr {$p_high + 0.115}]

# dummy gates tied to their outer strips
foreach {k a b} {0 0 1 9 9 10} {
    comp_mcon [pair_finger $k] $p_high
    rect metal1 [expr {[comp_strip $p_x1 $p_pitch $a] - 0.115}] [expr {$p_cy + $pair_w / 2.0 - 0.1}] \
        [expr {[comp_strip $p_x1 $p_pitch $b] + 0.115}] [expr {$p_high + 0.115}]
}

# pair straps: ct at the bottom, cb in the middle, ca on top
set pct_bar [list [expr {$p_cy - 2.8}] [expr {$p_cy - 2.1}]]
set pcb_bar [list [expr {$p_cy - 0.35}] [expr {$p_cy + 0.35}]]
set pca_bar [list [expr {$p_cy + 2.1}] [expr {$p_cy + 2.8}]]
foreach k {1 3 5 7 9} {
    comp_via [comp_strip $p_x1 $p_pitch $k] [expr {[lindex $pct_bar 0] + 0.35}] 0.5
}
rect metal2 [expr {[comp_strip $p_x1 $p_pitch 1] - 0.2}] [lindex $pct_bar 0] [expr {[comp_strip $p_x1 $p_pitch 9] + 0.2}] [lindex $pct_bar 1]
foreach k {4 6} {
    comp_via [comp_strip $p_x1 $p_pitch $k] $p_cy 0.5
}
set cb_x [comp_strip $p_x1 $p_pitch 10]
rect metal2 [expr {[comp_strip $p_x1 $p_pitch 4] - 0.2}] [lindex $pcb_bar 0] [expr {$cb_x + 0.2}] [lindex $pcb_bar 1]
foreach k {2 8} {
    comp_via [comp_strip $p_x1 $p_pitch $k] [expr {[lindex $pca_bar 0] + 0.35}] 0.5
}
set ca_x [comp_strip $p_x1 $p_pitch 0]
rect metal2 [expr {$ca_x - 0.2}] [lindex $pca_bar 0] [expr {[comp_strip $p_x1 $p_pitch 8] + 0.2}] [lindex $pca_bar 1]

# ct down to the tail
set ct_x [comp_strip $p_x1 $p_pitch 5]
rect metal2 [expr {$ct_x - 0.2}] [lindex $ct_bar 0] [expr {$ct_x + 0.2}] [lindex $pct_bar 1]

# Z from the west edge straight onto the A gates
set z_y $p_low
set z_via [expr {[pair_finger 1] + 0.1}]
comp_via $z_via $z_y
rect metal2 0 [expr {$z_y - 0.2}] [expr {$z_via + 0.17}] [expr {$z_y + 0.2}]
set pins(Z) [list metal2 0 [expr {$z_y - 0.25}] 1.0 [expr {$z_y + 0.25}]]

# pair ring to the VSS spine
ring_tie pair right
rect metal1 [expr {$p_x2 - 0.35}] [expr {$p_cy - 0.2}] [lindex $vss_spine 1] [expr {$p_cy + 0.2}]

# loads: dummy la oa oa ob ob lb dummy, VDD strips up through the ring
# strips: ca ca VDD co VDD cm VDD cb cb; the dummies have every terminal on ca or cb
lassign [comp_device load sky130_fd_pr__pfet_01v8_lvt $load_x $load_y w $load_w l $load_l nf 8 guard 1 topc 0] l_x1 l_y1 l_x2 l_y2 l_cy
set l_pitch [expr {$load_l + 0.29}]
set l_row [expr {$l_cy - $load_w / 2.0 - 0.32}]
proc load_finger {k} {
    global l_x1 l_pitch
    return [expr {[comp_strip $l_x1 $l_pitch $k] + $l_pitch / 2.0}]
}
set strip_bottom [expr {$l_cy - $load_w / 2.0 + 0.05}]
set strip_top [expr {$l_cy + $load_w / 2.0 - 0.05}]

# load gates: ca on the west half, cb on the east half
rect metal1 [expr {$ca_x - 0.2}] [expr {$l_row - 0.115}] [expr {[load_finger 3] + 0.2}] [expr {$l_row + 0.115}]
rect metal1 [expr {[load_finger 4] - 0.2}] [expr {$l_row - 0.115}] [expr {$cb_x + 0.2}] [expr {$l_row + 0.115}]
foreach k {0 1 7 8} {
    set x [comp_strip $l_x1 $l_pitch $k]
    rect metal1 [expr {$x - 0.115}] [expr {$l_row - 0.1}] [expr {$x + 0.115}] [expr {$strip_bottom + 0.1}]
}

# ca and cb up from the pair, one each side
comp_wire metal2 $ca_x [lindex $pca_bar 0] $ca_x $l_row
comp_via $ca_x $l_row
comp_wire metal2 $cb_x [lindex $pcb_bar 0] $cb_x $l_row
comp_via $cb_x $l_row

# load sources up to the ring and a strap to the VDD rail
ring_tie load top
foreach k {2 4 6} {
    set x [comp_strip $l_x1 $l_pitch $k]
    rect metal1 [expr {$x - 0.115}] [expr {$strip_top - 0.1}] [expr {$x + 0.115}] [expr {$l_y2 - 0.18}]
}
rect metal1 4.2 [expr {$l_y2 - 0.35}] 6.2 [expr {$height - 1.0}]

# co and cm out east
set co_y [expr {$l_cy + 0.85}]
set cm_y [expr {$l_cy - 0.85}]
comp_via [comp_strip $l_x1 $l_pitch 3] $co_y 0.4
comp_via [comp_strip $l_x1 $l_pitch 5] $cm_y 0.4

# output mirror: cmd cmo, strips cm VSS co
lassign [comp_device xcm sky130_fd_pr__nfet_01v8 $mirror_x $mirror_y w $mirror_w l $mirror_l nf 2 guard 1 topc 0] m_x1 m_y1 m_x2 m_y2 m_cy
set m_pitch [expr {$mirror_l + 0.29}]
set m_row [expr {$m_cy - $mirror_w / 2.0 - 0.275}]
set m_cm [comp_strip $m_x1 $m_pitch 0]
set m_co [comp_strip $m_x1 $m_pitch 2]
rect metal1 [expr {$m_cm - 0.115}] [expr {$m_row - 0.115}] [expr {$m_co - 0.3}] [expr {$m_row + 0.115}]
rect metal1 [expr {$m_cm - 0.115}] [expr {$m_row - 0.1}] [expr {$m_cm + 0.115}] [expr {$m_cy - $mirror_w / 2.0 + 0.15}]
set x [comp_strip $m_x1 $m_pitch 1]
rect metal1 [expr {$x - 0.115}] [expr {$m_cy + $mirror_w / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {$m_y2 - 0.18}]
ring_tie xcm top
comp_via $m_cm $cm_y 0.4
comp_via $m_co $co_y 0.4
rect metal2 [expr {[comp_strip $l_x1 $l_pitch 5] - 0.2}] [expr {$cm_y - 0.2}] [expr {$m_cm + 0.2}] [expr {$cm_y + 0.2}]
rect metal2 [expr {[comp_strip $l_x1 $l_pitch 3] - 0.2}] [expr {$co_y - 0.2}] [expr {$co_x + 0.2}] [expr {$co_y + 0.2}]

# VSS spine from the rail up to the mirror's ring
rect metal1 [lindex $vss_spine 0] 0 [lindex $vss_spine 1] [expr {$m_y2 - 0.1}]
rect metal1 [lindex $vss_spine 0] [expr {$m_y2 - 0.35}] [expr {$m_x1 + 1.2}] [expr {$m_y2 - 0.18}]

# hysteresis sink, three 1/4 fingers: strips hsn VSS hsn VSS, gates on the bottom row
lassign [comp_device xhi sky130_fd_pr__nfet_01v8 $sink_x $sink_y w $sink_w l $sink_l nf 3 guard 1 topc 0] h_x1 h_y1 h_x2 h_y2 h_cy
set h_pitch [expr {$sink_l + 0.29}]
set h_row [expr {$h_cy - $sink_w / 2.0 - 0.275}]
rect metal1 [expr {$bn_x - 0.2}] [expr {$h_row - 0.115}] [comp_strip $h_x1 $h_pitch 3] [expr {$h_row + 0.115}]
rect metal2 [expr {$bn_x - 0.2}] 0 [expr {$bn_x + 0.2}] $h_row
comp_via $bn_x $h_row
foreach k {1 3} {
    set x [comp_strip $h_x1 $h_pitch $k]
    rect metal1 [expr {$x - 0.115}] [expr {$h_cy + $sink_w / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {$h_y2 - 0.18}]
}
rect metal1 [lindex $vss_spine 0] [expr {$h_y2 - 0.35}] [expr {[comp_strip $h_x1 $h_pitch 3] + 0.2}] [expr {$h_y2 - 0.18}]
ring_tie xhi top
foreach k {0 2} {
    comp_via [comp_strip $h_x1 $h_pitch $k] $h_cy 0.4
}
rect metal2 [expr {[comp_strip $h_x1 $h_pitch 0] - 0.2}] [expr {$h_cy - 0.2}] [expr {[comp_strip $h_x1 $h_pitch 2] + 0.2}] [expr {$h_cy + 0.2}]

# hysteresis switches, one diffusion: strips ZT hsn ZB
# finger 0 (xhs, gate c2) has its contact below, finger 1 (xhsb, gate c1) above
lassign [comp_device xhs sky130_fd_pr__nfet_01v8 $switch_x $switch_y w $switch_w l $logic_l nf 2 guard 1] s_x1 s_y1 s_x2 s_y2 s_cy
set s_low [expr {$s_cy - $switch_w / 2.0 - 0.275}]
set s_high [expr {$s_cy + $switch_w / 2.0 + 0.275}]
set s_zt [comp_strip $s_x1 0.48 0]
set s_hsn [comp_strip $s_x1 0.48 1]
set s_zb [comp_strip $s_x1 0.48 2]
foreach x [list $s_zt $s_hsn $s_zb] {
    comp_via $x $s_cy 0.4
}
ring_tie xhs left 0.6
rect metal1 [expr {$s_x1 + 0.18}] [expr {$h_y2 - 0.35}] [expr {$s_x1 + 0.5}] [expr {$s_y2 - 0.6}]

# hsn down to the sink
rect metal2 [expr {$s_hsn - 0.13}] [expr {$h_cy - 0.2}] [expr {$s_hsn + 0.13}] $s_cy

# ZT: metal3 off the pair's top row, then metal2 east to the pin and down to the switch
set zt_via [pair_finger 5]
comp_stack $zt_via $zt_y
comp_wire metal3 $zt_via $zt_y 10.0 $zt_y
comp_via2 10.0 $zt_y
rect metal2 9.8 [expr {$zt_y - 0.2}] $width [expr {$zt_y + 0.2}]
rect metal2 [expr {$s_zt - 0.13}] $s_cy [expr {$s_zt + 0.13}] $zt_y
set pins(ZT) [list metal2 [expr {$width - 1.0}] [expr {$zt_y - 0.5}] $width [expr {$zt_y + 0.5}]]

# ZB down and east to its pin
rect metal2 [expr {$s_zb - 0.13}] [expr {$zb_y - 0.25}] [expr {$s_zb + 0.13}] $s_cy
rect metal2 [expr {$s_zb - 0.13}] [expr {$zb_y - 0.25}] $width [expr {$zb_y + 0.25}]
set pins(ZB) [list metal2 [expr {$width - 1.0}] [expr {$zb_y - 0.5}] $width [expr {$zb_y + 0.5}]]

# logic on VDDD and VSSD, one column a gate: nmos row below, pmos row above
# g3 is three columns (c2, ACQB, ENL): series nmos, parallel pmos
set columns {g1 g2 g3a g3b g3c g4}
foreach name $columns index {0 1 2 3 4 5} {
    set size [string range $name 0 1]
    set x [expr {$logic_x + $index * $logic_pitch}]
    set n_box [comp_device n_$name sky130_fd_pr__nfet_01v8 $x $logic_n_y w $logic_n($size) l $logic_l guard 1]
    # a single-finger pmos with its ring is w + 2.19 um tall
    set p_height [expr {$logic_p($size) + 2.19}]
    set p_box [comp_device p_$name sky130_fd_pr__pfet_01v8 $x [expr {$logic_p_top - $p_height}] w $logic_p($size) l $logic_l guard 1]
    set nmos_cy($name) [lindex $n_box 4]
    set pmos_cy($name) [lindex $p_box 4]
    set nmos_top($name) [expr {$nmos_cy($name) + $logic_n($size) / 2.0 + 0.275}]
    set pmos_bottom($name) [expr {$pmos_cy($name) - $logic_p($size) / 2.0 - 0.32}]
    set col_x($name) $x
    ring_tie n_$name bottom 0.4
    ring_tie p_$name top 0.4

    # gate from the nmos's top contact to the pmos's bottom contact
    set gate_x [expr {$x + 1.055}]
    rect metal1 [expr {$gate_x - 0.145}] $nmos_top($name) [expr {$gate_x + 0.145}] $pmos_bottom($name)

    # the unused contacts get pads big enough for the metal1 area rule
    set y [expr {$nmos_cy($name) - $logic_n($size) / 2.0 - 0.275}]
    rect metal1 [expr {$gate_x - 0.26}] [expr {$y - 0.115}] [expr {$gate_x + 0.26}] [expr {$y + 0.115}]
    set y [expr {$pmos_cy($name) + $logic_p($size) / 2.0 + 0.32}]
    rect metal1 [expr {$gate_x - 0.26}] [expr {$y - 0.115}] [expr {$gate_x + 0.26}] [expr {$y + 0.115}]

    # pmos source to its ring
    comp_to_ring [expr {$x + 0.835}] [expr {$x + 0.265}] $pmos_cy($name)
}

# logic supply rails
rect metal1 $vssd_x [expr {$logic_n_y + 0.18}] [expr {$logic_x + 6 * $logic_pitch - 0.4}] [expr {$logic_n_y + 0.35}]
rect metal1 [expr {$logic_x + 0.4}] [expr {$logic_p_top - 0.35}] [expr {$logic_x + 6 * $logic_pitch - 0.4}] [expr {$logic_p_top - 0.18}]
comp_via $vssd_x [expr {$logic_n_y + 0.265}]
rect metal2 [expr {$vssd_x - 0.2}] [expr {$logic_n_y + 0.1}] [expr {$vssd_x + 0.2}] $height
set pins(VSSD) [list metal2 [expr {$vssd_x - 0.2}] [expr {$height - 1.0}] [expr {$vssd_x + 0.2}] $height]
comp_via $vddd_x [expr {$logic_p_top - 0.265}]
rect metal2 [expr {$vddd_x - 0.2}] [expr {$logic_p_top - 0.4}] [expr {$vddd_x + 0.2}] $height
set pins(VDDD) [list metal2 [expr {$vddd_x - 0.2}] [expr {$height - 1.0}] [expr {$vddd_x + 0.2}] $height]

# nmos sources: inverters on the west strip, the NAND's bottom device on the east strip
foreach name {g1 g2 g4} {
    comp_to_ring [expr {$col_x($name) + 0.835}] [expr {$col_x($name) + 0.265}] $nmos_cy($name)
}
comp_to_ring [expr {$col_x(g3c) + 1.275}] [expr {$col_x(g3c) + $logic_pitch - 0.265}] $nmos_cy(g3c)

# NAND series stack, drain to source across the rings
foreach {from to} {g3a g3b g3b g3c} {
    rect metal1 [expr {$col_x($from) + 1.16}] [expr {$nmos_cy($from) - 0.115}] [expr {$col_x($to) + 0.95}] [expr {$nmos_cy($from) + 0.115}]
}

# gate inputs: a metal1 stub west of each gate line, with its via
foreach name $columns {
    set y [expr {$name eq "g4" ? $gap_hn : $gap_in}]
    set input_x($name) [expr {$col_x($name) + 0.3}]
    rect metal1 [expr {$input_x($name) - 0.17}] [expr {$y - 0.115}] [expr {$col_x($name) + 1.2}] [expr {$y + 0.115}]
    comp_via $input_x($name) $y
}

# inverter outputs up the east strips
foreach name {g1 g2 g4} {
    set x [expr {$col_x($name) + 1.275}]
    set out_x($name) $x
    comp_via $x $nmos_cy($name) 0.4
    comp_via $x $pmos_cy($name) 0.4
    rect metal2 [expr {$x - 0.13}] $nmos_cy($name) [expr {$x + 0.13}] $pmos_cy($name)
}

# hn: NAND pmos drains, the top nmos drain, and on to the driver
foreach name {g3a g3b g3c} {
    comp_via [expr {$col_x($name) + 1.275}] $pmos_cy($name) 0.4
}
rect metal2 [expr {$col_x(g3a) + 1.075}] [expr {$pmos_cy(g3a) - 0.2}] [expr {$col_x(g3c) + 1.475}] [expr {$pmos_cy(g3a) + 0.2}]
set hn_east [expr {$col_x(g3c) + 1.275}]
rect metal2 [expr {$hn_east - 0.13}] [expr {$gap_hn - 0.2}] [expr {$hn_east + 0.13}] $pmos_cy(g3c)
set hn_west [expr {$col_x(g3a) + 0.835}]
comp_via $hn_west $nmos_cy(g3a) 0.4
rect metal2 [expr {$hn_west - 0.13}] $nmos_cy(g3a) [expr {$hn_west + 0.13}] [expr {$gap_hn + 0.2}]
rect metal2 [expr {$hn_west - 0.13}] [expr {$gap_hn - 0.2}] [expr {$input_x(g4) + 0.13}] [expr {$gap_hn + 0.2}]

# c1 and c2 to the next gate
rect metal2 [expr {$out_x(g1) - 0.13}] [expr {$gap_in - 0.2}] [expr {$input_x(g2) + 0.13}] [expr {$gap_in + 0.2}]
rect metal2 [expr {$out_x(g2) - 0.13}] [expr {$gap_in - 0.2}] [expr {$input_x(g3a) + 0.13}] [expr {$gap_in + 0.2}]

# c1 and c2 down to the switch gates in metal3, across ZT
set c1_x 18.6
comp_via2 $out_x(g1) $nmos_cy(g1)
comp_wire metal3 $out_x(g1) $nmos_cy(g1) $c1_x $nmos_cy(g1) 0.26
comp_wire metal3 $c1_x $nmos_cy(g1) $c1_x $s_high 0.15
comp_stack $c1_x $s_high
rect metal1 [expr {$s_zb - 0.4}] [expr {$s_high - 0.115}] [expr {$c1_x + 0.17}] [expr {$s_high + 0.115}]
comp_via2 $out_x(g2) $nmos_cy(g2)
comp_wire metal3 $out_x(g2) $nmos_cy(g2) $out_x(g2) $s_low 0.15
comp_stack $out_x(g2) $s_low
rect metal1 [expr {$s_zt + 0.1}] [expr {$s_low - 0.115}] [expr {$out_x(g2) + 0.17}] [expr {$s_low + 0.115}]

# co up to the first inverter
comp_via2 $co_x $co_y
comp_wire metal3 $co_x $co_y $co_x $gap_in 0.15
comp_wire metal3 $co_x $gap_in $input_x(g1) $gap_in 0.15
comp_via2 $input_x(g1) $gap_in

# ACQB and ENL from the south edge in metal3
foreach net {ACQB ENL} x [list $acqb_x $enl_x] {
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.5
    comp_via2 $x 1.2
    comp_wire metal3 $x 1.2 $x $gap_in 0.15
    comp_via2 $x $gap_in
    set pins($net) [list metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0]
}

# HIT straight up to the north edge
rect metal2 [expr {$out_x(g4) - 0.2}] $pmos_cy(g4) [expr {$out_x(g4) + 0.2}] $height
set pins(HIT) [list metal2 [expr {$out_x(g4) - 0.2}] [expr {$height - 1.0}] [expr {$out_x(g4) + 0.2}] $height]

# the logic's own substrate
# VSSD and VSS would both tap the one p-substrate and extract shorted; isosub (81/53) over the
# logic makes its taps a substrate node of their own
rect isosub [expr {$logic_x - 0.9}] [expr {$logic_n_y - 0.4}] [expr {$logic_x + 6 * $logic_pitch + 0.3}] [expr {$logic_p_top + 0.25}]

# bias pins
set pins(BN) [list metal2 [expr {$bn_x - 0.2}] 0 [expr {$bn_x + 0.2}] 1.0]
set pins(BD) [list metal2 [expr {$bd_x - 0.2}] 0 [expr {$bd_x + 0.2}] 1.0]
set pins(VDD) [list metal1 0 [expr {$height - 2.0}] $width $height]
set pins(VSS) [list metal1 0 0 $width 2.0]

# ports, in the subcircuit's order
foreach name {Z ZT ZB HIT ENL ACQB BN BD VDD VSS VDDD VSSD} {
    pin $name {*}$pins($name)
}
