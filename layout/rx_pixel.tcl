# rx_pixel: rx_core with its loops closed and rx_disc in the core's free area, east of the follower

set disc_x 131.0
set disc_y 62.2

set core [place rx_core xcore 0.0 0.0]
close_loops $core
set disc [place rx_disc xdisc $disc_x $disc_y]

# ports, in the subcircuit's order
foreach name {VDD VSS} {
    lassign [dict get $core $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}
foreach name {VDDD VSSD} {
    lassign [dict get $disc $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}
foreach name {Y Z} {
    lassign [dict get $core $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}
foreach name {HIT RANGE EN THR4 THR3 THR2 THR1 THR0} {
    lassign [dict get $disc $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}
foreach name {VREF VRET IBIAS} {
    lassign [dict get $core $name] layer x1 y1 x2 y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# Z: metal3 from the follower's pin straight into the discriminator's own Z riser
lassign [pin_box $core Z] x1 y1 x2 y2
set z_y [expr {($y1 + $y2) / 2.0}]
set z_x [expr {$x2 - 0.4}]
stack metal2 metal3 [expr {$z_x - 0.2}] [expr {$z_y - 0.2}] [expr {$z_x + 0.2}] [expr {$z_y + 0.2}]
rect metal3 [expr {$z_x - 0.2}] [expr {$z_y - 0.2}] [expr {$disc_x + 0.7}] [expr {$z_y + 0.2}]

# the channel's range comes from the discriminator: RCORE west to the core's RANGE line
lassign [pin_box $disc RCORE] x1 y1 x2 y2
lassign [pin_box $core RANGE] r1 s1 r2 s2
set rc_y [expr {($y1 + $y2) / 2.0}]
rect metal2 $r1 [expr {$rc_y - 0.2}] $x2 [expr {$rc_y + 0.2}]

# BD: along the core's own track, then up in metal2 across the core's other tracks
lassign [pin_box $core BD] b1 c1 b2 c2
lassign [pin_box $disc BD] d1 e1 d2 e2
set bd_y [expr {($c1 + $c2) / 2.0}]
set bd_x [expr {($d1 + $d2) / 2.0}]
rect metal3 $b1 $c1 [expr {$bd_x + 0.26}] $c2
stack metal2 metal3 [expr {$bd_x - 0.2}] [expr {$bd_y - 0.2}] [expr {$bd_x + 0.2}] [expr {$bd_y + 0.2}]
rect metal2 [expr {$bd_x - 0.2}] $bd_y [expr {$bd_x + 0.2}] [expr {$e1 + 0.5}]

# supplies: the discriminator's metal3 straps under the core's metal5 VDD and metal4 VSS straps
# the discriminator's VDD strap sits east of the core's metal5 strap, clear of the holder's MIM,
# so a metal4 pad reaches west over the DAC to a via4 under metal5
lassign [pin_box $disc VDD] v1 w1 v2 w2
lassign [pin_box $core VDD] p1 q1 p2 q2
set m5_x1 [expr {$p1 + 0.05}]
set m5_x2 [expr {$p2 - 0.05}]
foreach y {120.0 130.0 140.0 155.0} {
    stack metal3 metal4 [expr {$v1 + 0.1}] [expr {$y - 0.5}] [expr {$v2 - 0.1}] [expr {$y + 0.5}]
    rect metal4 [expr {$m5_x1 - 0.2}] [expr {$y - 0.8}] $v2 [expr {$y + 0.8}]
    rect via4 $m5_x1 [expr {$y - 0.6}] $m5_x2 [expr {$y + 0.6}]
}
lassign [pin_box $disc VSS] v1 w1 v2 w2
foreach y {70.0 80.0 90.0 100.0} {
    stack metal3 metal4 [expr {$v1 + 0.1}] [expr {$y - 0.5}] [expr {$v2 - 0.1}] [expr {$y + 0.5}]
}
