Fast single-pole responses to the 7 ns pulses for the pulse post script
* 5.5k where 5k is nominal and 0.9k where 1k is, each with a 0.2 ns pole
isens 0 a pulse(0 40u 0.3u 0.5n 0.5n 6.5n 1)
ra a 0 5.5k
ca a 0 {0.2n/5.5k}
bz z 0 v = 0.8 + v(a)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 0.7u 0.15u 0.05n
let iin = @isens[current]
write pulse_high.raw v(z) iin
alter ra = 0.9k
alter ca = {0.2n/0.9k}
alter @isens[pulse] = [ 0 200u 0.3u 0.5n 0.5n 6.5n 1 ]
tran 0.05n 0.7u 0.15u 0.05n
let iin = @isens[current]
write pulse_low.raw v(z) iin
.endc
.end
