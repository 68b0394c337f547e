# rx_bias: IBIAS reference, the mirror lines and their four RC filters

# via1 with 0.32 um pads on metal1 and metal2, centred on x y
proc via_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a 0.3 um wire between two centre points on one axis
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# a point on a channel track; each track is drawn once from its first to its last point
proc tap {net x} {
    global track track_points
    via_at $x $track($net)
    lappend track_points($net) $x
}

# a port rectangle, labelled at the end so that the ports keep the subcircuit's order
proc port_rect {name layer x1 y1 x2 y2} {
    global ports
    set ports($name) [list $layer $x1 $y1 $x2 $y2]
}

# generator geometry, from a device's lower-left corner
# MOS strips sit on a pitch of l + 0.29, resistor segments on 0.83
proc strip_x {x0 l i} {
    return [expr {$x0 + 0.835 + $i * ($l + 0.29)}]
}

proc segment_x {x0 i} {
    return [expr {$x0 + 1.005 + $i * 0.83}]
}

# floorplan
# neighbouring devices abut their bounding boxes: Magic refuses guard-ring contacts
# that overlap between subcells
set south 1.6
set row 28.5
set height [expr {$row + 15.75}]
set top [expr {$height - 1.6}]

# channel tracks in metal1 between the south row and the device row
set y 24.05
foreach net {NS PC NF IBIAS ptd nfd PF NC} {
    set track($net) $y
    set y [expr {$y + 0.6}]
}

# south row: tail filter capacitor, resistor block, three NMOS filter capacitors
set cap_pt_y 2.3
device xcpt sky130_fd_pr__pfet_01v8_lvt 0 $cap_pt_y w 20 l 20 nf 1 \
    botc 0 viagb 100 viagt 100

set resistor_x 22.5
set resistor_l 13.75
device xrblock sky130_fd_pr__res_high_po_0p35 $resistor_x $south \
    l $resistor_l nx 32 viagb 100

set x [lindex [bounds xrblock] 2]
foreach net {NS PC NF} name {xcns xcpc xcnf} {
    set cap_x($net) $x
    set x [lindex [device $name sky130_fd_pr__nfet_01v8 $x $south w 20 l 20 nf 1 \
        botc 0 viagb 100 viagt 100] 2]
}
set width $x

# PMOS group, top-aligned under the VDD rail
set x 0
foreach {name key w nf device_height} {
    xpf_diode pf 8 2 9.84
    xpt_diode pt 10 1 11.84
    xnc_src nc 4 1 5.84
    xnf_src nf 4 1 5.84
} {
    set p_x($key) $x
    set p_y($key) [expr {$top - $device_height}]
    set x [lindex [device $name sky130_fd_pr__pfet_01v8_lvt $x $p_y($key) \
        w $w l 0.5 nf $nf topc 0 viagt 100] 2]
}

# NMOS row, bottom-aligned on its VSS strap
# each sink replica has its degeneration resistor on its west side
set x 9.6
foreach {name kind size} {
    xnf_diode nmos {6 1}
    xrnc res {8.6 1}
    xnc_rep nmos {2.6 1}
    xrref res {8.6 1}
    xref nmos {11.4 1}
    xrpt_sink res {2.9 1}
    xpt_sink nmos {9.5 3}
    xrpf_sink res {8.6 1}
    xpf_sink nmos {11.4 1}
} {
    set n_x($name) $x
    if {$kind eq "nmos"} {
        lassign $size w nf
        set box [device $name sky130_fd_pr__nfet_01v8 $x $row w $w l 1 nf $nf botc 0 viagb 100]
    } else {
        lassign $size l nx
        set box [device $name sky130_fd_pr__res_high_po_0p35 $x $row l $l nx $nx viagb 100]
    }
    set x [lindex $box 2]
}

# rails
port_rect VSS metal1 0 0 $width 2.0
port_rect VDD metal1 0 [expr {$height - 2.0}] $width $height

# filter capacitors: drain and source strips down to the ring
foreach x0 [list 0 $cap_x(NS) $cap_x(PC) $cap_x(NF)] y0 [list $cap_pt_y $south $south $south] {
    foreach dx {0.72 21.01} {
        rect metal1 [expr {$x0 + $dx}] [expr {$y0 + 0.3}] [expr {$x0 + $dx + 0.23}] [expr {$y0 + 0.8}]
    }
}

# tail capacitor ring up the west edge to the VDD rail
rect metal1 0 [expr {$cap_pt_y + 21.46}] 0.45 $height

# resistor block: eight segments per line in series, both ends on top
set r_bottom [expr {$south + 1.9}]
set r_top [expr {$south + $resistor_l + 3.9}]
for {set line 0} {$line < 4} {incr line} {
    for {set k 0} {$k < 7} {incr k} {
        set a [segment_x $resistor_x [expr {$line * 8 + $k}]]
        set y [expr {$k % 2 == 0 ? $r_bottom : $r_top}]
        rect metal1 [expr {$a - 0.125}] [expr {$y - 0.4}] [expr {$a + 0.955}] [expr {$y + 0.4}]
    }
}

# PT: resistor end, tail capacitor gate and the west pin
set x [segment_x $resistor_x 0]
set pt_y [expr {$cap_pt_y + 21.06}]
via_at $x $r_top
wire metal2 $x $r_top $x $pt_y
wire metal2 0.15 $pt_y $x $pt_y
via_at 20.5 $pt_y
port_rect PT metal2 0 [expr {$pt_y - 0.5}] 1.0 [expr {$pt_y + 0.5}]

# the other resistor ends up to their tracks
foreach {segment net} {7 ptd 8 nfd 15 NF 16 IBIAS 23 NS 24 IBIAS 31 PC} {
    set x [segment_x $resistor_x $segment]
    via_at $x $r_top
    wire metal2 $x $r_top $x $track($net)
    tap $net $x
}

# filter capacitor gates: track, gate contact and the north pin
set cap_gate_y [expr {$south + 21.015}]
foreach net {NS PC NF} {
    set x [expr {$cap_x($net) + 11.0}]
    via_at $x $cap_gate_y
    wire metal2 $x $cap_gate_y $x [expr {$height - 0.15}]
    tap $net $x
    port_rect $net metal2 [expr {$x - 0.3}] [expr {$height - 1.2}] [expr {$x + 0.3}] $height
}

# IBIAS pin straight down over the resistor block
set x [segment_x $resistor_x 20]
wire metal2 $x 0.15 $x $track(IBIAS)
tap IBIAS $x
port_rect IBIAS metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.2

# NMOS row VSS strap, dropped onto the NS capacitor ring
set strap_y [expr {$row + 0.265}]
set ring_y [expr {$south + 21.525}]
set x [expr {$cap_x(NS) + 1.0}]
rect metal1 [expr {$n_x(xnf_diode) + 0.29}] [expr {$row + 0.15}] [expr {$x + 0.5}] [expr {$row + 0.38}]
via_at $x $strap_y
via_at $x $ring_y
wire metal2 $x $strap_y $x $ring_y

# degeneration resistors: bottom end to the ring, top end to the source strip
foreach {res mos l} {xrref xref 8.6 xrpt_sink xpt_sink 2.9 xrpf_sink xpf_sink 8.6} {
    set rx [segment_x $n_x($res) 0]
    rect metal1 [expr {$rx - 0.125}] [expr {$row + 0.3}] [expr {$rx + 0.125}] [expr {$row + 1.0}]
    set y [expr {$row + $l + 3.3}]
    rect metal1 [expr {$rx - 0.125}] [expr {$y - 0.2}] [expr {[strip_x $n_x($mos) 1 0] + 0.115}] [expr {$y + 0.2}]
}

# cascode replica resistor: bottom end to the ring; the top end comes down on metal2 to the
# replica's source strip, which is shorter than the resistor
set rx [segment_x $n_x(xrnc) 0]
rect metal1 [expr {$rx - 0.125}] [expr {$row + 0.3}] [expr {$rx + 0.125}] [expr {$row + 1.0}]
set y [expr {$row + 8.6 + 3.3}]
set sy [expr {$row + 1.6}]
set s0 [strip_x $n_x(xnc_rep) 1 0]
via_at $rx $y
wire metal2 $rx $y $rx $sy
wire metal2 $rx $sy $s0 $sy
via_at $s0 $sy

# NMOS gate contacts: fingers joined, and the drain tied in where the device is a diode
proc nmos_gate {name w nf diode} {
    global n_x row
    set x0 $n_x($name)
    set y1 [expr {$row + 0.74 + $w + 0.16}]
    set x1 [expr {$x0 + 1.96 + ($nf - 1) * 1.29}]
    if {$diode} {
        set sx [strip_x $x0 1 1]
        set x1 [expr {max($x1, $sx + 0.115)}]
        rect metal1 [expr {$sx - 0.115}] [expr {$y1 - 0.3}] [expr {$sx + 0.115}] $y1
    }
    rect metal1 [expr {$x0 + 1.0}] $y1 $x1 [expr {$y1 + 0.23}]
    return [expr {$y1 + 0.115}]
}
nmos_gate xnf_diode 6 1 1
nmos_gate xnc_rep 2.6 1 1
set gate_ref [nmos_gate xref 11.4 1 1]
set gate_pt [nmos_gate xpt_sink 9.5 3 0]
set gate_pf [nmos_gate xpf_sink 11.4 1 0]

# follower sink diode source to the ring
set sx [strip_x $n_x(xnf_diode) 1 0]
rect metal1 [expr {$sx - 0.115}] [expr {$row + 0.3}] [expr {$sx + 0.115}] [expr {$row + 0.8}]

# tail sink: sources and drains on their own metal2 bars
set s0 [strip_x $n_x(xpt_sink) 1 0]
set s1 [strip_x $n_x(xpt_sink) 1 1]
set s2 [strip_x $n_x(xpt_sink) 1 2]
set s3 [strip_x $n_x(xpt_sink) 1 3]
set y [expr {$row + 8.5}]
via_at $s0 $y
via_at $s2 $y
wire metal2 $s0 $y $s2 $y
set y [expr {$row + 2.0}]
via_at $s1 $y
via_at $s3 $y
wire metal2 $s1 $y $s3 $y

# IBIAS gate bar over the reference group
set gx_ref [expr {$n_x(xref) + 1.48}]
set gx_pt [expr {$n_x(xpt_sink) + 1.48}]
set gx_pf [expr {$n_x(xpf_sink) + 1.48}]
via_at $gx_ref $gate_ref
via_at $gx_pt $gate_pt
via_at $gx_pf $gate_pf
wire metal2 $gx_ref $gate_ref $gx_pf $gate_ref
wire metal2 $gx_pt $gate_pt $gx_pt $gate_ref

# NMOS drains down to the channel
set y [expr {$row + 2.0}]
foreach {name net} {xnf_diode nfd xnc_rep NC xref IBIAS xpt_sink ptd xpf_sink PF} {
    set x [strip_x $n_x($name) 1 1]
    via_at $x $y
    wire metal2 $x $y $x $track($net)
    tap $net $x
}

# PMOS sources up to the ring under the VDD rail
foreach {key w nf} {pf 8 2 pt 10 1 nc 4 1 nf 4 1} {
    for {set i 0} {$i <= $nf} {incr i 2} {
        set sx [strip_x $p_x($key) 0.5 $i]
        rect metal1 [expr {$sx - 0.115}] [expr {$p_y($key) + 1.0 + $w}] [expr {$sx + 0.115}] [expr {$top - 0.2}]
    }
}

# top source diode: both gates to the middle drain
set gy [expr {$p_y(pf) + 0.665}]
set dx [strip_x $p_x(pf) 0.5 1]
rect metal1 [expr {$p_x(pf) + 1.0}] $gy [expr {$p_x(pf) + 2.25}] [expr {$gy + 0.23}]
rect metal1 [expr {$dx - 0.115}] $gy [expr {$dx + 0.115}] [expr {$p_y(pf) + 1.3}]

# tail diode and the two current sources on one gate line
set gy [expr {$p_y(pt) + 0.665}]
set dx [strip_x $p_x(pt) 0.5 1]
rect metal1 [expr {$p_x(pt) + 1.0}] $gy [expr {$dx + 0.115}] [expr {$gy + 0.23}]
rect metal1 [expr {$dx - 0.115}] $gy [expr {$dx + 0.115}] [expr {$p_y(pt) + 1.3}]
set gy [expr {$p_y(nc) + 0.665}]
rect metal1 [expr {$dx - 0.115}] $gy [expr {$p_x(nf) + 1.46}] [expr {$gy + 0.23}]

# PMOS drains down to the channel; PF and NC go on up to their north pins
foreach {key net north} {pf PF 1 pt ptd 0 nc NC 1 nf nfd 0} {
    set x [strip_x $p_x($key) 0.5 1]
    set y [expr {$p_y($key) + 2.0}]
    via_at $x $y
    tap $net $x
    if {$north} {
        wire metal2 $x $track($net) $x [expr {$height - 0.15}]
        port_rect $net metal2 [expr {$x - 0.3}] [expr {$height - 1.2}] [expr {$x + 0.3}] $height
    } else {
        wire metal2 $x $track($net) $x $y
    }
}

# channel tracks
foreach net [array names track_points] {
    set points [lsort -real $track_points($net)]
    wire metal1 [lindex $points 0] $track($net) [lindex $points end] $track($net)
}

# ports
# a rail's box also holds the north and south pin labels, so pin alone leaves the rails
# without class and use: set them by name
foreach name {IBIAS PT NS NC PC PF NF VDD VSS} {
    pin $name {*}$ports($name)
}
foreach name {IBIAS PT NS NC PC PF NF VDD VSS} use {signal signal signal signal signal signal signal power ground} {
    port $name class inout
    port $name use $use
}
