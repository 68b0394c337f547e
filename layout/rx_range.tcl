# rx_range: string D B B A B B D with the gate under A, drivers at the east end

set width 56.0
set rail 2.0
set top 44.0

# string, seven equal units in one guard ring
# unit k: 0 and 6 dummies, 1 r4, 2 r2, 3 r1, 4 r3, 5 r5
device string sky130_fd_pr__res_high_po_5p73 0.5 17.0 l 16.37 nx 7 guard 1
lassign [center string] sx sy
set pitch 6.21

proc pad_x {k} {
    global sx pitch
    set x1 [expr {$sx - 21.475 + $k * $pitch}]
    return [list $x1 [expr {$x1 + 5.69}]]
}
# terminal pads sit 0.89 um inside the array's box, the ring 0.265 um
lassign [bounds string] sx1 sy1 sx2 sy2
set top_y2 [expr {$sy2 - 0.89}]
set top_y1 [expr {$top_y2 - 2.045}]
set bot_y1 [expr {$sy1 + 0.89}]
set bot_y2 [expr {$bot_y1 + 2.045}]

# gate A to VREF, fingers of 10 um centred under A
set fingers 20
set finger 0.48
set gate_width [expr {$fingers * $finger + 1.51}]
device gate sky130_fd_pr__nfet_01v8_lvt [expr {19.72 - $gate_width / 2.0}] 3.0 w 10 l 0.15 nf $fingers guard 1
lassign [center gate] gx gy

# gate drain strap, A on the odd strips
rect metal2 [expr {[strip gate $fingers 0.15 1] - 0.2}] [expr {$gy + 3.0}] 30.005 [expr {$gy + 4.5}]
for {set k 1} {$k < $fingers} {incr k 2} {
    set x [strip gate $fingers 0.15 $k]
    via via1 [expr {$x - 0.13}] [expr {$gy + 3.1}] [expr {$x + 0.13}] [expr {$gy + 4.4}]
}

# gate source strap, VREF on the even strips
# wide, because every ohm from A through the gate to VREF costs 0.08 % of the range ratio
rect metal2 [expr {[strip gate $fingers 0.15 0] - 0.2}] [expr {$gy - 4.5}] 38.0 [expr {$gy - 1.0}]
for {set k 0} {$k <= $fingers} {incr k 2} {
    set x [strip gate $fingers 0.15 $k]
    via via1 [expr {$x - 0.13}] [expr {$gy - 4.4}] [expr {$x + 0.13}] [expr {$gy - 1.1}]
}

# gate fingers, contacts alternate top and bottom
set onn_x [expr {[strip gate $fingers 0.15 $fingers] + 0.94}]
rect metal1 [expr {[strip gate $fingers 0.15 0]}] [expr {$gy + 5.15}] [expr {$onn_x + 0.3}] [expr {$gy + 5.4}]
rect metal1 [expr {[strip gate $fingers 0.15 0]}] [expr {$gy - 5.4}] [expr {$onn_x + 0.3}] [expr {$gy - 5.15}]
rect metal1 $onn_x [expr {$gy - 5.4}] [expr {$onn_x + 0.3}] [expr {$gy + 5.4}]

# gate ring to VSS
ring_tie gate bottom
lassign [bounds gate] gx1 gy1 gx2 gy2
rect metal1 [expr {$gx1 + 1.0}] [expr {$gy1 + 0.15}] [expr {$gx2 - 1.0}] [expr {$gy1 + 0.38}]
foreach x [list [expr {$gx1 + 1.0}] [expr {$gx - 0.5}] [expr {$gx2 - 2.0}]] {
    rect metal1 $x 1.0 [expr {$x + 1.0}] [expr {$gy1 + 0.38}]
}

# A: r1 and r2 bottoms, down to the gate drain strap
lassign [pad_x 2] a1 a2
lassign [pad_x 3] b1 b2
rect metal1 $a2 $bot_y1 $b1 $bot_y2
via via1 [expr {$a2 - 1.2}] [expr {$bot_y1 + 0.3}] [expr {$a2 - 0.1}] [expr {$bot_y2 - 0.3}]
via via1 [expr {$b1 + 0.1}] [expr {$bot_y1 + 0.3}] [expr {$b1 + 1.2}] [expr {$bot_y2 - 0.3}]
rect metal2 [expr {$a2 - 1.2}] [expr {$gy + 3.0}] [expr {$b1 + 1.2}] [expr {$bot_y2 - 0.3}]

# B2: r4 and r3 bottoms, under the string's ring
lassign [pad_x 1] c1 c2
lassign [pad_x 4] d1 d2
# the B routes carry the signal current in the high range, so they are wide
set track [expr {$sy1 - 0.705}]
rect metal1 [expr {$c1 + 1.5}] [expr {$track - 0.35}] [expr {$c1 + 2.5}] $bot_y2
rect metal1 [expr {$d1 + 1.5}] [expr {$track - 0.35}] [expr {$d1 + 2.5}] $bot_y2
rect metal1 [expr {$c1 + 1.5}] [expr {$track - 0.35}] [expr {$d1 + 2.5}] [expr {$track + 0.35}]

# VREF: r5 bottom, down to the gate source strap and the pin
lassign [pad_x 5] e1 e2
via via1 [expr {$e1 + 0.6}] [expr {$bot_y1 + 0.3}] [expr {$e2 - 0.6}] [expr {$bot_y2 - 0.3}]
rect metal2 [expr {$e1 + 0.6}] 0.0 [expr {$e2 - 0.6}] [expr {$bot_y2 - 0.3}]
pin VREF metal2 [expr {$e1 + 0.6}] 0.0 [expr {$e2 - 0.6}] 1.0

# B1: r2 and r3 tops, over r1
set b1_track [expr {$sy2 + 0.705}]
lassign [pad_x 2] f1 f2
rect metal1 [expr {$f1 + 1.5}] $top_y1 [expr {$f1 + 2.5}] [expr {$b1_track + 0.4}]
rect metal1 [expr {$d1 + 1.5}] $top_y1 [expr {$d1 + 2.5}] [expr {$b1_track + 0.4}]
rect metal1 [expr {$f1 + 1.5}] [expr {$b1_track - 0.4}] [expr {$d1 + 2.5}] [expr {$b1_track + 0.4}]

# B3: r4 and r5 tops, over r2 to r3
set b3_track [expr {$sy2 + 1.905}]
rect metal1 [expr {$c1 + 1.5}] $top_y1 [expr {$c1 + 2.5}] [expr {$b3_track + 0.4}]
rect metal1 [expr {$e1 + 1.5}] $top_y1 [expr {$e1 + 2.5}] [expr {$b3_track + 0.4}]
rect metal1 [expr {$c1 + 1.5}] [expr {$b3_track - 0.4}] [expr {$e1 + 2.5}] [expr {$b3_track + 0.4}]

# X: r1 top, straight up to the north edge
# short and wide, because its resistance adds to both ranges and costs ratio
via via1 [expr {$b1 + 0.6}] [expr {$top_y1 + 0.3}] [expr {$b2 - 0.6}] [expr {$top_y2 - 0.3}]
rect metal2 [expr {$b1 + 0.6}] [expr {$top_y1 + 0.3}] [expr {$b2 - 0.6}] $top
pin X metal2 [expr {$b1 + 0.6}] [expr {$top - 1.0}] [expr {$b2 - 0.6}] $top

# dummies, both ends to the string's ring on VSS
ring_tie string left
ring_tie string right
foreach {k side} {0 left 6 right} {
    lassign [pad_x $k] p1 p2
    if {$side eq "left"} {
        set ring [expr {$sx1 + 0.265}]
        rect metal1 [expr {$ring - 0.115}] $bot_y1 $p1 $bot_y2
        rect metal1 [expr {$ring - 0.115}] $top_y1 $p1 $top_y2
    } else {
        set ring [expr {$sx2 - 0.265}]
        rect metal1 $p2 $bot_y1 [expr {$ring + 0.115}] $bot_y2
        rect metal1 $p2 $top_y1 [expr {$ring + 0.115}] $top_y2
    }
    rect metal1 [expr {$ring - 0.115}] [expr {$sy1 + 1.0}] [expr {$ring + 0.115}] [expr {$sy2 - 1.0}]
}
set left_ring [expr {$sx1 + 0.265}]
rect metal1 [expr {$left_ring - 0.115}] 1.0 [expr {$left_ring + 0.115}] [expr {$sy1 + 1.2}]

# token PMOS half, between the gate and the VREF riser
device token sky130_fd_pr__pfet_01v8_lvt 28.5 7.0 w 2 l 0.35 nf 1 guard 1
lassign [center token] tx ty
via via1 [expr {$tx - 0.35}] [expr {$ty - 0.7}] [expr {$tx - 0.09}] [expr {$ty + 0.7}]
rect metal2 [expr {$tx - 0.35}] [expr {$gy - 1.5}] [expr {$tx - 0.09}] [expr {$ty + 0.7}]
via via1 [expr {$tx + 0.09}] [expr {$ty - 0.7}] [expr {$tx + 0.35}] [expr {$ty + 0.7}]
rect metal2 [expr {$tx + 0.09}] [expr {$ty - 0.7}] [expr {$tx + 0.35}] [expr {$gy + 3.5}]

# token well to VDD, up the gap between r4 and r5
ring_tie token top 0.4
lassign [bounds token] kx1 ky1 kx2 ky2
set ring [expr {$ky2 - 0.265}]
rect metal1 [expr {$kx1 + 0.4}] [expr {$ring - 0.115}] 31.45 [expr {$ring + 0.115}]
via via1 31.1 [expr {$ring - 0.13}] 31.45 [expr {$ring + 0.13}]
rect metal2 31.1 [expr {$ring - 0.13}] 31.45 [expr {$top - 0.5}]
via via1 31.1 [expr {$top - 1.5}] 31.45 [expr {$top - 0.5}]

# drivers, RANGE high is the high range
# inputs run in metal2, outputs and sources in metal1
proc inverter {name center n_width p_width} {
    global top
    set n_box [device ${name}n sky130_fd_pr__nfet_01v8 [expr {$center - 1.055}] 3.0 w $n_width l 0.15 nf 1 guard 1]
    set p_height [expr {$p_width + 2.19}]
    set p_box [device ${name}p sky130_fd_pr__pfet_01v8 [expr {$center - 1.155}] [expr {$top - 2.5 - $p_height}] w $p_width l 0.15 nf 1 guard 1]
    set n_y [expr {(3.0 + [lindex $n_box 3]) / 2.0}]
    set p_y [expr {([lindex $p_box 1] + [lindex $p_box 3]) / 2.0}]

    # gate, n top pad to p bottom pad
    set n_gate [expr {$n_y + $n_width / 2.0 + 0.275}]
    set p_gate [expr {$p_y - $p_width / 2.0 - 0.275}]
    via via1 [expr {$center - 0.13}] [expr {$n_gate - 0.13}] [expr {$center + 0.13}] [expr {$n_gate + 0.13}]
    via via1 [expr {$center - 0.13}] [expr {$p_gate - 0.13}] [expr {$center + 0.13}] [expr {$p_gate + 0.13}]
    rect metal2 [expr {$center - 0.13}] [expr {$n_gate - 0.17}] [expr {$center + 0.13}] [expr {$p_gate + 0.17}]
    gate_pad $center [expr {$n_y - $n_width / 2.0 - 0.275}]
    gate_pad $center [expr {$p_y + $p_width / 2.0 + 0.275}]

    # output, the two left strips
    set out [expr {$center - 1.3}]
    rect metal1 [expr {$out - 0.15}] [expr {$n_y - 0.15}] [expr {$center - 0.22}] [expr {$n_y + 0.15}]
    rect metal1 [expr {$out - 0.15}] [expr {$p_y - 0.15}] [expr {$center - 0.22}] [expr {$p_y + 0.15}]
    rect metal1 [expr {$out - 0.15}] [expr {$n_y - 0.15}] [expr {$out + 0.15}] [expr {$p_y + 0.15}]

    # sources to the rails
    set source [expr {$center + 1.3}]
    rect metal1 [expr {$center + 0.22}] [expr {$n_y - 0.15}] [expr {$source + 0.15}] [expr {$n_y + 0.15}]
    rect metal1 [expr {$source - 0.15}] 1.0 [expr {$source + 0.15}] [expr {$n_y + 0.15}]
    rect metal1 [expr {$center + 0.22}] [expr {$p_y - 0.15}] [expr {$source + 0.15}] [expr {$p_y + 0.15}]
    rect metal1 [expr {$source - 0.15}] [expr {$p_y - 0.15}] [expr {$source + 0.15}] [expr {$top - 1.0}]

    # rings to the rails
    ring_tie ${name}n bottom 0.4
    rect metal1 [expr {[lindex $n_box 0] + 0.4}] 1.0 [expr {[lindex $n_box 2] - 0.4}] [expr {3.0 + 0.38}]
    ring_tie ${name}p top 0.4
    rect metal1 [expr {[lindex $p_box 0] + 0.4}] [expr {[lindex $p_box 3] - 0.38}] [expr {[lindex $p_box 2] - 0.4}] [expr {$top - 1.0}]
    return [list $out $n_gate $p_gate]
}
lassign [inverter inv2 48.0 0.5 1] onp_x
lassign [inverter inv1 53.0 3 6] onn_out range_gate

# RANGE in from the south edge
rect metal2 52.87 0.0 53.13 $range_gate
pin RANGE metal2 52.87 0.0 53.13 1.0

# ONN from the gate east to both inverters
set onn_y [expr {$gy + 5.275}]
rect metal1 $onn_x [expr {$onn_y - 0.125}] 40.3 [expr {$onn_y + 0.125}]
via via1 40.0 [expr {$onn_y - 0.13}] 40.3 [expr {$onn_y + 0.13}]
rect metal2 40.0 [expr {$onn_y - 0.13}] [expr {$onn_out + 0.15}] [expr {$onn_y + 0.13}]
via via1 [expr {$onn_out - 0.15}] [expr {$onn_y - 0.13}] [expr {$onn_out + 0.15}] [expr {$onn_y + 0.13}]

# ONP west to the token gate
set onp_y [expr {$ty + 1.32}]
gate_pad $tx [expr {$ty - 1.32}]
rect metal1 [expr {$tx - 0.145}] [expr {$onp_y - 0.115}] [expr {$onp_x + 0.15}] [expr {$onp_y + 0.115}]

# supply rails
rect metal1 0.0 0.0 $width $rail
rect metal1 0.0 [expr {$top - $rail}] $width $top
pin VSS metal1 0.0 0.0 $width $rail
pin VDD metal1 0.0 [expr {$top - $rail}] $width $top
