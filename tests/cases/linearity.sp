Transfer curves with a known quadratic term for the linearity post script
* v(z) = r i + c (r i)^2, high range r = 20k c = 0.05, low range r = 4k c = 0.1
.param r=20k c=0.05
iin 0 a dc 0
ra a 0 {r}
bz z 0 v = v(a) + {c}*v(a)*v(a)

* tight tolerances so the Newton loop lands on the exact quadratic
.options reltol=1e-8 vntol=1e-12 abstol=1e-15

.control
set num_threads=1
dc iin 0 60u 1u
write lin_high.raw v(z)
alterparam r=4k
alterparam c=0.1
reset
dc iin 0 300u 5u
write lin_low.raw v(z)
.endc
.end
