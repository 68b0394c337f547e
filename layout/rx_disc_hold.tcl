# rx_disc_hold: pairs along the VSS rail, loads and mirrors above, ZB decoupling north-west, all under the Miller MIM

set width 48.0
set height 46.5
set rail 2.0

# device sizes, per finger where a device has fingers
# xsa and xsb are four fingers each, split A B B A over two arrays
set size(czb)   {w 16 l 16}
set size(czf)   {w 5 l 5}
set size(spair) {w 4 l 4 nf 4}
set size(st)    {w 0.5 l 4}
set size(sload) {w 2 l 20}
set size(smir)  {w 2 l 20}
set size(fpair) {w 4 l 1 nf 4}
set size(fs)    {w 2 l 0.15}
set size(ft)    {w 2.85 l 1}
set size(fload) {w 4 l 0.5 nf 2}
set size(fmir)  {w 2 l 0.5 nf 2}
set size(m2)    {w 5 l 1 nf 2}
set size(rzf)   {l 17.5}
# xftr in four series segments, 34.4 um in all
set size(ftr)   {l 8.6 nx 4}
set cap_side 45.0

# own drawing steps

# via1 with 0.32 um pads on both metals
proc hold_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a wire of the given width between two centre points on one axis
proc hold_wire {layer x1 y1 x2 y2 {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# MOS placed by its box; returns the diffusion centre
# a device without bottom gate contacts has its diffusion 0.155 um below the box centre
proc hold_mos {name type x y args} {
    device $name $type $x $y {*}$args
    lassign [center $name] cx cy
    if {[dict exists $args botc] && [dict get $args botc] == 0} {
        set cy [expr {$cy - 0.155}]
    }
    return [list $cx $cy]
}

# x of strip k, counted from the west
proc hold_strip {cx nf l k} {
    if {$nf > 1 && $l < 0.26} {
        set pitch 0.48
    } else {
        set pitch [expr {$l + 0.29}]
    }
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# x centre of finger k, 1 to nf
proc hold_finger {cx nf l k} {
    return [expr {([hold_strip $cx $nf $l [expr {$k - 1}]] + [hold_strip $cx $nf $l $k]) / 2.0}]
}

# y of a gate pad row, side 1 above the channel and -1 below
proc hold_pad {cy w side {pmos 0}} {
    set offset [expr {$pmos ? 0.32 : 0.275}]
    return [expr {$cy + $side * ($w / 2.0 + $offset)}]
}

# metal1 over a row of gate pads from finger a to finger b
proc hold_pad_bridge {cx nf l a b y} {
    set x1 [expr {[hold_strip $cx $nf $l [expr {$a - 1}]] + 0.165}]
    set x2 [expr {[hold_strip $cx $nf $l $b] - 0.165}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# metal1 from a source or drain strip out over the device's ring, the ring contacted under it
proc hold_strip_tie {name x y1 y2 side} {
    lassign [bounds $name] x1 b1 x2 b2
    if {$side eq "left"} {
        set ring [expr {$x1 + 0.265}]
        rect metal1 [expr {$ring - 0.115}] $y1 [expr {$x + 0.115}] $y2
    } else {
        set ring [expr {$x2 - 0.265}]
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$ring + 0.115}] $y2
    }
    via mcon [expr {$ring - 0.085}] [expr {$y1 + 0.06}] [expr {$ring + 0.085}] [expr {$y2 - 0.06}]
}

# supply rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# Miller capacitor: CB on the metal3 plate, ZB on the top plate
set cap_x1 2.1
set cap_y1 0.65
set cap_x2 [expr {$cap_x1 + $cap_side}]
set cap_y2 [expr {$cap_y1 + $cap_side}]
rect metal3 [expr {$cap_x1 - 0.14}] [expr {$cap_y1 - 0.14}] [expr {$cap_x2 + 0.14}] [expr {$cap_y2 + 0.14}]
rect mimcap $cap_x1 $cap_y1 $cap_x2 $cap_y2
rect mimcapcontact [expr {$cap_x1 + 0.2}] [expr {$cap_y1 + 0.2}] [expr {$cap_x2 - 0.2}] [expr {$cap_y2 - 0.2}]
rect metal4 [expr {$cap_x1 + 0.195}] [expr {$cap_y1 + 0.195}] [expr {$cap_x2 - 0.195}] [expr {$cap_y2 - 0.195}]

# top plate out to a metal3 island on the west edge
# the island keeps 1.34 um from the capacitor and 1.2 um from its plate
set island_y 44.1
rect metal4 0.1 [expr {$island_y - 0.5}] [expr {$cap_x1 + 0.5}] [expr {$island_y + 0.5}]
rect metal3 0.1 [expr {$island_y - 0.5}] 0.7 [expr {$island_y + 0.5}]
rect via3 0.2 [expr {$island_y - 0.2}] 0.6 [expr {$island_y + 0.2}]
rect via2 0.2 [expr {$island_y - 0.2}] 0.6 [expr {$island_y + 0.2}]

# west spines: VSS in metal1, ZB in metal2 from the decoupling up to the pin
set spine_x1 0.1
set spine_x2 0.5
set zb_x 0.4
rect metal1 $spine_x1 0 $spine_x2 43.4

# ZB decoupling, north-west corner
lassign [hold_mos czb sky130_fd_pr__nfet_01v8 0.8 26.35 {*}$size(czb) guard 1] zx zy
lassign [bounds czb] z_x1 z_y1 z_x2 z_y2
set z_left [hold_strip $zx 1 16 0]
set z_right [hold_strip $zx 1 16 1]
rect metal1 $spine_x1 [expr {$zy - 8.0}] [expr {$z_left + 0.115}] [expr {$zy + 8.0}]
hold_strip_tie czb $z_right [expr {$zy - 8.0}] [expr {$zy + 8.0}] right
via mcon [expr {$z_x1 + 0.18}] [expr {$zy - 7.0}] [expr {$z_x1 + 0.35}] [expr {$zy + 7.0}]
set z_top [hold_pad $zy 16 1]
set z_bottom [hold_pad $zy 16 -1]
hold_via 2.4 $z_top
hold_via 2.4 $z_bottom
rect metal2 0.1 [expr {$z_bottom - 0.15}] 0.7 $height
hold_wire metal2 $zb_x $z_top 2.4 $z_top
hold_wire metal2 $zb_x $z_bottom 2.4 $z_bottom

# VSS shelves from the west spine, over the fast tail and under the decoupling
set shelf_low 9.8
set shelf_high 26.0
rect metal1 $spine_x1 [expr {$shelf_low - 0.15}] 18.6 [expr {$shelf_low + 0.15}]
rect metal1 $spine_x1 [expr {$shelf_high - 0.15}] 22.45 [expr {$shelf_high + 0.15}]

# east VSS column, clear of the filter resistor
set vss_east1 45.45
set vss_east2 45.85
rect metal1 $vss_east1 0 $vss_east2 26.35

# pair row along the VSS rail: fast pair, then the slow pair as two A B B A arrays
# outer strips are the A drains, the middle strip the B drain, the sources between
set pair_y 2.4
lassign [hold_mos fpair sky130_fd_pr__nfet_01v8 0.9 $pair_y {*}$size(fpair) guard 1] px py
lassign [hold_mos spair_west sky130_fd_pr__nfet_01v8 7.73 $pair_y {*}$size(spair) guard 1] p1x py
lassign [hold_mos spair_east sky130_fd_pr__nfet_01v8 26.56 $pair_y {*}$size(spair) guard 1] p2x py
set pair_top [expr {$py + 2.785}]
set pair_bottom [expr {$py - 2.785}]
set bar_a [expr {$py - 0.5}]
set bar_s [expr {$py - 1.5}]
set drain_b [expr {$py + 1.0}]
set gate_top [hold_pad $py 4 1]
set gate_bottom [hold_pad $py 4 -1]

# fast pair: fa bar, ft bar out to the east gap, fb up from the middle
foreach k {0 4} {
    hold_via [hold_strip $px 4 1 $k] $bar_a
}
hold_wire metal2 [hold_strip $px 4 1 0] $bar_a [hold_strip $px 4 1 4] $bar_a
foreach k {1 3} {
    hold_via [hold_strip $px 4 1 $k] $bar_s
}
set ft_x 7.5
hold_wire metal2 [hold_strip $px 4 1 1] $bar_s $ft_x $bar_s
hold_via $px $drain_b

# slow pair: one sa bar across both arrays, one st bar out to the east end, sb up from each middle
foreach cx [list $p1x $p2x] {
    foreach k {0 1 3 4} {
        hold_via [hold_strip $cx 4 4 $k] [expr {$k % 2 ? $bar_s : $bar_a}]
    }
    hold_via $cx $drain_b
}
hold_wire metal2 [hold_strip $p1x 4 4 0] $bar_a [hold_strip $p2x 4 4 4] $bar_a
set st_x 45.1
hold_wire metal2 [hold_strip $p1x 4 4 1] $bar_s $st_x $bar_s

# ZB over the north rings to the A gates, zf over the south rings to the B gates
set zb_low 1.5
rect metal1 1.34 [expr {$pair_top - 0.13}] [hold_finger $p2x 4 4 4] [expr {$pair_top + 0.13}]
hold_via $zb_low $pair_top
hold_wire metal2 $zb_low $pair_top $zb_low $z_bottom
set zf_x1 [expr {[hold_finger $px 4 1 2] - 0.15}]
rect metal1 $zf_x1 [expr {$pair_bottom - 0.13}] 40.66 [expr {$pair_bottom + 0.13}]
foreach {cx l} [list $px 1 $p1x 4 $p2x 4] {
    foreach k {1 4} {
        set x [hold_finger $cx 4 $l $k]
        rect metal1 [expr {$x - 0.15}] [expr {$gate_top - 0.115}] [expr {$x + 0.15}] [expr {$pair_top + 0.13}]
    }
    foreach k {2 3} {
        set x [hold_finger $cx 4 $l $k]
        rect metal1 [expr {$x - 0.15}] [expr {$pair_bottom - 0.13}] [expr {$x + 0.15}] [expr {$gate_bottom + 0.115}]
    }
}

# pair bodies: li across the three rings, metal1 to VSS at both ends
foreach x {7.73 26.56} {
    rect locali [expr {$x - 0.33}] [expr {$py - 0.15}] [expr {$x + 0.33}] [expr {$py + 0.15}]
}
ring_tie fpair left 1.0
rect metal1 1.05 0 1.28 [expr {$pair_y + 1.1}]
ring_tie spair_east right 1.0
rect metal1 45.01 [expr {$pair_y + 1.0}] $vss_east2 [expr {$pair_y + 5.1}]

# slow pair's sb: both middles joined over the row
set sb_jog 9.05
foreach cx [list $p1x $p2x] {
    hold_wire metal2 $cx $drain_b $cx $sb_jog
    hold_via $cx $sb_jog
}
hold_wire metal1 $p1x $sb_jog $p2x $sb_jog

# fast OTA loads: row A fa diode west and CB east, row B fm west and fb diode east
set f_x 19.2
lassign [hold_mos fload_a sky130_fd_pr__pfet_01v8 $f_x 38.26 {*}$size(fload) guard 1] fx fay
lassign [hold_mos fload_b sky130_fd_pr__pfet_01v8 $f_x 32.07 {*}$size(fload) guard 1] fx fby
set f_west [hold_strip $fx 2 0.5 0]
set f_mid [hold_strip $fx 2 0.5 1]
set f_east [hold_strip $fx 2 0.5 2]
foreach cy [list $fay $fby] {
    hold_pad_bridge $fx 2 0.5 1 2 [hold_pad $cy 4 1 1]
    hold_pad_bridge $fx 2 0.5 1 2 [hold_pad $cy 4 -1 1]
    hold_via $f_mid $cy
}
rect metal1 [expr {$f_west - 0.115}] [expr {$fay + 1.7}] [expr {$f_west + 0.315}] [expr {[hold_pad $fay 4 1 1] + 0.115}]
rect metal1 [expr {$f_east - 0.315}] [expr {$fby + 1.7}] [expr {$f_east + 0.115}] [expr {[hold_pad $fby 4 1 1] + 0.115}]
hold_wire metal2 $f_mid $fby $f_mid 45.5
hold_via $f_mid 45.5
ring_tie fload_a top 0.4
# one n-well over both load columns, so the gap between them needs no spacing
rect nwell [lindex [bounds fload_b] 2] [lindex [bounds fload_b] 1] 22.95 [lindex [bounds fload_a] 3]
lassign [bounds fload_a] fa_x1 fa_y1 fa_x2 fa_y2
rect metal1 [expr {$fa_x1 + 0.4}] [expr {$fa_y2 - 0.38}] [expr {$fa_x2 - 0.4}] [expr {$height - 1.0}]

# fast OTA mirror: fmd diode west, fmo into CB east, VSS down to the shelf
lassign [hold_mos fmir sky130_fd_pr__nfet_01v8 $f_x 27.9 {*}$size(fmir) guard 1 botc 0] fmx fmy
set fm_pad [hold_pad $fmy 2 1]
hold_pad_bridge $fmx 2 0.5 1 2 $fm_pad
rect metal1 [expr {$f_west - 0.115}] [expr {$fmy + 0.7}] [expr {$f_west + 0.315}] [expr {$fm_pad + 0.115}]
hold_via $f_west $fmy
hold_via $f_west $fby
hold_wire metal2 $f_west $fby $f_west $fmy
rect metal1 [expr {$f_mid - 0.115}] [expr {$shelf_high - 0.15}] [expr {$f_mid + 0.115}] $fmy
ring_tie fmir bottom 0.4

# fa and fb from the fast pair, west of M2 and up past the decoupling's east edge
set fa_low [hold_finger $px 4 1 1]
set fa_turn 26.1
set fb_turn 25.6
set fa_up 18.3
set fb_up 18.9
set fa_pad [hold_pad $fay 4 -1 1]
set fb_pad [hold_pad $fby 4 1 1]
hold_wire metal2 $fa_low $bar_a $fa_low $fa_turn
hold_wire metal2 $fa_low $fa_turn $fa_up $fa_turn
hold_wire metal2 $fa_up $fa_turn $fa_up $fa_pad
hold_wire metal2 $fa_up $fa_pad 20.35 $fa_pad
hold_via 20.35 $fa_pad
hold_wire metal2 $px $drain_b $px $fb_turn
hold_wire metal2 $px $fb_turn $fb_up $fb_turn
hold_wire metal2 $fb_up $fb_turn $fb_up $fb_pad
hold_wire metal2 $fb_up $fb_pad 20.35 $fb_pad
hold_via 20.35 $fb_pad

# slow OTA loads, lvt, rows from the south la oa lb ob: drains west, VDD east
# each mirror's two devices sit side by side, and both mirrors see the same gradient
set load_x 22.9
set load_y 27.69
set load_pitch 4.19
set cb_x 23.1
set sa_x 24.45
set sb_x 25.15
set sm_x 25.85
set gate_link 40.0
for {set row 0} {$row < 4} {incr row} {
    lassign [hold_mos sload_$row sky130_fd_pr__pfet_01v8_lvt $load_x [expr {$load_y + $row * $load_pitch}] {*}$size(sload) guard 1] lx ly
    set load_c($row) $ly
    set l_west [hold_strip $lx 1 20 0]
    set l_east [hold_strip $lx 1 20 1]
    hold_strip_tie sload_$row $l_east [expr {$ly - 1.0}] [expr {$ly + 1.0}] right
    hold_via $l_west $ly
}
rect metal1 [expr {$l_east + 0.455}] [expr {$load_c(0) - 1.0}] [expr {$l_east + 0.685}] [expr {$height - 1.0}]
foreach {row net} [list 0 $sa_x 1 $cb_x 2 $sb_x 3 $sm_x] {
    hold_wire metal2 $l_west $load_c($row) $net $load_c($row)
}
foreach row {0 2} {
    set pad [hold_pad $load_c($row) 2 1 1]
    rect metal1 [expr {$l_west - 0.115}] [expr {$load_c($row) + 0.7}] [expr {$l_west + 0.465}] [expr {$pad + 0.115}]
    set next [hold_pad $load_c([expr {$row + 1}]) 2 -1 1]
    rect metal1 [expr {$gate_link - 0.15}] [expr {$pad - 0.115}] [expr {$gate_link + 0.15}] [expr {$next + 0.115}]
}

# slow OTA mirror, smo on the south row into CB, smd diode north, VSS east
set mir_y 19.2
for {set row 0} {$row < 2} {incr row} {
    lassign [hold_mos smir_$row sky130_fd_pr__nfet_01v8 $load_x [expr {$mir_y + $row * 4.1}] {*}$size(smir) guard 1] mx my
    set mir_c($row) $my
    hold_strip_tie smir_$row $l_east [expr {$my - 1.0}] [expr {$my + 1.0}] right
}
rect metal1 [expr {$l_east + 0.455}] [expr {$mir_c(0) - 1.0}] $vss_east2 [expr {$mir_c(1) + 1.0}]
hold_via $l_west $mir_c(0)
hold_wire metal2 $cb_x $mir_c(0) $l_west $mir_c(0)
set sm_pad [hold_pad $mir_c(1) 2 -1]
rect metal1 [expr {$l_west - 0.115}] [expr {$sm_pad - 0.115}] [expr {$l_west + 0.465}] [expr {$mir_c(1) - 0.7}]
set mir_pad [hold_pad $mir_c(0) 2 1]
rect metal1 [expr {$gate_link - 0.15}] [expr {$mir_pad - 0.115}] [expr {$gate_link + 0.15}] [expr {$sm_pad + 0.115}]
hold_via $sm_x $sm_pad
hold_wire metal2 $sm_x $sm_pad $sm_x $load_c(3)

# sa straight down to the pair's bar, sb down to the join over the row
hold_wire metal2 $sa_x $bar_a $sa_x $load_c(0)
hold_wire metal2 $sb_x $sb_jog $sb_x $load_c(2)
hold_via $sb_x $sb_jog

# CB: loads, mirrors and M2 on one column, up to the capacitor's plate on the north edge
hold_wire metal2 $cb_x $mir_c(0) $cb_x [expr {$cap_y2 + 0.2}]
set tap_y [expr {$cap_y2 + 0.1}]
rect metal2 [expr {$cb_x - 0.29}] [expr {$tap_y - 0.04}] [expr {$cb_x + 0.29}] [expr {$tap_y + 0.32}]
rect via2 [expr {$cb_x - 0.2}] $tap_y [expr {$cb_x + 0.2}] [expr {$tap_y + 0.28}]
rect metal3 [expr {$cb_x - 0.3}] [expr {$cap_y2 - 0.1}] [expr {$cb_x + 0.3}] [expr {$tap_y + 0.345}]
hold_via $f_east $fay
hold_wire metal2 $f_east $fay $cb_x $fay
hold_wire metal1 $f_east $fmy $cb_x $fmy
hold_via $cb_x $fmy

# M2, the sink: ZB in the middle strip down to the ZB bar, VSS strips up to the shelf
lassign [hold_mos m2 sky130_fd_pr__nfet_01v8 18.3 17.0 {*}$size(m2) guard 1] mx my
set m_top [hold_pad $my 5 1]
hold_pad_bridge $mx 2 1 1 2 $m_top
hold_via 19.8 $m_top
hold_wire metal2 19.8 $m_top $cb_x $m_top
hold_via $mx $my
hold_via $mx $pair_top
hold_wire metal2 $mx $pair_top $mx $my
foreach {k side} {0 left 2 right} {
    hold_strip_tie m2 [hold_strip $mx 2 1 $k] [expr {$my - 2.5}] [expr {$my + 2.5}] $side
}
lassign [bounds m2] m_x1 m_y1 m_x2 m_y2
rect metal1 [expr {$m_x1 + 0.15}] [expr {$my + 2.4}] [expr {$m_x1 + 0.38}] $shelf_high
rect metal1 [expr {$m_x2 - 0.38}] [expr {$my + 2.4}] [expr {$m_x2 - 0.15}] $shelf_high

# slow tail: st on the east strip, BN on the north gate pad, body through li to the pair's ring
lassign [hold_mos st sky130_fd_pr__nfet_01v8 26.0 9.9 {*}$size(st) guard 1] tx ty
set t_west [hold_strip $tx 1 4 0]
set t_east [hold_strip $tx 1 4 1]
set bn_x 28.5
hold_via $bn_x [hold_pad $ty 0.5 1]
hold_strip_tie st $t_west [expr {$ty - 0.25}] [expr {$ty + 0.25}] left
rect locali 27.8 [expr {$pair_top - 0.085}] 28.1 [expr {$ty - 1.0}]
set st_y 9.75
hold_via $t_east $ty
hold_wire metal2 $st_x $bar_s $st_x $st_y
hold_wire metal2 $st_x $st_y $t_east $st_y
hold_wire metal2 $t_east $st_y $t_east $ty

# zf filter capacitor, VSS strips to the east column
lassign [hold_mos czf sky130_fd_pr__nfet_01v8 38.0 10.0 {*}$size(czf) guard 1] cx cy
hold_strip_tie czf [hold_strip $cx 1 5 0] [expr {$cy - 2.5}] [expr {$cy + 2.5}] left
hold_strip_tie czf [hold_strip $cx 1 5 1] [expr {$cy - 2.5}] [expr {$cy + 2.5}] right
rect metal1 [expr {[hold_strip $cx 1 5 1] + 0.455}] [expr {$cy - 2.5}] $vss_east2 [expr {$cy + 2.5}]
set czf_pad [hold_pad $cy 5 1]

# zf filter resistor on the east edge, Z in at its north end
lassign [hold_mos rzf sky130_fd_pr__res_xhigh_po_0p35 45.99 21.13 {*}$size(rzf) guard 1] qx qy
lassign [bounds rzf] q_x1 q_y1 q_x2 q_y2
set z_end [expr {$q_y2 - 1.91}]
set zf_end [expr {$q_y1 + 1.37}]
hold_via $qx $z_end
rect metal2 [expr {$qx - 0.25}] $z_end [expr {$qx + 0.25}] $height
hold_via $qx $zf_end
ring_tie rzf bottom 0.4
rect metal1 $vss_east1 [expr {$q_y1 + 0.15}] [expr {$q_x1 + 0.5}] [expr {$q_y1 + 0.38}]

# zf down the east edge to the pairs' south bar, with a branch to the capacitor
set zf_branch 18.0
set zf_cap 41.5
hold_via 40.5 $pair_bottom
hold_wire metal2 40.5 $pair_bottom $qx $pair_bottom
hold_wire metal2 $qx $pair_bottom $qx $zf_end
hold_wire metal2 $qx $zf_branch $zf_cap $zf_branch
hold_wire metal2 $zf_cap $zf_branch $zf_cap $czf_pad
hold_via $zf_cap $czf_pad

# fast tail: xftr four segments in series, xft a quarter of a BD unit, xfs switched by FAST
lassign [hold_mos ftr sky130_fd_pr__res_high_po_0p35 8.3 10.2 {*}$size(ftr) guard 1] ex ey
lassign [bounds ftr] e_x1 e_y1 e_x2 e_y2
set r_low [expr {$e_y1 + 1.9}]
set r_high [expr {$e_y2 - 1.9}]
proc hold_segment {k} {
    global e_x1
    return [expr {$e_x1 + 1.005 + $k * 0.83}]
}
foreach {a b y} [list 0 1 $r_high 1 2 $r_low 2 3 $r_high] {
    rect metal1 [expr {[hold_segment $a] - 0.125}] [expr {$y - 0.4}] [expr {[hold_segment $b] + 0.125}] [expr {$y + 0.4}]
}
rect metal1 [expr {[hold_segment 0] - 0.125}] [expr {$shelf_low - 0.15}] [expr {[hold_segment 0] + 0.125}] $r_low
ring_tie ftr bottom 0.4

lassign [hold_mos ft sky130_fd_pr__nfet_01v8 13.2 10.2 {*}$size(ft) guard 1] tx2 ty2
set bd_pad [hold_pad $ty2 2.85 1]
hold_wire metal1 [hold_segment 3] $r_low [hold_strip $tx2 1 1 0] $r_low
ring_tie ft bottom 0.4
rect metal1 [expr {$tx2 - 0.5}] [expr {$shelf_low - 0.15}] [expr {$tx2 + 0.5}] 10.55

lassign [hold_mos fs sky130_fd_pr__nfet_01v8 16.5 10.2 {*}$size(fs) guard 1 botc 0] sx2 sy2
set fs_west [hold_strip $sx2 1 0.15 0]
set fs_east [hold_strip $sx2 1 0.15 1]
hold_wire metal1 [hold_strip $tx2 1 1 1] [expr {$sy2 - 0.5}] $fs_west [expr {$sy2 - 0.5}]
ring_tie fs bottom 0.4
rect metal1 [expr {$sx2 - 0.5}] [expr {$shelf_low - 0.15}] [expr {$sx2 + 0.5}] 10.55

# ft: fast pair's sources up the gap east of it, over to xfs
set ft_y 10.0
set ft_up $fb_up
hold_wire metal2 $ft_x $bar_s $ft_x $ft_y
hold_wire metal2 $ft_x $ft_y $ft_up $ft_y
hold_wire metal2 $ft_up $ft_y $ft_up [expr {$sy2 + 0.4}]
hold_via $ft_up [expr {$sy2 + 0.4}]
hold_wire metal1 $fs_east [expr {$sy2 + 0.4}] $ft_up [expr {$sy2 + 0.4}]

# FAST from the west edge to xfs's gate
set fast_y 15.5
set fast_pad [hold_pad $sy2 2 1]
rect metal1 [expr {$sx2 - 0.145}] [expr {$fast_pad - 0.115}] [expr {$sx2 + 0.145}] $fast_y
hold_wire metal1 1.0 $fast_y $sx2 $fast_y
hold_via 1.0 $fast_y
rect metal2 0 [expr {$fast_y - 0.2}] 1.16 [expr {$fast_y + 0.2}]

# BN and BD down over the slow loads; BD west under M2 to xft
set bd_x 30.5
set bd_y 16.5
rect metal2 [expr {$bn_x - 0.2}] [hold_pad $ty 0.5 1] [expr {$bn_x + 0.2}] $height
rect metal2 [expr {$bd_x - 0.2}] $bd_y [expr {$bd_x + 0.2}] $height
hold_via $bd_x $bd_y
hold_wire metal1 $tx2 $bd_y $bd_x $bd_y
hold_via $tx2 $bd_y
hold_via $tx2 $bd_pad
hold_wire metal2 $tx2 $bd_pad $tx2 $bd_y

# ports, in the order of the subcircuit
pin Z metal2 [expr {$qx - 0.25}] [expr {$height - 1.0}] [expr {$qx + 0.25}] $height
pin ZB metal2 0.1 [expr {$height - 1.0}] 0.7 $height
pin FAST metal2 0 [expr {$fast_y - 0.2}] 1.0 [expr {$fast_y + 0.2}]
pin BN metal2 [expr {$bn_x - 0.2}] [expr {$height - 1.0}] [expr {$bn_x + 0.2}] $height
pin BD metal2 [expr {$bd_x - 0.2}] [expr {$height - 1.0}] [expr {$bd_x + 0.2}] $height
pin VDD metal1 0 [expr {$height - $rail}] $width $height
pin VSS metal1 0 0 $width $rail
