Single-pole responses to the 10 ns / 20 ns train for the train post script
* tau = 5k 0.8p = 4 ns in the high range and 1k 1.6p = 1.6 ns in the low range, 1 ps edges
isens 0 a pulse(0 48u 0.3u 1p 1p 10n 20n 5)
ra a 0 5k
ca a 0 0.8p
bz z 0 v = 1.0 + v(a)

.control
set num_threads=1
tran 0.02n 0.41u 0.15u 0.02n
write train_high.raw v(z)
alter ra = 1k
alter ca = 1.6p
alter @isens[pulse] = [ 0 240u 0.3u 1p 1p 10n 20n 5 ]
tran 0.02n 0.41u 0.15u 0.02n
write train_low.raw v(z)
.endc
.end
