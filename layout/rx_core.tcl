# rx_core: rx_input and rx_bias on the bottom row, rx_mirror and rx_range on the top row,
# rx_follower stacked over rx_range so its X lands on the string's top end

proc size_of {ports} {
    lassign [pin_box $ports VDD] x1 y1 x2 y2
    return [list $x2 $y2]
}

# a leaf's metal2 pin carried in metal2 at its own width to a metal3 track at y
proc drop {ports name y} {
    lassign [pin_box $ports $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal2 $x1 [expr {min($y1, $y - 0.3)}] $x2 [expr {max($y2, $y + 0.3)}]
    stack metal2 metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return $x
}

# leaves
set input [place rx_input xinput 0.0 0.0]
lassign [size_of [ports_of rx_input]] input_width input_height
set bias_x [expr {$input_width + 3.0}]
set bias [place rx_bias xbias $bias_x 0.0]
lassign [size_of [ports_of rx_bias]] bias_width bias_height

set top_y [expr {$input_height + 11.4}]
set mirror [place rx_mirror xmirror 0.0 $top_y]
lassign [size_of [ports_of rx_mirror]] mirror_width mirror_height
set range_x [expr {$mirror_width + 5.0}]
set range [place rx_range xrange $range_x $top_y]
set range_height [lindex [size_of [ports_of rx_range]] 1]

set follower_y [expr {$top_y + $range_height + 5.0}]
set follower_x [expr {[pin_x $range X] - ([pin_x [ports_of rx_follower] X])}]
set follower [place rx_follower xfollower $follower_x $follower_y]

set vdd_x [expr {$bias_x + $bias_width + 1.0}]
set vss_x [expr {$bias_x + $bias_width + 4.0}]

# channel tracks, metal3, upward from the bottom row
set track [expr {$input_height + 1.2}]
foreach net {VREF Y M NC NS PC PF NF} {
    set track_y($net) $track
    set track [expr {$track + 1.2}]
}

# ports, in the subcircuit's order
# VDD and VSS come last in drawing but first in order, so their labels go on the straps now
rect metal5 $vdd_x [expr {$bias_height - 2.0}] [expr {$vdd_x + 2.0}] [expr {$top_y + $mirror_height}]
rect metal4 $vss_x 0.0 [expr {$vss_x + 2.0}] [expr {$follower_y + 2.0}]
pin VDD metal5 $vdd_x [expr {$top_y + $mirror_height - 2.0}] [expr {$vdd_x + 2.0}] [expr {$top_y + $mirror_height}]
pin VSS metal4 $vss_x 0.0 [expr {$vss_x + 2.0}] 2.0

# Y: input to the mirror's Y sink, and out to the west edge
drop $input Y $track_y(Y)
set y_mirror [drop $mirror Y $track_y(Y)]
hwire metal3 $track_y(Y) 0.0 $y_mirror
pin Y metal3 0.0 [expr {$track_y(Y) - 0.25}] 0.5 [expr {$track_y(Y) + 0.25}]

# Z at the follower's east edge
lassign [pin_box $follower Z] x1 y1 x2 y2
pin Z metal2 $x1 $y1 $x2 $y2

# RANGE and VRET at the string's south edge, VREF on the input's north edge
# the string and gate current return on VRET at the string's own wide pin; VREF only reaches the pair's gate
# the VREF track stays free for the join that rx_channel draws
lassign [pin_box $range RANGE] x1 y1 x2 y2
pin RANGE metal2 $x1 $y1 $x2 $y2
lassign [pin_box $input VREF] x1 y1 x2 y2
pin VREF metal2 $x1 $y1 $x2 $y2
lassign [pin_box $range VREF] x1 y1 x2 y2
pin VRET metal2 $x1 $y1 $x2 $y2

lassign [pin_box $bias IBIAS] x1 y1 x2 y2
pin IBIAS metal2 $x1 $y1 $x2 $y2

# loop probe pairs, left open here and joined in rx_channel
foreach {name cell} [list AO $input SG $input FA $follower FG $follower] {
    lassign [pin_box $cell $name] x1 y1 x2 y2
    pin $name metal2 $x1 $y1 $x2 $y2
}

# M: shunt drain to the mirror input, straight across the channel
set m_input [drop $input M $track_y(M)]
set m_mirror [drop $mirror M $track_y(M)]
hwire metal3 $track_y(M) $m_input $m_mirror

# bias lines to the mirror
foreach net {NC NS PC} {
    set bias_drop($net) [drop $bias $net $track_y($net)]
    hwire metal3 $track_y($net) [drop $mirror $net $track_y($net)] $bias_drop($net)
}

# PT across the gap between the bottom-row cells
lassign [pin_box $input PT] x1 y1 x2 y2
lassign [pin_box $bias PT] u1 v1 u2 v2
set jog [expr {($input_width + $bias_x) / 2.0}]
rect metal2 $x1 $y1 [expr {$jog + 0.25}] $y2
rect metal2 [expr {$jog - 0.25}] [expr {min($y1, $v1)}] [expr {$jog + 0.25}] [expr {max($y2, $v2)}]
rect metal2 [expr {$jog - 0.25}] $v1 $u2 $v2

# PF and NF up the gap west of the string, then over in metal4 to the follower's south edge
set pf_x [expr {$mirror_width + 1.0}]
set nf_x [expr {$mirror_width + 2.0}]
set x_x [expr {$mirror_width + 3.7}]
set nf_y [expr {$follower_y - 2.4}]
set pf_y [expr {$follower_y - 1.4}]
foreach {net gap_x over_y} [list PF $pf_x $pf_y NF $nf_x $nf_y] {
    hwire metal3 $track_y($net) [drop $bias $net $track_y($net)] $gap_x
    vwire metal3 $gap_x $track_y($net) $over_y
    stack metal3 metal4 [expr {$gap_x - 0.2}] [expr {$over_y - 0.2}] [expr {$gap_x + 0.2}] [expr {$over_y + 0.2}]
    set to_x [pin_x $follower $net]
    hwire metal4 $over_y $gap_x $to_x
    lassign [pin_box $follower $net] x1 y1 x2 y2
    vwire metal4 $to_x $over_y [expr {$y1 + 0.5}] 0.6
    stack metal2 metal4 [expr {$to_x - 0.2}] [expr {$y1 + 0.3}] [expr {$to_x + 0.2}] [expr {$y1 + 0.7}]
}

# X: mirror output east in metal2 under PF and NF, up the gap, over to the follower input
lassign [pin_box $mirror X] x1 y1 x2 y2
set x_y [expr {($y1 + $y2) / 2.0}]
rect metal2 $x1 $y1 [expr {$x_x + 0.25}] $y2
stack metal2 metal3 [expr {$x_x - 0.2}] [expr {$x_y - 0.2}] [expr {$x_x + 0.2}] [expr {$x_y + 0.2}]
set x_over [expr {$follower_y - 3.4}]
vwire metal3 $x_x $x_y $x_over 0.4
set x_pin [pin_x $follower X]
hwire metal3 $x_over $x_x $x_pin 0.4
lassign [pin_box $follower X] x1 y1 x2 y2
vwire metal3 $x_pin $x_over [expr {$y1 + 0.5}] 0.4
rect metal2 [expr {$x_pin - 0.2}] $y1 [expr {$x_pin + 0.2}] [expr {$y1 + 0.9}]
stack metal2 metal3 [expr {$x_pin - 0.14}] [expr {$y1 + 0.3}] [expr {$x_pin + 0.14}] [expr {$y1 + 0.7}]
pin X metal3 [expr {$x_pin - 0.2}] [expr {$x_over - 0.2}] [expr {$x_pin + 0.2}] [expr {$x_over + 0.2}]

# XS: the string's top end, left apart from X here
lassign [pin_box $range X] x1 y1 x2 y2
pin XS metal2 $x1 $y1 $x2 $y2

# BD: the sink line offered to the discriminator, labelled on its track at the bias drop
set x $bias_drop(NS)
pin BD metal3 [expr {$x - 0.25}] [expr {$track_y(NS) - 0.25}] [expr {$x + 0.25}] [expr {$track_y(NS) + 0.25}]

# ground in metal4: bottom rails joined in metal1, top-row rails through stacks
rect metal1 0.0 0.0 [expr {$vss_x + 2.0}] 2.0
stack metal1 metal4 [expr {$vss_x + 0.3}] 0.3 [expr {$vss_x + 1.7}] 1.7
lassign [pin_box $mirror VSS] x1 y1 x2 y2
rect metal4 [expr {$x1 + 1.0}] $y1 [expr {$vss_x + 2.0}] $y2
foreach {cell start stop} [list $mirror 2.0 12.0 $mirror 40.0 48.0 $range 2.0 12.0 $range 40.0 46.0] {
    lassign [pin_box $cell VSS] x1 y1 x2 y2
    stack metal1 metal4 [expr {$x1 + $start}] [expr {$y1 + 0.3}] [expr {$x1 + $stop}] [expr {$y2 - 0.3}]
}
lassign [pin_box $follower VSS] x1 y1 x2 y2
rect metal4 [expr {$x1 + 15.0}] $y1 [expr {$vss_x + 2.0}] $y2
stack metal1 metal4 [expr {$x1 + 15.2}] [expr {$y1 + 0.3}] [expr {$x1 + 20.0}] [expr {$y2 - 0.3}]

# supply in metal5, over the ground lines: bottom rails through a metal1 jog, every rail through a stack
lassign [pin_box $input VDD] x1 y1 x2 y2
lassign [pin_box $bias VDD] u1 v1 u2 v2
rect metal1 $x2 $v1 $u1 $y2
rect metal1 [expr {$x2 - 1.0}] $y1 $x2 $y2
rect metal1 $u1 $v1 [expr {$u1 + 1.0}] $v2
rect metal5 [expr {$u2 - 10.0}] $v1 [expr {$vdd_x + 2.0}] $v2
stack metal1 metal5 [expr {$u2 - 9.5}] [expr {$v1 + 0.2}] [expr {$u2 - 1.0}] [expr {$v2 - 0.2}]
foreach {cell start stop} [list $mirror 2.0 60.0 $range 2.0 18.0 $range 36.0 46.0 $follower 4.0 18.0] {
    lassign [pin_box $cell VDD] x1 y1 x2 y2
    rect metal5 [expr {$x1 + $start}] $y1 [expr {$vdd_x + 2.0}] $y2
    stack metal1 metal5 [expr {$x1 + $start}] [expr {$y1 + 0.2}] [expr {$x1 + $stop}] [expr {$y2 - 0.2}]
}
