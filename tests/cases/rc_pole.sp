RC low-pass with its pole at 1/(2 pi 2k 1.5n) = 53.05 kHz
v1 in 0 dc 0 ac 1 pulse(0 1 1u 10n 10n 20u 40u)
r1 in out 2k
c1 out 0 1.5n

.control
set num_threads=1
ac dec 20 100 100meg
tran 0.1u 30u
write rc_pole.raw ac1.all tran1.all
set filetype=ascii
write rc_pole_ascii.raw ac1.all tran1.all
.endc
.end
