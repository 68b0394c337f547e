* rx_disc: leading-edge discriminator at Z, the pixel's timing edge
* Z is compared with ZT = ZB + THR x I_lsb x R_t, where ZB is Z's own dark level from the baseline holder
* and I_lsb is 0.96 uA mirrored from the BD sink line, so the threshold is THR x 1 uA of sensor current
* in the high range at every corner (architecture, section "Leading-edge discriminator")

* rx_disc_dac: the threshold DAC and its bias
* every unit steers its current either through R_t (bit set) or straight into ZB (bit clear),
* so ZB's buffer always sinks the same 31 units and ZB does not move with the code
.subckt rx_disc_dac ZT ZB THR4 THR3 THR2 THR1 THR0 PG BN BD VDD VSS

* reference, 24 uA: three 2/5-scale copies of the bias diode, each with 2.5 times its resistor
xrf1 PG BD rs1 VSS sky130_fd_pr__nfet_01v8 w=4.56 l=1 ad=1.322 as=1.322 pd=9.7 ps=9.7
xrr1 rs1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.5
xrf2 PG BD rs2 VSS sky130_fd_pr__nfet_01v8 w=4.56 l=1 ad=1.322 as=1.322 pd=9.7 ps=9.7
xrr2 rs2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.5
xrf3 PG BD rs3 VSS sky130_fd_pr__nfet_01v8 w=4.56 l=1 ad=1.322 as=1.322 pd=9.7 ps=9.7
xrr3 rs3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=21.5

* PMOS diode, 25 units of 4/2, so one unit carries 24/25 of 1 uA (the 24:25 mirror of D4)
* L=2 and about 0.12 V of overdrive leave the units in saturation with ZT 0.25 V under VDD
xpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=2 nf=25 ad=15.08 as=15.08 pd=11.54 ps=11.54

* BN, the small-current line: one unit into an NMOS diode of four 1/4 units, 0.24 uA a unit
xbns BN PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74

* current units, binary, the same 4/2 finger as the diode
xc0 d0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 d1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xc2 d2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xc3 d3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
xc4 d4 PG VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
* dummy fingers at both ends of the unit array, off
xcd1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches, width scaled with the bit so each drops the same few mV
xs0t ZT t0b d0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs0b ZB t0 d0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1t ZT t1b d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b ZB t1 d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2t ZT t2b d2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b ZB t2 d2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3t ZT t3b d3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3b ZB t3 d3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4t ZT t4b d4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xs4b ZB t4 d4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* code inputs, two inverters a bit on VDD, so a set bit pulls its ZT switch's gate to VSS
xt0an t0b THR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0ap t0b THR0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0bn t0 t0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0bp t0 t0b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1an t1b THR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1ap t1b THR1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1bn t1 t1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1bp t1 t1b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2an t2b THR2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2ap t2b THR2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2bn t2 t2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2bp t2 t2b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3an t3b THR3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3ap t3b THR3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3bn t3 t3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3bp t3 t3b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4an t4b THR4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4ap t4b THR4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4bn t4 t4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4bp t4 t4b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_t, five units of the range string's own width, so R_t over the string is a ratio of like parts;
* 0.7% longer than the string's, which centres the step over the corners against the follower's gain
* and the reference copies' end effects
xrt1 ZT rt1 VSS sky130_fd_pr__res_high_po_5p73 l=16.49
xrt2 rt1 rt2 VSS sky130_fd_pr__res_high_po_5p73 l=16.49
xrt3 rt2 rt3 VSS sky130_fd_pr__res_high_po_5p73 l=16.49
xrt4 rt3 rt4 VSS sky130_fd_pr__res_high_po_5p73 l=16.49
xrt5 rt4 ZB VSS sky130_fd_pr__res_high_po_5p73 l=16.49
* dummies at both ends of the row, shorted to the substrate
xrtd1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.49
xrtd2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=16.49

* ZT to VSS, about 3.5 pF of gate: R_t's and the units' noise stop near 9 MHz, and the charge that
* the comparator's gate returns on a pulse's edge moves ZT by about 1% of the edge
xczt VSS ZT VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends rx_disc_dac

* rx_disc_hold: the baseline holder, a two-stage Miller loop from Z to ZB
* an OTA drives CB, the gate of a common-source sink M2 at ZB; M2 sinks the DAC's whole 29.8 uA,
* a current that no code changes, so CB sits at one level whatever Z's dark level is, and the
* two stages' gain (near 80 dB) holds ZB on Z's dark level within a small fraction of a step
.subckt rx_disc_hold Z ZB FAST BN BD VDD VSS

* input filter, about 100 kOhm into 0.45 pF (3.5 MHz): the holder needs only Z's slow part, and the
* filter keeps a pulse's edge from reaching ZB through the pairs' gate capacitance, and their load off Z
xrzf Z zf VSS sky130_fd_pr__res_xhigh_po_0p35 l=17.5
xczf VSS zf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* slow OTA, always on, 0.12 uA tail, 1:1 mirrors
* gm over the 4 pF Miller capacitor puts the baseline corner near 70 kHz, inside the plan's 20 to 100 kHz
* its offset lands straight on the threshold: a wide pair in weak inversion, and long, narrow mirrors
* ZB on the A side, as M2 inverts
xsa sa ZB st VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xsb sb zf st VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
xst st BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsla sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslb sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoa CB sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsob sm sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmd sm sm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmo CB sm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast OTA, on only while FAST: 5 uA tail, output mirrors 1:1, near 3 MHz with the Miller capacitor
* regular-Vt PMOS here: lvt ones, off with their gates at VDD, leak tens of nA into CB at 125 C,
* as much as the slow OTA's whole output, and ZB then sits 30 mV over Z
xfa fa ZB ft VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xfb fb zf ft VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xfs ft FAST fs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter of a BD unit: a quarter of its width over four times its resistor
xft fs BD ftr VSS sky130_fd_pr__nfet_01v8 w=2.85 l=1 ad=0.827 as=0.827 pd=6.28 ps=6.28
xftr ftr VSS VSS sky130_fd_pr__res_high_po_0p35 l=34.4
xfla fa fa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflb fb fb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoa CB fa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfob fm fb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfmd fm fm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfmo CB fm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor, 4 pF MIM from CB to ZB: the loop's dominant pole
xcc ZB CB sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* M2, the sink: L=1 for gain, 29.8 uA at about 0.55 V on CB
xm2 ZB CB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
* ZB to VSS, about 2 pF of gate: above the loop's band M2 looks like 1/gm near 3 kOhm, and
* this capacitor holds ZB still at HIT's edges; M2's pole stays near 25 MHz, far above the loop
xczb VSS ZB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends rx_disc_hold

* rx_disc_comp: comparator, HIT gate and driver, hysteresis
.subckt rx_disc_comp Z ZT ZB HIT ENL ACQB BN BD VDD VSS VDDD VSSD

* preamp, NMOS pair on two BD units (40 uA)
* 24/0.5 keeps the pair's offset near 1.2 mV sigma and its load on Z near 70 fF
xca ca Z ct VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xcb cb ZT ct VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
xct1 ct BD ctr1 VSS sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xctr1 ctr1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.6
xct2 ct BD ctr2 VSS sky130_fd_pr__nfet_01v8 w=11.4 l=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xctr2 ctr2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=8.6
* lvt diode loads, so the pair keeps its drain headroom with Z at 1.45 V and VDD at 1.7 V
xcla ca ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclb cb cb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output stage, mirrors 1:2, rail to rail at CO
xcoa co ca VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xcob cm cb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
xcmd cm cm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmo co cm VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hysteresis on the falling trip alone: three BN units (0.72 uA) always flow, from ZB while the
* comparator is low and from ZT while it is high, so ZT drops 3.5 mV; steering keeps HSN within
* the threshold of ZT, so an edge shares no charge with ZT, and ZB's buffer sees the same current
xhs ZT c2 hsn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhsb ZB c1 hsn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi hsn BN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.58 as=0.58 pd=2.16 ps=2.16

* gain to logic on VDDD: two inverters, a NAND3 with ACQB and ENL, the HIT driver
* the first inverter is small, so CO carries little, and its NMOS is three times the PMOS: the trip
* near 0.55 V puts CO where the 1:2 mirrors' drain voltages match best, and the systematic offset
* stays within -1.9 to +0.3 mV over the corners
xg1n c1 co VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg1p c1 co VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xg2n c2 c1 VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p c2 c1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3n1 hn c2 g3a VSSD sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3n2 g3a ACQB g3b VSSD sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3n3 g3b ENL VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg3p1 hn c2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p2 hn ACQB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p3 hn ENL VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HIT driver: 20 fF plus the hysteresis switch and the route in well under 0.3 ns
xg4n HIT hn VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg4p HIT hn VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rx_disc_comp

* rx_disc_acq: the ACQ one-shot, about 1 us after EN rises, after either RANGE edge, and after power-up
* two timing capacitors charge from 0 V through one DAC unit each; a capacitor at 0 V means ACQ,
* which is also the state the supply ramp starts in. No clock.
.subckt rx_disc_acq EN RANGE RCORE ENL ACQB FAST PG VDD VSS

* inputs, from the VDDD logic into inverters on VDD
xe1n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe1p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe2n ENL enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe2p ENL enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n rb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1p rb RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n r rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2p r rb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN timer: TE held at VSS while EN is low, charged by one unit (0.96 uA) while EN is high
* 1 pF to the Schmitt trigger's upper trip near 1 V gives about 1 us
xtes tes PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtew te enb tes VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xter te enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcte te VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=16

* RANGE timer: TR pulled to VSS by a short pulse on either RANGE edge, charged by one unit
xtrs tr PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrr tr pe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctr tr VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=16

* edge pulse: r against a copy delayed by about 5 ns (30 kOhm into a 0.15 pF gate)
xrd r rdn VSS sky130_fd_pr__res_high_po_0p35 l=35
xcd VSS rdn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1n rd1 rdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd1p rd1 rdn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2n rdel rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p rdel rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RCORE, the range that the channel sees: RANGE delayed by the same 5 ns, so every mode change
* reaches the string only after ACQ already holds HIT low
xrc1n rc1 rdel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc1p rc1 rdel VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2n RCORE rc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc2p RCORE rc1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pe = r xor rdel, from three NAND2s
xx1n1 xa r xa1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1n2 xa1 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1p1 xa r VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1p2 xa rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2n1 xb rb xb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2n2 xb1 rdel VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2p1 xb rb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2p2 xb rdel VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx3n1 pe xa xc1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx3n2 xc1 xb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx3p1 pe xa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx3p2 pe xb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Schmitt triggers on TE and TR, so the slow ramps give one clean edge each
xsep1 sep te VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsep2 seb te sep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsen2 seb te sen VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsen1 sen te VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsep3 sep seb VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsen3 sen seb VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrp1 srp tr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrp2 srb tr srp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrn2 srb tr srn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrn1 srn tr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrp3 srp srb VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsrn3 srn srb VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ACQB = TE high, TR high and no RANGE edge pulse: NOR of the two inverted trigger outputs and PE,
* so ACQ starts within a few gate delays of a RANGE edge, before TR has even begun to fall
xq1n1 ACQB seb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1n2 ACQB srb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1n3 ACQB pe VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1p1 ACQB seb q1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p2 q1 srb q2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p3 q2 pe VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2n acq ACQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2p acq ACQB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* FAST = ACQ and EN, so a disabled pixel does not run the fast OTA
xf1n1 fb acq f1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1n2 f1 ENL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1p1 fb acq VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1p2 fb ENL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n FAST fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2p FAST fb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rx_disc_acq

* rx_disc: the four parts on the BD line, one DAC unit line PG and its small-current copy BN
.subckt rx_disc Z HIT THR4 THR3 THR2 THR1 THR0 EN RANGE RCORE BD VDD VSS VDDD VSSD
xdac zt zb THR4 THR3 THR2 THR1 THR0 pg bn BD VDD VSS rx_disc_dac
xhold Z zb fast bn BD VDD VSS rx_disc_hold
xcomp Z zt zb HIT enl acqb bn BD VDD VSS VDDD VSSD rx_disc_comp
xacq EN RANGE RCORE enl acqb fast pg VDD VSS rx_disc_acq
.ends rx_disc
