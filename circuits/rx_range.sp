* rx_range: 1 kOhm and 4 kOhm string from X to VREF, gate across the 4 kOhm
.subckt rx_range X VREF RANGE VDD VSS

* string, five equal units
* 5.73 um wide keeps the unit mismatch near 0.2 %, l=16.37 gives 1.000 kOhm at tt with heads
xr1 X A VSS sky130_fd_pr__res_high_po_5p73 l=16.37
xr2 A B1 VSS sky130_fd_pr__res_high_po_5p73 l=16.37
xr3 B1 B2 VSS sky130_fd_pr__res_high_po_5p73 l=16.37
xr4 B2 B3 VSS sky130_fd_pr__res_high_po_5p73 l=16.37
xr5 B3 VREF VSS sky130_fd_pr__res_high_po_5p73 l=16.37

* dummies at both ends of the row, shorted to the substrate
xrd1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.37
xrd2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.37

* gate A to VREF, closed in the low range
* the gate's capacitance on A grows as its Ron falls, so 6 Ohm and 0.12 pF can't both hold
* W=200 gives 12 Ohm at ss_hot, 0.3 % of ratio, for a node A load that the drawn core can carry
* even nf puts A only on the inner strips
xmsn A ONN VREF VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* token PMOS half
* with 0.6 V of gate drive a wide lvt PMOS is still hundreds of Ohm, so width only loads A
xmsp A ONP VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers, RANGE high is the high range
* the first inverter drives about 0.6 pF of gate, near 1 ns edges
xi1n ONN RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi1p ONN RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2n ONP ONN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p ONP ONN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rx_range
