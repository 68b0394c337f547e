mamut-rx input stage, Y impedance at 1 MHz with the loop closed
vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n

* tail bias, 50 uA into an lvt diode as in rx_bias
ipt pt 0 50u
xpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror input diode in place of rx_mirror
xmir m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9

* Y sink with about the output resistance of the cascoded one, sensor, test current
isink y 0 70u
rsink y 0 2meg
csens y 0 33p
itest 0 y dc 0 ac 1

* AO drives SG directly, as rx_channel joins them
xdut y vref m ao ao pt vdd 0 rx_input

.control
set num_threads=1
save y ao m
op
let y_dc = v(y)
let ao_dc = v(ao)
let m_dc = v(m)
echo "y_dc_v = $&y_dc"
echo "ao_dc_v = $&ao_dc"
echo "m_dc_v = $&m_dc"
ac dec 20 1e4 1e9
let zmag = abs(v(y))
meas ac zin_ohm find zmag at=1e6
.endc
.end
