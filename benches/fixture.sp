* mamut-rx bench sources and loads
.param csens=33p
vdd vdd 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1
cref vref 0 100n
ibias vdd ibias 20u
csens y 0 {csens}
cz z 0 0.5p
