* rx_follower: super source follower, X to Z
.subckt rx_follower X Z FA FG PF NF VDD VSS

* top source, 300 uA at tt
* wide at L=0.5 so it stays near saturation with Z close to VDD at ss_cold
xtop Z PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=6.96 ps=34.5

* input device, 50 uA
* own n-well tied to Z, so there is no body effect
* the loop holds its current, so gain is 1/(1 + gds/gm), and L=0.7 keeps gm/gds above 30
* wide and lightly biased to keep VSG low, because X reaches 0.93 V at ss_cold
xin FA X Z Z sky130_fd_pr__pfet_01v8_lvt w=240 l=0.7 nf=24 ad=34.8 as=37.7 pd=6.96 ps=34.5

* FA sink, 50 uA
xsink FA NF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=1.45 as=2.9 pd=0.58 ps=12.3

* shunt device, 250 uA at rest
xshunt Z FG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=12.9

* Miller compensation across the shunt device, series resistor for the zero
* the low range holds X through 1 kOhm, so the input device's gate capacitance from Z to X
* puts a lagging pole and zero near 130 and 500 MHz, around the loop's crossover
* 100 um2 of MIM (about 0.2 pF) lowers the crossover, and 3.45 kOhm (tt) puts the zero near
* 220 MHz to lift the phase there, so both ranges keep 55 deg at rest and at full scale
* the narrow resistor gives that value within the height of the bottom row
xrcomp FG fc VSS sky130_fd_pr__res_high_po_0p35 l=2.5
xccomp fc Z sky130_fd_pr__cap_mim_m3_1 w=8 l=12.5
.ends rx_follower
