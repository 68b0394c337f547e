# rx_follower: shunt row at the bottom, input device in its own well, top source under VDD

set width 33.0
set top 41.2
set z_riser 31.2

# bottom row
# the sink starts 3 um in, so X, PF and NF reach the south edge with room for the core's vias
device sink sky130_fd_pr__nfet_01v8 3.0 3.0 w 5 l 1 nf 3 guard 1
device shunt sky130_fd_pr__nfet_01v8_lvt 9.8 3.0 w 5 l 0.15 nf 8 guard 1
# the compensation resistor's length; its end contacts sit rc_l/2 + 1.0 from its centre
set rc_l 2.5
device rcomp sky130_fd_pr__res_high_po_0p35 16.3 3.0 l $rc_l guard 1
# the MIM reaches north over the input device's east end, which has only metal1 and metal2 below it
device ccomp sky130_fd_pr__cap_mim_m3_1 21.0 2.6 w 8 l 12.5

# input device, n-well on Z
device input sky130_fd_pr__pfet_01v8_lvt 2.0 12.9 w 10 l 0.7 nf 24 guard 1

# top source, n-well on VDD
device source sky130_fd_pr__pfet_01v8_lvt 2.0 26.5 w 10 l 0.5 nf 24 guard 1

# input device straps, Z on the outer strips
lassign [center input] ix iy
lassign [strap input 24 0.7 0 [expr {$iy + 1.5}] [expr {$iy + 4.0}]] z1 z2
rect metal2 $z2 [expr {$iy + 1.5}] [expr {$z_riser + 0.6}] [expr {$iy + 4.0}]
lassign [strap input 24 0.7 1 [expr {$iy - 4.0}] [expr {$iy - 1.5}]] fa1 fa2

# X on the gate row below the channel, down the west edge to the south edge
# the core stacks this cell over rx_range, so X lands right above the string's top end
set x_row [gate_strap input 24 0.7 10 -1]
rect metal1 0.1 [expr {$x_row - 0.115}] [strip input 24 0.7 0] [expr {$x_row + 0.115}]
via via1 0.15 [expr {$x_row - 0.13}] 0.45 [expr {$x_row + 0.13}]
rect metal2 0.15 0.0 0.45 [expr {$x_row + 0.17}]
pin X metal2 0.15 0.0 0.45 1.0

# input well to Z
ring_tie input top
lassign [bounds input] in_x1 in_y1 in_x2 in_y2
set ring [expr {$in_y2 - 0.265}]
rect metal1 [expr {$in_x1 + 1.0}] [expr {$ring - 0.115}] [expr {$z_riser + 0.6}] [expr {$ring + 0.115}]
via via1 $z_riser [expr {$ring - 0.13}] [expr {$z_riser + 0.6}] [expr {$ring + 0.13}]

# top source straps, VDD on the outer strips
lassign [center source] sx sy
lassign [strap source 24 0.5 0 [expr {$sy + 1.5}] [expr {$sy + 4.0}]] v1 v2
rect metal2 [expr {$v2 - 1.0}] [expr {$sy + 1.5}] $v2 [expr {$top - 0.5}]
via via1 [expr {$v2 - 1.0}] [expr {$top - 1.5}] $v2 [expr {$top - 0.5}]
strap source 24 0.5 1 [expr {$sy - 4.0}] [expr {$sy - 1.5}]
rect metal2 [strip source 24 0.5 1] [expr {$sy - 4.0}] [expr {$z_riser + 0.6}] [expr {$sy - 1.5}]
ring_tie source top
lassign [bounds source] s_x1 s_y1 s_x2 s_y2
rect metal1 [expr {$s_x1 + 1.0}] [expr {$s_y2 - 0.38}] [expr {$s_x2 - 1.0}] $top

# PF up the west side to the top source's gate row
set pf_row [gate_strap source 24 0.5 10 -1]
rect metal1 1.5 [expr {$pf_row - 0.115}] [strip source 24 0.5 0] [expr {$pf_row + 0.115}]
via via1 1.5 [expr {$pf_row - 0.13}] 1.8 [expr {$pf_row + 0.13}]
rect metal2 1.5 0.0 1.8 [expr {$pf_row + 0.17}]
pin PF metal2 1.5 0.0 1.8 1.0

# sink, FA on the odd strips, VSS on the even
lassign [center sink] kx ky
lassign [bounds sink] k_x1 k_y1 k_x2 k_y2
lassign [strap sink 3 1 0 [expr {$ky - 2.1}] [expr {$ky - 0.6}]] k1 k2
rect metal2 $k2 [expr {$ky - 2.1}] [expr {$k_x1 + 5.0}] [expr {$ky - 0.6}]
rect metal2 [expr {$k_x1 + 4.6}] 1.0 [expr {$k_x1 + 5.0}] [expr {$ky - 0.6}]
via via1 [expr {$k_x1 + 4.6}] 1.0 [expr {$k_x1 + 5.0}] 1.6
set fa_x [expr {$k_x2 + 0.3}]
lassign [strap sink 3 1 1 [expr {$ky + 0.6}] [expr {$ky + 2.1}]] f1 f2
rect metal2 $f2 [expr {$ky + 0.6}] [expr {$fa_x + 0.4}] [expr {$ky + 2.1}]
set nf_row [gate_strap sink 3 1 5 -1]
set nf_x [expr {$k_x1 + 0.43}]
rect metal1 $nf_x [expr {$nf_row - 0.115}] [strip sink 3 1 0] [expr {$nf_row + 0.115}]
via via1 [expr {$nf_x + 0.04}] [expr {$nf_row - 0.13}] [expr {$nf_x + 0.3}] [expr {$nf_row + 0.13}]
rect metal2 $nf_x 0.0 [expr {$nf_x + 0.34}] [expr {$nf_row + 0.17}]
pin NF metal2 $nf_x 0.0 [expr {$nf_x + 0.34}] 1.0
ring_tie sink bottom 0.4
rect metal1 [expr {$k_x1 + 3.5}] 1.0 [expr {$k_x1 + 4.0}] 3.38

# FA down between the sink and the shunt
rect metal2 $fa_x 0.0 [expr {$fa_x + 0.4}] [expr {$iy - 1.5}]
rect metal2 $fa1 [expr {$iy - 4.0}] [expr {$fa_x + 0.4}] [expr {$iy - 1.5}]
pin FA metal2 $fa_x 0.0 [expr {$fa_x + 0.4}] 1.0

# shunt, Z on the odd strips, VSS on the even
lassign [center shunt] hx hy
lassign [bounds shunt] h_x1 h_y1 h_x2 h_y2
strap shunt 8 0.15 0 [expr {$hy - 2.1}] [expr {$hy - 0.6}]
rect metal2 [expr {$h_x1 + 4.5}] 1.0 [expr {$h_x1 + 4.9}] [expr {$hy - 0.6}]
via via1 [expr {$h_x1 + 4.5}] 1.0 [expr {$h_x1 + 4.9}] 1.6
lassign [strap shunt 8 0.15 1 [expr {$hy + 0.6}] [expr {$hy + 2.1}]] h1 h2
rect metal2 $h2 [expr {$hy + 0.6}] [expr {$z_riser + 0.6}] [expr {$hy + 2.1}]
ring_tie shunt bottom 0.4
rect metal1 [expr {$h_x1 + 1.5}] 1.0 [expr {$h_x1 + 2.0}] 3.38

# FG: both gate rows, the compensation resistor and the pin
set fg_top [gate_strap shunt 8 0.15 5 1]
set fg_bottom [gate_strap shunt 8 0.15 5 -1]
set fg_east [expr {$h_x2 + 0.2}]
set fg_x [expr {$h_x1 + 0.1}]
rect metal1 [strip shunt 8 0.15 8] [expr {$fg_top - 0.115}] [expr {$fg_east + 0.3}] [expr {$fg_top + 0.115}]
rect metal1 $fg_x [expr {$fg_bottom - 0.115}] [expr {$fg_east + 0.3}] [expr {$fg_bottom + 0.115}]
rect metal1 $fg_east [expr {$fg_bottom - 0.115}] [expr {$fg_east + 0.3}] [expr {$fg_top + 0.115}]
lassign [center rcomp] rx ry
set rc_end [expr {$rc_l / 2.0 + 1.0}]
rect metal1 $fg_east [expr {$ry - $rc_end - 0.5}] $rx [expr {$ry - $rc_end}]
via via1 $fg_x [expr {$fg_bottom - 0.13}] [expr {$fg_x + 0.4}] [expr {$fg_bottom + 0.13}]
rect metal2 $fg_x 0.0 [expr {$fg_x + 0.4}] [expr {$fg_bottom + 0.17}]
pin FG metal2 $fg_x 0.0 [expr {$fg_x + 0.4}] 1.0
ring_tie rcomp bottom 0.4

# compensation: resistor top to the capacitor's top plate, up through metal4
set fc_y [expr {$ry + $rc_end}]
via via1 [expr {$rx - 0.2}] [expr {$fc_y - 0.3}] [expr {$rx + 0.2}] [expr {$fc_y + 0.3}]
via via2 [expr {$rx - 0.2}] [expr {$fc_y - 0.3}] [expr {$rx + 0.2}] [expr {$fc_y + 0.3}]
rect metal3 [expr {$rx - 0.4}] [expr {$fc_y - 0.4}] [expr {$rx + 0.4}] [expr {$fc_y + 0.4}]
rect via3 [expr {$rx - 0.2}] [expr {$fc_y - 0.2}] [expr {$rx + 0.2}] [expr {$fc_y + 0.2}]
lassign [center ccomp] cx cy
rect metal4 [expr {$rx - 0.4}] [expr {$fc_y - 0.4}] [expr {$cx - 3.0}] [expr {$fc_y + 0.4}]

# capacitor bottom plate to the Z riser
rect metal3 [expr {$cx + 4.5}] [expr {$cy - 1.0}] [expr {$z_riser + 0.6}] [expr {$cy + 1.0}]
via via2 $z_riser [expr {$cy - 0.8}] [expr {$z_riser + 0.6}] [expr {$cy + 0.8}]

# Z riser and pin
rect metal2 $z_riser [expr {$hy + 0.6}] [expr {$z_riser + 0.6}] [expr {$sy - 1.5}]
pin Z metal2 $z_riser [expr {$iy - 0.5}] $width [expr {$iy + 0.5}]

# supply rails
rect metal1 0.0 0.0 $width 2.0
rect metal1 0.0 [expr {$top - 2.0}] $width $top
pin VSS metal1 0.0 0.0 $width 2.0
pin VDD metal1 0.0 [expr {$top - 2.0}] $width $top
