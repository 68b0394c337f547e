# rx_disc_acq: ACQ one-shot, two flipped logic rows under the timing MIMs, charging units by PG

set width 34.0
set height 46.5
set rail 2.0

# device sizes; the logic widths are in the row tables below, where xrc2n, xrc2p and xtrr
# each take two parallel columns
set size(tes)  {w 4 l 2}
set size(cd)   {w 4 l 4}
# xrd in four series segments, 35 um in all
set size(rd)   {l 8.75 nx 4}
# the timing capacitors stand 16 um wide and 30 um tall; LVS takes w and l either way round
set cap_w 30.0
set cap_l 16.0
set logic_l 0.15

# logic columns, west to east: gate net, then NMOS and PMOS as {width west-strip east-strip}
# row B sits on the VSS rail, row U is flipped over it and shares the VDD rail
set row_b {
    {g rc1  n {1 RCORE VSS}  p {2 RCORE VDD}}
    {g rc1  n {1 VSS RCORE}  p {2 VDD RCORE}}
    {g rdel n {1 rc1 VSS}    p {2 rc1 VDD}}
    {g rd1  n {0.5 rdel VSS} p {1 rdel VDD}}
    {g rdn  n {0.5 rd1 VSS}  p {1 rd1 VDD}}
    {g r    n {1 xa xa1}     p {1 VDD xa}}
    {g rd1  n {1 xa1 VSS}    p {1 xa VDD}}
    {g rb   n {0.5 r VSS}    p {1 r VDD}}
    {g RANGE n {0.5 rb VSS}  p {1 rb VDD}}
    {g rb   n {1 xb xb1}     p {1 VDD xb}}
    {g rdel n {1 xb1 VSS}    p {1 xb VDD}}
    {g xa   n {1 pe pe1}     p {1 VDD pe}}
    {g xb   n {1 pe1 VSS}    p {1 pe VDD}}
}
set row_u {
    {g EN   n {0.5 enb VSS}  p {1 enb VDD}}
    {g enb  n {0.5 ENL VSS}  p {1 ENL VDD}}
    {g enb  n {1 te VSS}     p {0.5 te tes}}
    {g te   n {0.5 VSS sen}  p {1 VDD sep}}
    {g te   n {0.5 sen seb}  p {1 sep seb}}
    {g seb  n {0.5 sen VDD}}
    {g seb  p {0.5 sep VSS}}
    {g tr   n {0.5 VSS srn}  p {1 VDD srp}}
    {g tr   n {0.5 srn srb}  p {1 srp srb}}
    {g srb  n {0.5 srn VDD}}
    {g srb  p {0.5 srp VSS}}
    {g seb  n {0.5 ACQB VSS} p {2 ACQB q1}}
    {g srb  n {0.5 VSS ACQB} p {2 q1 q2}}
    {g pe   n {0.5 ACQB VSS} p {2 q2 VDD}}
    {g pe   n {1 tr VSS}}
    {g pe   n {1 VSS tr}}
    {g ACQB n {0.5 acq VSS}  p {1 acq VDD}}
    {g acq  n {1 fb f1}      p {1 VDD fb}}
    {g ENL  n {1 f1 VSS}     p {1 fb VDD}}
    {g fb   n {0.5 FAST VSS} p {1 FAST VDD}}
}

# row geometry: the diffusion edge that faces the gate gap, the gap's metal1 tracks, the rails
set col_x0 2.2
set col_pitch 1.4
set edge(B,n) 3.6
set edge(B,p) 6.0
set edge(U,p) 11.8
set edge(U,n) 14.15
set track(B) {4.35 4.8 5.25}
set track(U) {12.55 13.0 13.45}
set vdd_y1 8.45
set vdd_y2 8.95
set vss_u1 15.55
set vss_u2 16.05
set well_y1 5.0
set well_y2 13.0

# metal2 channels: under row B, between the rows, over row U
# FAST leaves at the height of the holder's FAST pin, so the two cells join by abutment
set low_b 2.55
set mid_pe 8.4
set mid_link 9.75
set high_u 15.1
set fast_y 15.5

# own drawing steps

# via1 kept narrow, so the two strips of one device can both take one
proc acq_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a wire between two centre points on one axis; metal2 0.26 um and metal1 0.2 um unless told
proc acq_wire {layer x1 y1 x2 y2 {wide ""}} {
    if {$wide eq ""} {
        set wide [expr {$layer eq "metal2" ? 0.26 : 0.2}]
    }
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# a metal2 path through a list of points, with a via1 at each end that asks for one
proc acq_path {points {ends {}}} {
    set previous {}
    foreach {x y} $points {
        if {$previous ne ""} {
            acq_wire metal2 {*}$previous $x $y
        }
        set previous [list $x $y]
    }
    foreach end $ends {
        set at [expr {$end eq "first" ? 0 : [llength $points] - 2}]
        acq_via [lindex $points $at] [lindex $points [expr {$at + 1}]]
    }
}

# metal2 from a point straight up to the north edge
proc acq_north {x y} {
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::height
}

# li1 to metal1 contact with its pads
proc acq_mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# tap strip with its contacts, li1 and metal1 contacts along its middle
proc acq_tap {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$middle - 0.15}] [expr {$x2 - 0.1}] [expr {$middle + 0.15}]
    rect mcon [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]
}

# metal1 from a strip out over the device's guard ring, the ring contacted under it
proc acq_strip_tie {name x y1 y2 side} {
    lassign [bounds $name] x1 b1 x2 b2
    set ring [expr {$side eq "left" ? $x1 + 0.265 : $x2 - 0.265}]
    rect metal1 [expr {min($ring, $x) - 0.115}] $y1 [expr {max($ring, $x) + 0.115}] $y2
    via mcon [expr {$ring - 0.085}] [expr {$y1 + 0.06}] [expr {$ring + 0.085}] [expr {$y2 - 0.06}]
}

# generated cells by parameter set
array set acq_cells {}

# a kit device centred on its channel; repeats reuse the first generated cell
proc acq_device {name type cx cy args} {
    global acq_cells
    set key [list $type {*}$args]
    if {![info exists acq_cells($key)]} {
        set parent [cellname list self]
        box 0 0 0 0
        magic::gencell sky130::$type $name {*}$args
        set def [instance list celldef $name]
        load $def
        select top cell
        set extent [box values]
        select clear
        select area nmos,pmos
        set channel [select bbox]
        select clear
        set centre_x [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}]
        set centre_y [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]
        set acq_cells($key) [list $def [lindex $extent 0] [lindex $extent 1] $centre_x $centre_y]
        load $parent
        select clear
    } else {
        box 0 0 0 0
        getcell [lindex $acq_cells($key) 0]
        identify $name
        select clear
    }
    lassign $acq_cells($key) def left bottom centre_x centre_y
    select cell $name
    move to [expr {[grid $cx] - $centre_x + $left}] [expr {[grid $cy] - $centre_y + $bottom}]
    select clear
}

proc acq_col {k} {
    global col_x0 col_pitch
    return [expr {$col_x0 + $k * $col_pitch}]
}

# one logic row: devices, gate links in li1, supply strips to the rails, bridges between
# neighbours that share a net; strip centres are kept in strips(row,k,n|p,west|east)
proc acq_row {row cols} {
    global edge logic_l strips track vdd_y1 vdd_y2 vss_u1
    set flip [expr {$row eq "U"}]
    set k 0
    foreach col $cols {
        set x [acq_col $k]
        set pads {}
        foreach type {n p} {
            if {![dict exists $col $type]} continue
            lassign [dict get $col $type] w west east
            # pads face the gap: NMOS up in row B and down in row U, PMOS the other way
            set toward [expr {($type eq "n") ^ $flip ? 1 : -1}]
            set cy [expr {$edge($row,$type) - $toward * $w / 2.0}]
            set kit [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
            set side [expr {$toward > 0 ? "botc 0" : "topc 0"}]
            acq_device ${row}${type}$k $kit $x $cy w $w l $logic_l guard 0 {*}$side
            set offset [expr {$type eq "n" ? 0.275 : 0.32}]
            set pad [expr {$edge($row,$type) + $toward * $offset}]
            lappend pads $pad
            # the lone contact's metal1 is under the minimum area: widen it
            rect metal1 [expr {$x - 0.19}] [expr {$pad - 0.115}] [expr {$x + 0.19}] [expr {$pad + 0.115}]
            set strips($row,$k,$type,west) [list [expr {$x - 0.22}] $cy $w $west]
            set strips($row,$k,$type,east) [list [expr {$x + 0.22}] $cy $w $east]
            foreach {dx net} [list -0.22 $west 0.22 $east] {
                set sx [expr {$x + $dx}]
                set rail_y ""
                if {$net eq "VSS" && $type eq "n"} {
                    set rail_y [expr {$flip ? $vss_u1 : 1.9}]
                }
                if {$net eq "VDD" && $type eq "p"} {
                    set rail_y [expr {$flip ? $vdd_y2 : $vdd_y1}]
                }
                if {$rail_y ne ""} {
                    rect metal1 [expr {$sx - 0.115}] [expr {min($cy, $rail_y)}] [expr {$sx + 0.115}] [expr {max($cy, $rail_y)}]
                }
            }
        }
        # gate link across the gap, or a stub through the tracks for a lone device
        if {[llength $pads] == 1} {
            set mid [expr {([lindex $track($row) 0] + [lindex $track($row) 2]) / 2.0}]
            lappend pads [expr {2.0 * $mid - [lindex $pads 0]}]
        }
        set y1 [expr {min([lindex $pads 0], [lindex $pads 1])}]
        set y2 [expr {max([lindex $pads 0], [lindex $pads 1])}]
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        incr k
    }
    for {set j 0} {$j < $k - 1} {incr j} {
        foreach type {n p} {
            if {![info exists strips($row,$j,$type,east)] || ![info exists strips($row,[expr {$j + 1}],$type,west)]} continue
            lassign $strips($row,$j,$type,east) x1 y1 w1 net1
            lassign $strips($row,[expr {$j + 1}],$type,west) x2 y2 w2 net2
            if {$net1 ne $net2 || $net1 in {VSS VDD}} continue
            set toward [expr {($type eq "n") ^ ($row eq "U") ? 1 : -1}]
            set y [expr {$edge($row,$type) - $toward * min($w1, $w2) / 2.0}]
            rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
        }
    }
    return $k
}

# strip centre of a device
proc acq_strip {row k type side} {
    global strips
    return [lrange $strips($row,$k,$type,$side) 0 1]
}

# output of a column: via1 on the named N and P strips, metal2 between them
proc acq_out {row k nside pside} {
    lassign [acq_strip $row $k n $nside] nx ny
    lassign [acq_strip $row $k p $pside] px py
    acq_via $nx $ny
    acq_via $px $py
    acq_wire metal2 $nx $ny $nx $py
    if {$px != $nx} {
        acq_wire metal2 $nx $py $px $py
    }
    return $nx
}

# a metal1 run along one track, with a via1 where metal2 meets it and contacts onto gate links
proc acq_run {row t from ks {vias {}}} {
    set y [lindex $::track($row) $t]
    set xs [list $from]
    foreach k $ks {
        set x [acq_col $k]
        acq_mcon $x $y
        lappend xs $x
    }
    foreach x [concat [list $from] $vias] {
        acq_via $x $y
        lappend xs $x
    }
    acq_wire metal1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# a supply strip on the wrong side of its row: metal2 across the gap, metal1 on to the rail
proc acq_far_supply {row k type side rail_y} {
    global edge
    lassign [acq_strip $row $k $type $side] x y
    set other [expr {$type eq "n" ? "p" : "n"}]
    set toward [expr {($other eq "n") ^ ($row eq "U") ? 1 : -1}]
    set landing [expr {$edge($row,$other) - $toward * 0.5}]
    acq_via $x $y
    acq_via $x $landing
    acq_wire metal2 $x $y $x $landing
    rect metal1 [expr {$x - 0.115}] [expr {min($landing, $rail_y)}] [expr {$x + 0.115}] [expr {max($landing, $rail_y)}]
}

# supply rails
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# logic rows
set count(B) [acq_row B $row_b]
set count(U) [acq_row U $row_u]
set logic_x2 [expr {[acq_col [expr {$count(U) - 1}]] + 0.9}]

# wells, taps and the rails between the rows, strapped to the cell's rails at the ends
set strap_x 30.2
rect nwell 1.2 $well_y1 $logic_x2 $well_y2
rect metal1 1.2 $vdd_y1 [expr {$strap_x + 0.25}] $vdd_y2
rect metal1 [expr {$strap_x - 0.25}] $vdd_y1 [expr {$strap_x + 0.25}] [expr {$height - 1.0}]
acq_tap nsubdiff nsubdiffcont 1.5 [expr {$vdd_y1 + 0.05}] [expr {$logic_x2 - 0.3}] [expr {$vdd_y2 - 0.05}]
rect metal1 0.2 $vss_u1 $logic_x2 $vss_u2
rect metal1 0.2 1.0 0.6 $vss_u2
acq_tap psubdiff psubdiffcont 1.5 [expr {$vss_u1 + 0.05}] [expr {$logic_x2 - 0.3}] [expr {$vss_u2 - 0.05}]
acq_tap psubdiff psubdiffcont 1.5 0.8 [expr {$logic_x2 - 0.3}] 1.3

# row B: RANGE through the delay to RCORE, and the edge detector's gates
set x [acq_out B 0 west west]
acq_out B 1 east east
acq_path [list $x $low_b [lindex [acq_strip B 1 n east] 0] $low_b]
acq_wire metal2 $x [lindex [acq_strip B 0 n west] 1] $x $low_b
acq_wire metal2 [lindex [acq_strip B 1 n east] 0] [lindex [acq_strip B 1 n east] 1] [lindex [acq_strip B 1 n east] 0] $low_b
set rcore_y 6.0
rect metal2 0 [expr {$rcore_y - 0.2}] $x [expr {$rcore_y + 0.2}]

set x [acq_out B 2 west west]
acq_run B 0 $x {0 1}

set rdel_x [acq_out B 3 west west]
acq_run B 1 $rdel_x {2}
set rdel_far 15.5
acq_path [list $rdel_x [lindex [acq_strip B 3 n west] 1] $rdel_x $low_b $rdel_far $low_b $rdel_far [lindex $track(B) 0]]
acq_run B 0 $rdel_far {10}

set x [acq_out B 4 west west]
acq_run B 0 $x {3 6}

set rdn_x 7.1
acq_run B 1 $rdn_x {4}

set x [acq_out B 5 west east]
acq_run B 2 $x {11}

set r_x [acq_out B 7 west west]
acq_run B 1 $r_x {5}

set x [acq_out B 8 west west]
acq_run B 0 $x {7 9}

set range_x 12.7
acq_run B 1 $range_x {8}

set x [acq_out B 9 west east]
acq_run B 1 $x {12}

acq_out B 11 west east
set pe_up [lindex [acq_strip B 11 p east] 0]

# row U: EN and the EN timer's switch, both Schmitt triggers, ACQB, the pulse's TR reset, FAST
set en_x 1.0
acq_run U 2 $en_x {0}

set x [acq_out U 0 west west]
acq_run U 0 $x {1 2}

set enl_x [acq_out U 1 west west]

set te_x [acq_out U 2 west west]
acq_run U 1 $te_x {3 4}
lassign [acq_strip U 2 p east] tes_x tes_y
acq_via $tes_x $tes_y

set x [acq_out U 4 east east]
acq_run U 0 $x {5 6 11}

# Schmitt internal nodes: sen and srn over the NMOS, sep and srp under the PMOS
foreach {a b} {4 5 8 9} {
    set x1 [lindex [acq_strip U $a n west] 0]
    set x2 [lindex [acq_strip U $b n west] 0]
    set y [lindex [acq_strip U $a n west] 1]
    acq_path [list $x1 $y $x1 $high_u $x2 $high_u $x2 $y] {first last}
}
foreach {a b} {4 6 8 10} {
    lassign [acq_strip U $a p west] x1 y1
    lassign [acq_strip U $b p west] x2 y2
    acq_path [list $x1 $y1 $x1 $mid_link $x2 $mid_link $x2 $y2] {first last}
}

# feedback devices: NMOS to VDD and PMOS to VSS across the gap
foreach k {5 9} {
    acq_far_supply U $k n east $vdd_y2
}
foreach k {6 10} {
    acq_far_supply U $k p east $vss_u1
}

set tr_x 11.3
acq_run U 1 $tr_x {7 8}

set x [acq_out U 8 east east]
acq_run U 2 $x {9 10 12}

# ACQB: the NOR's west drains, joined over the NMOS to the east pair
set acqb_x [acq_out U 11 west west]
acq_run U 1 $acqb_x {16}
lassign [acq_strip U 12 n east] x y
acq_path [list $x $y $x $high_u $acqb_x $high_u] {first}

# pe from row B's NAND up between the rows to the NOR and the TR reset
set pe_slot 21.1
acq_path [list $pe_up [lindex [acq_strip B 11 p east] 1] $pe_up $mid_pe $pe_slot $mid_pe $pe_slot [lindex $track(U) 0]]
acq_run U 0 $pe_slot {13 14 15}

# TR reset drains joined over the row
lassign [acq_strip U 14 n west] x1 y
lassign [acq_strip U 15 n east] x2 y
set tr_join 22.5
acq_path [list $x1 $y $x1 $high_u $x2 $high_u $x2 $y] {first last}

set x [acq_out U 16 west west]
acq_run U 2 $x {17}

set x [acq_out U 17 west east]
acq_run U 0 $x {19}

set enl_slot 26.7
acq_run U 1 $enl_slot {18}

set fast_x [acq_out U 19 west west]
acq_wire metal2 $fast_x [lindex [acq_strip U 19 n west] 1] $fast_x $fast_y
rect metal2 $fast_x [expr {$fast_y - 0.2}] $width [expr {$fast_y + 0.2}]

# pulse delay: xrd in four segments with both ends at the south, xcd on rdn
set delay_y 16.45
device cd sky130_fd_pr__nfet_01v8 1.2 $delay_y {*}$size(cd) guard 1
lassign [center cd] cdx cdy
acq_strip_tie cd [expr {$cdx - 2.145}] [expr {$cdy - 1.9}] [expr {$cdy + 1.9}] left
# the east strip reaches its ring in li1, leaving metal1 free for rdn
lassign [bounds cd] d_x1 d_y1 d_x2 d_y2
rect locali [expr {$cdx + 2.145}] [expr {$cdy - 0.5}] [expr {$d_x2 - 0.2}] [expr {$cdy + 0.5}]
ring_tie cd bottom 0.4
rect metal1 [expr {$d_x1 + 0.4}] $vss_u1 [expr {$d_x2 - 0.4}] [expr {$d_y1 + 0.38}]

device rd sky130_fd_pr__res_high_po_0p35 8.285 $delay_y {*}$size(rd) guard 1
lassign [bounds rd] e_x1 e_y1 e_x2 e_y2
set r_low [expr {$e_y1 + 1.9}]
set r_high [expr {$e_y2 - 1.9}]
proc acq_segment {k} {
    global e_x1
    return [expr {$e_x1 + 1.005 + $k * 0.83}]
}
foreach {a b y} [list 0 1 $r_high 1 2 $r_low 2 3 $r_high] {
    rect metal1 [expr {[acq_segment $a] - 0.125}] [expr {$y - 0.4}] [expr {[acq_segment $b] + 0.125}] [expr {$y + 0.4}]
}
ring_tie rd bottom 0.4
rect metal1 [expr {$e_x1 + 0.4}] $vss_u1 [expr {$e_x2 - 0.4}] [expr {$e_y1 + 0.38}]

# rdn: the resistor's west end, the capacitor's gate and row B's delay inverter
set cd_pad [expr {$cdy - 2.275}]
rect metal1 [expr {$cdx + 1.7}] [expr {$cd_pad - 0.115}] [expr {$rdn_x + 0.13}] [expr {$cd_pad + 0.115}]
rect metal1 [expr {$rdn_x - 0.13}] [expr {$cd_pad - 0.115}] [expr {$rdn_x + 0.13}] $r_low
acq_wire metal1 $rdn_x $r_low [acq_segment 0] $r_low 0.3
acq_via $rdn_x $r_low
acq_wire metal2 $rdn_x [lindex $track(B) 1] $rdn_x $r_low

# r up to the resistor's east end
acq_via [acq_segment 3] $r_low
acq_wire metal2 $r_x [lindex [acq_strip B 7 n west] 1] $r_x $r_low

# charging units by the PG pin, sources on their outer strips and drains facing each other
set unit_y 38.0
device tes sky130_fd_pr__pfet_01v8 5.6 $unit_y {*}$size(tes) guard 1
device trs sky130_fd_pr__pfet_01v8 9.56 $unit_y {*}$size(tes) guard 1
lassign [center tes] tex tey
lassign [center trs] trx try
acq_strip_tie tes [expr {$tex - 1.145}] [expr {$tey - 1.9}] [expr {$tey + 1.9}] left
acq_strip_tie trs [expr {$trx + 1.145}] [expr {$try - 1.9}] [expr {$try + 1.9}] right
foreach name {tes trs} {
    ring_tie $name top 0.4
    lassign [bounds $name] u_x1 u_y1 u_x2 u_y2
    rect metal1 [expr {$u_x1 + 0.4}] [expr {$u_y2 - 0.38}] [expr {$u_x2 - 0.4}] [expr {$height - 1.0}]
}
set pg_y [expr {$tey + 2.32}]
rect metal1 [expr {$tex - 0.98}] [expr {$pg_y - 0.115}] [expr {$trx + 0.98}] [expr {$pg_y + 0.115}]
set pg_x 9.56
acq_via $pg_x $pg_y
rect metal2 [expr {$pg_x - 0.2}] $pg_y [expr {$pg_x + 0.2}] $height

# timing capacitors side by side over the logic, bottom plates one VSS sheet
set cap_y1 0.75
set cap_y2 [expr {$cap_y1 + $cap_w}]
set cap_te 0.55
set cap_tr 17.45
rect metal3 [expr {$cap_te - 0.14}] [expr {$cap_y1 - 0.14}] [expr {$cap_tr + $cap_l + 0.14}] [expr {$cap_y2 + 0.14}]
foreach x1 [list $cap_te $cap_tr] {
    set x2 [expr {$x1 + $cap_l}]
    rect mimcap $x1 $cap_y1 $x2 $cap_y2
    rect mimcapcontact [expr {$x1 + 0.2}] [expr {$cap_y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$cap_y2 - 0.2}]
    rect metal4 [expr {$x1 + 0.195}] [expr {$cap_y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$cap_y2 - 0.195}]
}

# VSS plate tapped on the south edge
set plate_x 31.0
rect metal3 [expr {$plate_x - 0.3}] 0.15 [expr {$plate_x + 0.3}] $cap_y1
rect via2 [expr {$plate_x - 0.2}] 0.25 [expr {$plate_x + 0.2}] 0.53
rect metal2 [expr {$plate_x - 0.25}] 0.21 [expr {$plate_x + 0.25}] 1.16
acq_via $plate_x 1.0

# top plates out to metal3 islands north of the capacitors
# each island keeps 1.34 um from a capacitor and 1.2 um from the plate
set island_y 32.5
proc acq_island {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
acq_island $te_x $island_y
rect metal4 [expr {$te_x - 0.35}] [expr {$cap_y2 - 0.45}] [expr {$te_x + 0.35}] [expr {$island_y + 0.35}]
acq_island $tr_x $island_y
rect metal4 [expr {$tr_x - 0.35}] [expr {$island_y - 0.35}] [expr {$cap_tr + 0.8}] [expr {$island_y + 0.35}]
rect metal4 [expr {$cap_tr + 0.2}] [expr {$cap_y2 - 0.45}] [expr {$cap_tr + 0.8}] [expr {$island_y + 0.35}]

# te, tes and tr up from the rows; tes steps east round the te island
acq_wire metal2 $te_x [lindex [acq_strip U 2 n west] 1] $te_x $island_y
set tes_step 6.0
set tes_turn 31.8
acq_path [list $tes_x $tes_y $tes_x $tes_turn $tes_step $tes_turn $tes_step $tey [expr {$tex + 1.145}] $tey] {last}
acq_path [list $tr_x [lindex $track(U) 1] $tr_x $try [expr {$trx - 1.145}] $try] {last}

# ENL and tr cross the middle zone in metal1 above the delay
set enl_branch 31.3
set tr_branch 31.8
acq_north $enl_x [lindex [acq_strip U 1 n west] 1]
acq_via $enl_x $enl_branch
acq_wire metal1 $enl_x $enl_branch $enl_slot $enl_branch 0.2
acq_via $enl_slot $enl_branch
acq_wire metal2 $enl_slot $enl_branch $enl_slot [lindex $track(U) 1]
acq_via $tr_x $tr_branch
acq_wire metal1 $tr_x $tr_branch $tr_join $tr_branch 0.2
acq_via $tr_join $tr_branch
acq_wire metal2 $tr_join $tr_branch $tr_join $high_u

# EN, RANGE and ACQB to the north edge
acq_north $en_x [lindex $track(U) 2]
acq_north $range_x [lindex $track(B) 1]
acq_north $acqb_x [lindex [acq_strip U 11 n west] 1]

# ports, in the order of the subcircuit
pin EN metal2 [expr {$en_x - 0.2}] [expr {$height - 1.0}] [expr {$en_x + 0.2}] $height
pin RANGE metal2 [expr {$range_x - 0.2}] [expr {$height - 1.0}] [expr {$range_x + 0.2}] $height
pin RCORE metal2 0 [expr {$rcore_y - 0.2}] 1.0 [expr {$rcore_y + 0.2}]
pin ENL metal2 [expr {$enl_x - 0.2}] [expr {$height - 1.0}] [expr {$enl_x + 0.2}] $height
pin ACQB metal2 [expr {$acqb_x - 0.2}] [expr {$height - 1.0}] [expr {$acqb_x + 0.2}] $height
pin FAST metal2 [expr {$width - 1.0}] [expr {$fast_y - 0.2}] $width [expr {$fast_y + 0.2}]
pin PG metal2 [expr {$pg_x - 0.2}] [expr {$height - 1.0}] [expr {$pg_x + 0.2}] $height
pin VDD metal1 0 [expr {$height - $rail}] $width $height
pin VSS metal1 0 0 $width $rail
