# rx_disc: one-shot and holder on the bottom row, comparator and DAC on the top row,
# a routing channel between the rows and the supply straps down the east side

set row_gap 1.5
set channel_bottom 46.5
set top_y 55.0
set track_pitch 0.85
set strap_vdd {84.7 85.7}
set strap_vss {86.25 87.25}
set width 87.5
set wire 0.4

# each net's channel track, bottom up
set track_order {BD ZB Z PG BN EN RANGE ENL ACQB}

proc disc_via2 {x y} {
    stack metal2 metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc disc_pin_y {ports name} {
    lassign [pin_box $ports $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# a net's riser from y down to the channel's top in metal3, then in metal2 across the tracks above its own
proc disc_descend {net x y} {
    global top_y track wire
    vwire metal3 $x $y [expr {$top_y - 0.6}] $wire
    disc_via2 $x [expr {$top_y - 0.6}]
    vwire metal2 $x [expr {$top_y - 0.6}] $track($net) $wire
    disc_via2 $x $track($net)
    disc_reach $net $x
}

# a pin on a row edge carried in metal2 to its track, and onto the track in metal3
proc disc_drop {ports name y} {
    global wire
    lassign [pin_box $ports $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire metal2 $x [expr {($y1 + $y2) / 2.0}] $y $wire
    disc_via2 $x $y
    return $x
}

# rows
set acq [place rx_disc_acq xacq 0.0 0.0]
set acq_width [lindex [pin_box $acq VSS] 2]
set hold_x [expr {$acq_width + $row_gap}]
set hold [place rx_disc_hold xhold $hold_x 0.0]
set comp [place rx_disc_comp xcomp 0.0 $top_y]
set comp_width [lindex [pin_box $comp VSS] 2]
set dac_x [expr {$comp_width + $row_gap}]
set dac [place rx_disc_dac xdac $dac_x $top_y]
set height [lindex [pin_box $dac VDD] 3]

# channel tracks
set k 0
foreach net $track_order {
    set track($net) [expr {$channel_bottom + 1.0 + $k * $track_pitch}]
    set span($net) {}
    incr k
}

proc disc_reach {net x} {
    global span
    lappend span($net) $x
}

# row pins onto their tracks
foreach {ports nets} [list $comp {BD BN ACQB ENL} $dac {PG BN BD} $hold {Z ZB BN BD} $acq {EN RANGE ENL ACQB PG}] {
    foreach net $nets {
        disc_reach $net [disc_drop $ports $net $track($net)]
    }
}

# Z from the comparator's west pin, in metal3 clear of the comparator's own metal3, into the channel
set z_x 0.3
set z_y [disc_pin_y $comp Z]
disc_via2 $z_x $z_y
disc_descend Z $z_x $z_y

# ZT and ZB between the comparator and the DAC, in the gap between them
set gap_x [expr {$comp_width + $row_gap / 2.0}]
set zt_comp [disc_pin_y $comp ZT]
set zt_dac [disc_pin_y $dac ZT]
hwire metal2 $zt_comp [expr {$comp_width - 0.5}] $gap_x $wire
vwire metal2 $gap_x $zt_comp $zt_dac $wire
hwire metal2 $zt_dac $gap_x [expr {$dac_x + 0.5}] $wire
set zb_comp [disc_pin_y $comp ZB]
set zb_dac [disc_pin_y $dac ZB]
hwire metal2 $zb_comp [expr {$comp_width - 0.5}] $gap_x $wire
disc_via2 $gap_x $zb_comp
hwire metal2 $zb_dac $gap_x [expr {$dac_x + 0.5}] $wire
disc_via2 $gap_x $zb_dac
disc_descend ZB $gap_x $zb_dac

# EN and RANGE from the north edge, over the comparator in metal3 where it has none
set in_x(EN) 12.0
set in_x(RANGE) 13.4
foreach net {EN RANGE} {
    set x $in_x($net)
    disc_descend $net $x [expr {$height - 0.3}]
    pin $net metal3 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
}

# FAST across the bottom row's gap, BD up the same gap from the south edge
set gap_low [expr {$acq_width + $row_gap / 2.0}]
set fast_acq [disc_pin_y $acq FAST]
set fast_hold [disc_pin_y $hold FAST]
hwire metal2 $fast_acq [expr {$acq_width - 0.5}] $gap_low $wire
vwire metal2 $gap_low $fast_acq $fast_hold $wire
hwire metal2 $fast_hold $gap_low [expr {$hold_x + 0.5}] $wire
# metal3 can't pass here, as both MIM plates come within 1.34 um, so BD dips under FAST in metal1
set under [expr {$fast_acq - 0.9}]
set over [expr {$fast_acq + 0.9}]
vwire metal2 $gap_low 0.3 $under $wire
via via1 [expr {$gap_low - 0.13}] [expr {$under - 0.2}] [expr {$gap_low + 0.13}] [expr {$under + 0.2}]
vwire metal1 $gap_low $under $over $wire
via via1 [expr {$gap_low - 0.13}] [expr {$over - 0.2}] [expr {$gap_low + 0.13}] [expr {$over + 0.2}]
vwire metal2 $gap_low $over $track(BD) $wire
disc_via2 $gap_low $track(BD)
disc_reach BD $gap_low
pin BD metal2 [expr {$gap_low - 0.2}] 0.0 [expr {$gap_low + 0.2}] 1.0

# the tracks themselves
foreach net $track_order {
    set xs [lsort -real $span($net)]
    hwire metal3 $track($net) [lindex $xs 0] [lindex $xs end] 0.52
}

# RCORE out at the west edge
lassign [pin_box $acq RCORE] x1 y1 x2 y2
pin RCORE metal2 $x1 $y1 $x2 $y2

# Z's pin on the comparator's own, where the channel's follower meets it
lassign [pin_box $comp Z] x1 y1 x2 y2
pin Z metal2 $x1 $y1 $x2 $y2

# north edge: HIT and the logic supply from the comparator, the code from the DAC
foreach net {HIT VDDD VSSD} {
    set x [pin_x $comp $net]
    lassign [pin_box $comp $net] x1 y1 x2 y2
    vwire metal2 $x $y2 $height $wire
    pin $net metal2 $x1 [expr {$height - 1.0}] $x2 $height
}
foreach bit {4 3 2 1 0} {
    lassign [pin_box $dac THR$bit] x1 y1 x2 y2
    pin THR$bit metal2 $x1 $y1 $x2 $y2
}

# supply straps, metal3 down the east side, 1.34 um clear of the holder's MIM plate
lassign $strap_vdd vdd_x1 vdd_x2
lassign $strap_vss vss_x1 vss_x2
rect metal3 $vdd_x1 0.0 $vdd_x2 $height
rect metal3 $vss_x1 0.0 $vss_x2 $height
foreach {ports nets} [list $acq {VDD VSS} $hold {VDD VSS} $comp {VSS} $dac {VDD VSS}] {
    foreach net $nets {
        if {$net eq "VDD"} { lassign $strap_vdd x1 x2 } else { lassign $strap_vss x1 x2 }
        lassign [pin_box $ports $net] r1 s1 r2 s2
        rect metal1 $r1 $s1 $x2 $s2
        stack metal1 metal3 [expr {$x1 + 0.15}] [expr {$s1 + 0.3}] [expr {$x2 - 0.15}] [expr {$s2 - 0.3}]
    }
}

# the comparator's VDD rail up its west edge to the DAC's, which the DAC cannot let through
lassign [pin_box $comp VDD] r1 s1 r2 s2
lassign [pin_box $dac VDD] d1 t1 d2 t2
rect metal1 0.0 $s1 1.5 $t2
rect metal1 0.0 $t1 [expr {$d1 + 0.5}] $t2
pin VDD metal3 $vdd_x1 [expr {$height - 1.0}] $vdd_x2 $height
pin VSS metal3 $vss_x1 [expr {$height - 1.0}] $vss_x2 $height
