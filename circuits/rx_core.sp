* rx_core: the five leaves wired, loop probe pairs and the two ends of X brought out
.subckt rx_core VDD VSS Y Z RANGE VREF VRET IBIAS AO SG FA FG X XS BD
* the sink line also biases the discriminator, through BD
xbias IBIAS pt BD nc pc pf nf VDD VSS rx_bias
xinput Y VREF m AO SG pt VDD VSS rx_input
xmirror m X Y pc BD nc VDD VSS rx_mirror
* the string and the range gate return their current on VRET, so VREF carries none
xrange XS VRET RANGE VDD VSS rx_range
xfollower X Z FA FG pf nf VDD VSS rx_follower
.ends rx_core
