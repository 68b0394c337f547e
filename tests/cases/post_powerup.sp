Output rising to 1.2 V with a 0.4 us time constant, for the powerup post script
v1 in 0 pwl(0 0 1p 1.2)
r1 in z 400k
c1 z 0 1p

.control
set num_threads=1
tran 2n 20u 0 10n uic
write powerup.raw v(z)
.endc
.end
