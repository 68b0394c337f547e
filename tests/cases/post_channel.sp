Whole-channel pulse set through a gain that drops from 5.25k to 0.95k at 2.5 us, for the channel post script
isens 0 a pwl(0 0
+ 0.3u 0 0.3005u 40u 0.3015u 40u 0.302u 0
+ 0.8u 0 0.8005u 40u 0.807u 40u 0.8075u 0
+ 1.3u 0 1.3005u 40u 1.315u 40u 1.3155u 0
+ 1.8u 0 1.8005u 40u 1.83u 40u 1.8305u 0
+ 4.5u 0 4.5005u 200u 4.5015u 200u 4.502u 0
+ 5u 0 5.0005u 200u 5.007u 200u 5.0075u 0
+ 5.5u 0 5.5005u 200u 5.515u 200u 5.5155u 0
+ 6u 0 6.0005u 200u 6.03u 200u 6.0305u 0)
ra a 0 1k
ca a 0 0.5p
bz z 0 v = 0.9 + v(a)*(time < 2.5e-6 ? 5.25 : 0.95)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 6.5u 0.15u 0.05n
let iin = @isens[current]
write channel.raw v(z) iin
.endc
.end
