* rx_pixel: the channel with its leading-edge discriminator at Z
* the channel takes its range from the discriminator (RCORE), 5 ns after RANGE, so ACQ is on first
.subckt rx_pixel VDD VSS VDDD VSSD Y Z HIT RANGE EN THR4 THR3 THR2 THR1 THR0 VREF VRET IBIAS
xcore VDD VSS Y Z rcore VREF VRET IBIAS ao ao fa fa x x bd rx_core
xdisc Z HIT THR4 THR3 THR2 THR1 THR0 EN RANGE rcore bd VDD VSS VDDD VSSD rx_disc
.ends rx_pixel
