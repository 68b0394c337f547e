* rx_channel: mamut-rx receive channel
.subckt rx_channel VDD VSS Y Z RANGE VREF IBIAS
xcore VDD VSS Y Z RANGE VREF VREF IBIAS ao ao fa fa x x bd rx_core
.ends rx_channel
