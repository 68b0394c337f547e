* rx_core: the five leaves wired, loop probe pairs and the two ends of X brought out
.subckt rx_core VDD VSS Y Z RANGE VREF IBIAS AO SG FA FG X XS
xbias IBIAS pt ns nc pc pf nf VDD VSS rx_bias
xinput Y VREF m AO SG pt VDD VSS rx_input
xmirror m X Y pc ns nc VDD VSS rx_mirror
xrange XS VREF RANGE VDD VSS rx_range
xfollower X Z FA FG pf nf VDD VSS rx_follower
.ends rx_core
