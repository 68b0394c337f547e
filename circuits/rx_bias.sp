* rx_bias: bias distribution from the 20 uA IBIAS reference
.subckt rx_bias IBIAS PT NS NC PC PF NF VDD VSS

* reference diode, 20 uA
* a 3.5x scaled replica of a sink with its 2.7 kOhm, so the copy tracks
xref IBIAS IBIAS refs VSS sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.31 as=3.31 pd=23.4 ps=23.4
xrref refs VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.6

* sink line, filtered
* 100 kOhm and 3.4 pF put the corner near 0.5 MHz, far under the 10 MHz noise band
xrns IBIAS NS VSS sky130_fd_pr__res_high_po_0p35 l=110
xcns VSS NS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* tail line, 50 uA diode, filtered
xpt_sink ptd IBIAS pts VSS sky130_fd_pr__nfet_01v8 w=28.5 l=1 nf=3 ad=4.13 as=4.13 pd=16.1 ps=16.1
xrpt_sink pts VSS VSS sky130_fd_pr__res_high_po_0p35 l=2.9
xpt_diode ptd ptd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrpt ptd PT VSS sky130_fd_pr__res_high_po_0p35 l=110
xcpt VDD PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* NMOS cascode line, 20 uA
* the replica's resistor is a copy of the reference's, so its drop tracks the sinks' 2.7 kOhm
* over resistor corner and temperature; twice that (18 kOhm) lifted the sink drains to 0.50 V
* with high resistors at 125 C and put the X sink cascode in triode, where its gate-drain
* capacitance on X cut the high-range bandwidth to 38.8 MHz at ff, 1.9 V, 125 C
* one 2.6/1 finger runs the replica at about 6.6 times the cascode's current density, so its
* VGS exceeds the cascode's by a share of VDSAT that grows at 125 C as the sinks' does
* the sink drains sit 0.34 V at tt, 0.15 V above the degeneration (extracted); the thinnest
* margins are the sinks at ss_cold and the X sink cascode at ff, 1.9 V, 125 C, high resistors
xnc_src NC ptd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc_rep NC NC ncs VSS sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=6.78 ps=6.78
xrnc ncs VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.6

* mirror cascode follower sink line, filtered
* a second copy of the sink line, so the 70 uA cascode follower sink tracks the Y and X sinks
xrpc IBIAS PC VSS sky130_fd_pr__res_high_po_0p35 l=110
xcpc VSS PC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* follower top-source line, 20 uA into a 1:15 diode
xpf_sink PF IBIAS pfs VSS sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.31 as=3.31 pd=23.4 ps=23.4
xrpf_sink pfs VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.6
xpf_diode PF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=16.58

* follower sink line, 20 uA into a 2:5 diode, filtered
* unfiltered, the diode's noise reached Z through the follower input as 3 pA/rtHz at the input
xnf_src nfd ptd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf_diode nfd nfd VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xrnf nfd NF VSS sky130_fd_pr__res_high_po_0p35 l=110
xcnf VSS NF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends rx_bias
