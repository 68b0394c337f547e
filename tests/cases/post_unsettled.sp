Pulse responses on an output still charging when the pulse arrives, which the pulse post script must refuse
* the 1 V step charges z with a 0.5 us time constant from 0, as after a failed operating point
v1 b 0 pwl(0 0 1p 1)
rb b z 500k
cz z 0 1p
isens 0 z pulse(0 40u 0.3u 0.5n 0.5n 6.5n 1)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 0.7u 0.15u 0.05n uic
let iin = @isens[current]
write pulse_high.raw v(z) iin
write pulse_low.raw v(z) iin
.endc
.end
