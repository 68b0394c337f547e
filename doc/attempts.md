# Recorded attempts

Rows and plan windows that are still open after work on them. Each attempt names the change, the run and the figure. Figures are from the schematic, through `signoff sim` at the corner named, with the rest of the circuit as committed at the time.

## Follower top source at ss_cold (window_follower_top)

The plan asks for 0.15 V of VSD on the follower's top source at ss_cold with X at its highest. At 1.7 V and -40 C, X reaches 0.93 V at full scale with the resistors 19% high, and the follower input needs about 0.67 V of VSG there even in weak inversion. That leaves VDD - Z = 0.095 V for the top source, so 0.15 V can't be had at this supply without a lower X or a lower VSG. The attempts aimed at putting the device back in saturation instead.

| Attempt | Change | VDS - VDSAT of the top source, ss_cold, 60 uA, high range | Other figures |
|---|---|---|---|
| 1 | top source 240/0.5 instead of 120/0.5, same diode | -0.053 V | the diode ratio doubled the current too, so nothing gained |
| 2 | top source 240/0.5 and its PF diode 16/0.5, same 300 uA | -0.012 V | follower_pm 69.1 deg at ff_hot, pulse 0.803 at ff_cold |
| 3 | follower input 480/0.7 at 50 uA | -0.015 V | pulse 0.799 at ff_cold, X carries the wider gate |

Attempt 2 is kept. The shunt device still carries its current there and linearity_high is 0.065% at ss_cold (`signoff sim signoff/mamut_rx.toml linearity --corner ss_cold`).

## Mirror at ff_hot, low range full scale (window_mirror_ff_hot)

At ff_hot the lvt mirror's VSG at 370 uA is only about 0.69 V, and it must hold both the mirror's and the cascode's saturation voltages. The headroom bench (`signoff sim signoff/mamut_rx.toml headroom --corner ff_hot`) gives VDS - VDSAT of the mirror input at 300 uA in the low range:

| Attempt | Change | Mirror input, ff_hot, 300 uA | Mirror input, ss_cold, 300 uA | Cascode input at rest, ff_hot |
|---|---|---|---|---|
| 0 | as built, 96/1 mirror, 480/1.5 cascodes, 12/0.7 cascode follower | -0.125 V | 0.027 V | 0.011 V |
| 1 | mirror 144/1 | -0.118 V | 0.031 V | -0.004 V |
| 2 | cascode follower 8/0.7, larger level shift | -0.097 V | 0.047 V | -0.017 V |
| 3 | cascodes 720/1.5 | -0.083 V | 0.054 V | 0.004 V |

None closes the window, and each narrower split puts the cascode at rest into triode instead. The mirror input and output sit at the same VSD through the matched cascodes, so the copy holds in triode, and linearity_low is 0.12% at ff_hot in the CI run. The circuit is kept as built, since attempt 3 adds 50% to the cascode capacitance on X for 0.04 V.

The cascodes later went from 480/1.5 to 320/1.5 to lighten X after extraction (doc/failures.md, train residual after extraction). The cascode gate's follower and its sink later doubled, which left its level shift where it was (doc/failures.md, low-range train at full scale). `make size` now gives -0.178 V for the mirror input at ff_hot and 300 uA, 0.004 V at rest, and -0.007 V at ss_cold and 300 uA. The copy still holds, with linearity_low at 0.17% at worst on the extracted core, and the full-scale low-range train leaves at most 1.6% at the locked corners and 2.6% at the crossings (ff_hot_lowv; CI runs of signoff/mamut_rx.toml and signoff/mamut_rx_crossings.toml, extracted).

## Threshold offset under mismatch (rx_disc:spec:disc_offset)

The offset is the trip level of rx_disc at Z on a slow ramp, against ZB and less the DAC's own step, in 30 fixed-seed mismatch samples (`signoff sim signoff/rx_disc.toml offset --corner tt --schematic`). The limit is a sigma of 2.5 mV. The delay row (at most 2 ns at 10 mV of overdrive at every corner) bounds how large and how slow the comparator's front end may get. The holder's own share is printed as holder_offset_mv.

| Attempt | Change | Offset sigma | Holder's share | Delay at 10 mV |
|---|---|---|---|---|
| 0 | as first built: lvt diode loads with 1:2 mirrors, holder OTA 4:1 at L=8 | 5.11 mV | 4.04 mV | 1.50 ns (tt) |
| 1 | holder mirrors 1:1 at L=20, 0.12 uA tail | 3.78 mV | 1.53 mV | 1.50 ns (tt) |
| 2 | comparator loads and mirrors at twice W and L | 3.05 mV | 1.53 mV | 3.00 ns (tt) |
| 3 | poly-loaded first stage (10 kOhm) with an NMOS second stage and lvt mirror at L=1 | 2.48 mV | 1.53 mV | 1.80 ns (tt), 2.87 ns (ss_cold) |
| 4 | holder 4:1 at L=20 with a 0.48 uA tail, comparator as in attempt 1 | 3.70 mV | 1.43 mV | 1.50 ns (tt) |
| 5 | three stages: 40/1 first pair and two poly-loaded stages before the mirror stage, holder pair 24/8 | 2.70 mV | 1.37 mV | 3.03 ns (tt), 3.90 ns (ss_cold) |

A poly-loaded stage with a 20 kOhm load reached 2.21 mV but took 3.54 ns at tt. Every front end that meets the sigma misses the delay row at ss_cold, because the pair that matches well enough loads the preamp's output node with its own gate. Attempt 1 is kept, since attempt 4's holder needs a cell about 17 um wider for 0.1 mV. The holder's share stays near 1.4 mV even with a pair of 24/8, so most of it comes from its mirrors at 60 nA to 0.24 uA, where their gm over current is close to the pair's. What is left is an offset trim or an auto-zero during ACQ, which this pixel does not have. The row stands in signoff/pending with the kept circuit's figure.

## Discriminator delay on the extracted cell (rx_disc:spec:disc_delay)

The comparator kept in the offset attempts above gives 1.09 to 1.88 ns at 10 mV of overdrive on the schematic over the corners and both ends of Z's dark level, and 1.93 to 3.14 ns on the extracted rx_disc (`signoff run signoff/rx_disc.toml`). The attempts below edit the extracted netlist of the tt run at Z = 1.3 V and run the disc bench on it (2.34 ns as extracted).

| Attempt | Change | Delay at 10 mV, tt | Power |
|---|---|---|---|
| 1 | every parasitic capacitance taken out | 1.37 ns | 0.33 mW |
| 2 | output stage mirrors and sink at 1.5 times the width | 2.15 ns | 0.41 mW |
| 3 | gate chain to HIT at twice the width | 2.27 ns | 0.33 mW |
| 4 | whole comparator at twice the current, loads and mirrors at twice the width | 1.69 ns | 0.54 mW |

Taking out the capacitance of single nets shows where the time goes: 0.6 ns from CO and CM, 0.4 ns from the gates between CO and HIT, 0.2 ns from the preamp's outputs. Attempt 4 still leaves ss_hot near 2.3 ns and the pixel at 7.1 mW. A faster front end, such as the poly-loaded stage of the offset attempts, is what is left, and it trades against the offset row. The row stands in signoff/pending.
