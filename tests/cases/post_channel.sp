Whole-channel pulse set through a gain that drops from 5.25k to 0.95k at 5 us, for the channel post script
isens 0 a pwl(0 0
+ 2u 0 2.0005u 40u 2.0015u 40u 2.002u 0
+ 2.5u 0 2.5005u 40u 2.507u 40u 2.5075u 0
+ 3u 0 3.0005u 40u 3.015u 40u 3.0155u 0
+ 3.5u 0 3.5005u 40u 3.53u 40u 3.5305u 0
+ 7u 0 7.0005u 200u 7.0015u 200u 7.002u 0
+ 7.5u 0 7.5005u 200u 7.507u 200u 7.5075u 0
+ 8u 0 8.0005u 200u 8.015u 200u 8.0155u 0
+ 8.5u 0 8.5005u 200u 8.53u 200u 8.5305u 0)
ra a 0 1k
ca a 0 0.5p
bz z 0 v = 0.9 + v(a)*(time < 5e-6 ? 5.25 : 0.95)

.control
set num_threads=1
save z @isens[current]
tran 0.05n 9u 1.8u 0.05n
let iin = @isens[current]
write channel.raw v(z) iin
.endc
.end
