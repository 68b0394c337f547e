* rx_core: the five leaves wired, loop probe pairs brought out
.subckt rx_core VDD VSS Y Z RANGE VREF IBIAS AO SG FA FG
xbias IBIAS pt ns nc pc pf nf VDD VSS rx_bias
xinput Y VREF m AO SG pt VDD VSS rx_input
xmirror m x Y pc ns nc VDD VSS rx_mirror
xrange x VREF RANGE VDD VSS rx_range
xfollower x Z FA FG pf nf VDD VSS rx_follower
.ends rx_core
