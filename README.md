# mamut-rx

mamut-rx is one receive channel for an automotive lidar chip on SKY130. A silicon photomultiplier (SiPM) with 33 pF of its own capacitance drives the current input Y. The channel is a second-generation voltage conveyor (VCII) used as a transimpedance amplifier. A regulated input holds Y at the reference VREF, a cascoded PMOS mirror copies the sensor current to the high-impedance node X, a res_high_po string turns it into a voltage, and a super source follower buffers X to the output Z, which drives a 0.5 pF comparator input. RANGE selects 5 kOhm (high range) or 1 kOhm (low range). The figure that shapes the design is an input-referred noise of at most 10 pA/rtHz at 10 MHz with 33 pF at Y.

```
            VDD                                               VDD
             |                                                 |
  IBIAS -> rx_bias ==== RC-filtered bias lines to every block  |
                                                               |
  sensor    +--------- rx_mirror: cascoded PMOS mirror --------+
  33 pF     |  M                                  X
    |       |                                     |
  Y +--- rx_input: PMOS pair senses Y - VREF,     +--- rx_range: 1k + 4k to VREF,
    |    AO drives the native shunt device        |    gate shorts the 4k when RANGE = 0
    |    from M to Y                              |
  Y sink (rx_mirror)                              X sink (rx_mirror), same gate line
                                                  |
                                                  +--- rx_follower --- Z -> 0.5 pF
```

The sensor draws its photocurrent out of Y. The shunt device carries the 70 uA quiescent current plus the photocurrent, the mirror copies that sum to X, and the X sink removes the 70 uA again, so X rises by the photocurrent times the range resistance and Z follows about 0.5 V above X. The Y and X sinks share one gate line, so that line's noise cancels at X.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| Y | input | sensor current, drawn out of the pin, 60 uA full scale high range, 300 uA low range |
| Z | output | X plus the follower's VSG, into 0.5 pF |
| RANGE | input | 1 for 5 kOhm, 0 for 1 kOhm |
| VREF | input | 0.6 V reference for the Y loop and the range string |
| IBIAS | input | 20 uA into the pin |

## Blocks

| Block | File | Contents |
|---|---|---|
| rx_bias | circuits/rx_bias.sp | IBIAS diode and degenerated long-channel mirrors for the tail, the sinks, both cascode lines and the follower, with RC filters on the tail, sink, mirror-cascode and follower-sink lines |
| rx_input | circuits/rx_input.sp | lvt PMOS pair on a 3.0 mA tail, degenerated NMOS mirror load, 4.5 kOhm gain trim, native shunt device from M to Y with 40 Ohm of source degeneration |
| rx_mirror | circuits/rx_mirror.sp | lvt PMOS mirror from M to X with 320/1.5 cascodes whose gate follows M through a native follower on a 70 uA sink, cascoded and degenerated Y and X sinks on one gate line |
| rx_range | circuits/rx_range.sp | five 1 kOhm res_high_po units 5.73 um wide with a dummy at each end, a 200 um NMOS gate from A to VREF with a token PMOS, the two RANGE inverters |
| rx_follower | circuits/rx_follower.sp | super source follower, lvt PMOS input in its own n-well tied to Z, NMOS shunt at Z with Miller compensation (3.45 kOhm and 0.2 pF), sized for both ranges |

rx_core (circuits/rx_core.sp) wires the leaves and brings out the loop probe pairs AO/SG and FA/FG and the two ends of X: X, where the mirror drives and the follower senses, and XS, the string's top end. rx_channel (circuits/rx_channel.sp) joins each pair and is the product. Every MOS carries junction areas. No schematic carries a wire estimate any more, because every block is drawn.

## Layout

Each block has a Magic script in layout/ that places the kit's own device generators and draws its wires by coordinates. layout/rx_core.tcl places the five leaves and draws the wires between them, and layout/rx_channel.tcl draws the thin top cell with the AO to SG and FA to FG straps and the X to XS join. `make layout` builds every cell from nothing in build/layout, and nothing drawn is committed.

![Drawn rx_core: rx_input and rx_bias below, rx_mirror and rx_range above, rx_follower over rx_range](doc/plots/layout_core.png)

| Block | Size (um) | Matching and wells |
|---|---|---|
| rx_input | 93.8 x 48.8 | pair as 24 two-finger units, ABAB mirrored about the centre, dummy finger at each end, in one n-well on the common source; load mirror the same way with dummy units; p+ ring round the cell |
| rx_mirror | 69.2 x 100.6 | mirror fingers in pairs with end dummies; cascodes in four rows whose order swaps so both sides share one centroid; Y and X sinks and their cascodes A B B A with dummies; p+ ring round the cell |
| rx_range | 56 x 44 | one array of seven equal units, D B B A B B D, the gate under A, its source and the string's VREF end on one wide strap; X rises straight from the A unit's top pad |
| rx_follower | 33 x 41.2 | input device in its own n-well tied to Z, top source in a well on VDD, Miller capacitor on metal3 and metal4, reaching over the input device's east end |
| rx_bias | 116.1 x 44.3 | filter capacitors and the long filter resistors along the IBIAS edge, reference diode and its replicas side by side |
| rx_core | 219.2 x 160.8 | rx_follower stacked over rx_range so that X is sensed at the string's top end; supply on metal5 and ground on metal4 |

The leaves use li1, metal1 and metal2, and the core routes in metal2 and metal3 across a channel between the rows. Extraction adds 78 fF of wiring on X, 46 fF on node A, 95 fF on AO and 89 fF on M (rx_core extracted at ss_hot in the CI run), and most of it sits inside the drawn devices, where stripes run beside their own gates. doc/failures.md tells how the first drawn core missed the train residual and what changed.

## Results

The figures below are from the CI run (`.ci/run`, which calls `make check`). Every row of signoff/mamut_rx.toml simulates rx_core as Magic extracts it from the drawn layout, capacitance only, so each figure is from the extracted layout except power, which the specification sets on the typical schematic and which is measured on the same extracted netlist. "Worst" is the worst value over the five locked corners (and the 30 mismatch samples where the row has them). Every bench feeds exactly 20 uA into IBIAS, as the pin table states.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Range ratio, high over low transimpedance, untrimmed | at least 4.9, at most 5.1 | 4.9293 | ss_hot | extracted layout | met |
| Range ratio under mismatch, every fixed-seed sample, untrimmed | at least 4.9, at most 5.1 | 4.93 | tt sample 6 | extracted layout | met |
| High-range -3 dB bandwidth, 33 pF sensor | at least 40 MHz | 52.636 MHz | ss_hot | extracted layout | met |
| Low-range -3 dB bandwidth, 33 pF sensor | at least 120 MHz | 74.478 MHz | ff_hot | extracted layout | missed (stretch) |
| High-range input-referred noise at 10 MHz, 33 pF sensor, from .noise | at most 10 pA/rtHz | 8.6831 pA/rtHz | ff_hot | extracted layout | met |
| Phase margin of the input loop, sensor 10 to 100 pF | at least 55 deg | 64.315 deg | ff_cold, 10 pF | extracted layout | met |
| Phase margin of the super source follower loop, 0.5 pF load | at least 55 deg | 67.383 deg | ff_hot, low range, 300 uA drawn from Y | extracted layout | met |
| Output at the end of each gap of the 10 ns / 20 ns train, share of peak, full scale in both ranges (60 and 300 uA, 0.5 ns edges) | at most 15 % | 11.095 % | ss_hot | extracted layout | met |
| Deviation from a linear fit, 0 to 60 uA, high range, share of full scale | at most 3 % | 0.13033 % | ff_hot | extracted layout | met |
| Deviation from a linear fit, 0 to 300 uA, low range, share of full scale | at most 3 % | 0.17301 % | ss_hot | extracted layout | met |
| Power at 1.8 V and 27 C | at most 8 mW | 6.3594 mW | tt | extracted layout | met |
| Output DC level under mismatch, sigma (30 mV at 3 sigma), untrimmed | at most 10 mV | 7.43 mV | tt, sigma of 30 samples | extracted layout | met (stretch) |
| Pulse charge over nominal transimpedance, 1 to 30 ns, both ranges, RANGE switched in the run | at least 0.9, at most 1.1 | 0.9512 | tt | extracted layout | met |
| Pulse charge over nominal transimpedance, 7 ns pulse, each range | at least 0.75, at most 1.25 | 0.79809 | ff_cold | extracted layout | met |
| Output within 5 mV of its final level after the supply ramp | at most 5 us | 2.1647 us | ss_hot | extracted layout | met |
| Model against transistors, input-referred noise at 10 MHz | at most 15 % | 0.72338 % | ss_hot | model against extracted layout | met |

The follower row's bench runs both ranges, with no current and with full-scale current drawn from Y (60 uA in the high range, 300 uA in the low range). Its worst case is the low range at full scale; the high range keeps 94.3 deg or more.

The output DC level's sigma comes from 30 fixed seeds, whose mismatch draws follow the extracted netlist's device order, so it moves when the drawing changes. Over 200 seeds (one-off operating-point runs of the idle bench's circuit at tt on the extracted core, not part of CI) it is 5.98 mV.

The crossings configuration holds five rows at six crossings of the specification's ranges that the locked corners leave out, also on the extracted core:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| High-range -3 dB bandwidth, 33 pF sensor, at the crossings | at least 40 MHz | 49.066 MHz | ff_hot_rhigh | met |
| Range ratio at the crossings | at least 4.9, at most 5.1 | 4.921 | ss_hot_rlow | met |
| Input loop phase margin, sensor 10 to 100 pF, at the crossings | at least 55 deg | 57.314 deg | ss_cold_highv, 10 pF | met |
| Train residual at the crossings, full scale in both ranges (60 and 300 uA, 0.5 ns edges) | at most 15 % | 12.404 % | ff_hot_rhigh | met |
| Follower loop phase margin, both ranges at rest and at full scale, at the crossings | at least 55 deg | 65.703 deg | ss_hot_rlow, low range, 300 uA drawn from Y | met |

The crossing ff_hot_rhigh is fast transistors at 1.9 V and 125 C with resistors and capacitors high; it sets the worst bandwidth and train residual (full scale in the high range), and its other rows give a range ratio of 4.952, a loop margin of at least 81.1 deg and a follower margin of at least 78.3 deg.

Each drawn cell also has a configuration of its own with DRC, LVS, extraction and one row. All seven pass in the CI run: the leaves' rows (bias currents, Y impedance, mirror gain, string ratio and follower gain), y_offset on rx_core (22.5 mV at worst, ff_hot, limit 30) and the 7 ns pulse on rx_channel read at Z alone (0.79809 at ff_cold). doc/leaf_crossings.md records the leaves' rows at the crossings, where the string alone misses its own 4.95 limit with 4.936 at slow, hot transistors with low resistors.

The pulse bench also prints the ringing of the 7 ns pulse, measured against the level that the pulse would give at DC through the nominal 5 kOhm or 1 kOhm, so the resistors' own spread shows up as overshoot at ss corners. In the CI run the low range overshoots by at most 30.6% (ss_hot) and undershoots below its baseline by at most 4.4% (tt), and the high range overshoots by at most 7.5% (ss_hot) and undershoots by at most 1.2% (ff_cold). Against its own transimpedance at 1 MHz (ac bench of the same run, extracted layout) the low range's pulse peaks 23% above its DC level at tt (0.974 kOhm) and 18% at ss_cold (1.08 kOhm). The mirror's cascode gate follows M within the pulse, and the charge that its sources give up reaches X while the pulse is still on.

![Transimpedance over frequency at tt, ss_hot and ff_cold](doc/plots/transimpedance.png)

![Whole-channel pulses at tt in both ranges](doc/plots/channel.png)

`make plots` draws both from fresh runs of the ac and channel benches on the extracted core, and draws the layout plot from build/layout/rx_core.gds.

## Port model

mamut_rx/model.py is the VCII port model of "Noise analysis and optimization of VCII-based SiPM interface circuit" (Sections 2.1 and 2.2). The transimpedance is beta times alpha times the impedance at X, where the string (the paper's R_g) sits beside r_x and the capacitance at X (Eq. 2). The output noise adds the port noise terms of Eq. (4), and because Y faces 33 pF, the Y-port voltage noise enters as en times the sensor admittance, 2.07 mS at 10 MHz. The model divides the output noise by its own transimpedance to give the input-referred figure.

The model bench (benches/model.py) is a command bench on the extracted rx_core. At each corner it runs the noise bench as the noise row runs it, then benches/ports.sp, in which a second copy of rx_core has its string's top end XS held at VREF and off X, and X held by a voltage source at the level that the whole channel sets:

| Run | Terminations | Gives |
|---|---|---|
| Y driven through the sensor, 10 to 100 pF | X held | beta0 and P_beta for each sensor |
| Y driven, no sensor | X held | r_y |
| X driven | Y open | r_x, C_x, alpha0, P_alpha |
| XS driven, each range | X held | the string's resistance and capacitance |
| .noise, Y open | X held | current noise into X, voltage noise at Y, voltage noise at Z |

P_beta and P_alpha are the -3 dB frequencies of the measured gains, as the paper defines them. Beta is taken with the sensor at Y, so the division between the sensor and r_y is part of P_beta, and the records take the gain of their own sensor. The bench writes ports.json for each corner and prints every parameter beside the transistors' figures:

| Corner | Noise at 10 MHz, model (pA/rtHz) | Transistors | Error | Zt at 1 MHz, model / transistors (kOhm) | High-range bandwidth, model / transistors (MHz) |
|---|---|---|---|---|---|
| tt | 7.267 | 7.305 | 0.52 % | 4.822 / 4.825 | 65.5 / 73.4 |
| ss_cold | 6.357 | 6.380 | 0.35 % | 5.327 / 5.329 | 60.8 / 65.7 |
| ss_hot | 8.184 | 8.244 | 0.72 % | 5.769 / 5.772 | 48.5 / 52.5 |
| ff_cold | 6.652 | 6.677 | 0.37 % | 4.022 / 4.024 | 82.9 / 95.3 |
| ff_hot | 8.643 | 8.683 | 0.46 % | 4.313 / 4.315 | 53.6 / 61.4 |

These are from the model bench in the CI run on the extracted core. The noise and the transimpedance agree closely. The model's bandwidth is 7 to 13 % low, because the current gain with a 33 pF sensor stays flat up to its -3 dB point and then falls fast, which a single pole cannot follow. The records' walk is smaller than the channel's on transistors, so it is no bound for a timing budget.

`make model` runs the bench at the five corners and then scripts/records.py, which drives the model with trapezoid pulses of 1, 7, 15 and 30 ns (0.5 ns edges) at sensors of 10 to 100 pF in both ranges, and adds 200 noise records a case, each shaped by the model's output density from a fixed seed. Walk is the shift of the 30 mV threshold crossing between a pulse whose peak is twice the threshold and a full-scale one, and jitter is the spread of the crossing time. In the model's records from `make model` on the extracted core's port runs, at tt with 33 pF and 7 ns pulses the high range gives a walk of 1.63 ns and a jitter of 155 ps at the small pulse (35 ps at full scale). A 1 ns pulse cannot reach twice the threshold at full scale with large sensors, since its charge is too small for the bandwidth, so 28 of the 240 cases are listed as failing in the datasheet.

doc/datasheet.md is generated by `make datasheet` from the CI run's tables, the model's records and a supply-rejection run (benches/psr.sp). It holds the rows with their worst corners, the port parameters, supply rejection (3.1 uA/V at 1 MHz and 37 uA/V at 10 MHz at tt, as sensor current for 1 V on VDD, extracted layout, `signoff sim signoff/mamut_rx.toml psr` in `make datasheet`), ringing in both ranges, the records and the plots.

![Walk and jitter from the model](doc/plots/walk_jitter.png)

## Pixel

The pixel (rx_pixel, circuits/rx_pixel.sp) is the channel with a leading-edge discriminator, rx_disc (circuits/rx_disc.sp), at Z. rx_disc is Z's 0.5 pF comparator load and gives the chip's time-to-digital converter a timing edge, HIT, on its own supply VDDD. HIT is high while Z is above the threshold, so its width is the time over threshold.

```
 Z --+------------------------------------------------> comparator + --> output stage --> gate --> HIT (VDDD)
     |                                                        |                             ^
     +--> 3.5 MHz filter --> holder OTA --> CB --> M2 sink --> ZB --R_t--> ZT --> comparator -  |
                 ^ fast while ACQ      4 pF Miller cap CB-ZB       ^                        ACQ holds HIT low
                                             5-bit DAC, THR[4:0] x 0.96 uA (PMOS, from VDD, steered ZT or ZB)
 EN, RANGE --> one-shot --> ACQ for about 1 us after EN rises or RANGE changes, and at power-up
           --> RCORE, RANGE 5 ns later, to the channel's range gate
```

The holder keeps ZB on Z's dark level with a corner near 70 kHz, so the threshold rides on slow ambient light. Its OTA drives the gate of a common-source sink at ZB, which takes the DAC's whole current, and a 4 pF capacitor from that gate to ZB sets the loop's pole. The DAC steers each unit either through R_t into ZB or straight into ZB, so ZB's current never changes with the code. R_t is made of the string's own resistor, and the units are mirrored from IBIAS, so the threshold is THR x 1 uA of sensor current in the high range (THR x 5 uA in the low range) at every corner. The comparator is an NMOS pair with lvt diode loads, a 1:2 mirror stage to CO and a gate chain on VDDD. Its hysteresis (4 to 6 mV) comes from 0.72 uA steered from ZB to ZT while it is high. The channel takes its range from rx_disc (RCORE), 5 ns after RANGE, so that ACQ holds HIT low before the string switches.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | the channel's, 1.7 to 1.9 V |
| VDDD, VSSD | supply | HIT and its gates, equal to VDD |
| Y, Z | input, output | as the channel |
| VREF, VRET | input | the input pair's reference and the string's return, joined off the pixel |
| IBIAS | input | 20 uA into the pin |
| RANGE | input | 1 for 5 kOhm, 0 for 1 kOhm, on VDDD |
| EN | input | 1 runs the discriminator; a rising edge starts ACQ |
| THR4 to THR0 | input | threshold code, 2 to 31 |
| HIT | output | high while Z is above the threshold, into 20 fF |

rx_disc is drawn as four cells (layout/rx_disc_dac.tcl, rx_disc_hold.tcl, rx_disc_comp.tcl, rx_disc_acq.tcl) and placed by layout/rx_disc.tcl in the core's free area east of the follower, so Z runs 3 um from the follower's pin into the comparator. The DAC is about 12 um taller than the free area, so the pixel is 219.2 x 176.8 um against the core's 219.2 x 160.8, and rx_disc itself is 87.3 x 114.6 um. The comparator's input pair is one row of A A B B B B A A with end dummies, the DAC's 59 unit fingers are one array with dummies at both ends, R_t is one row with a dummy at each end, the holder's 4 pF MIM sits over its own transistors, and the logic on VDDD and VSSD sits in its own substrate region (isosub), well away from Z, ZT and ZB. rx_disc and rx_pixel pass DRC and LVS.

![Drawn rx_pixel: rx_core with rx_disc in its east part, the DAC above the core's top edge](doc/plots/layout_pixel.png)

The pixel's rows are project rows in signoff/mamut_rx_pixel.toml, run on the extracted pixel at the five locked corners (`signoff run signoff/mamut_rx_pixel.toml`, the same run as CI). All are met:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Pulses with a wrong HIT count, codes 2, 10 and 31, RANGE switched in the run | 0 | 0 | every corner |
| Threshold, code 2 | 1.44 to 2.56 uA | 1.682 uA (range 1.682 to 2.232) | ss_cold |
| Threshold, code 10 | 9.2 to 10.8 uA | 10.574 uA (range 9.699 to 10.574) | ff_hot |
| Threshold, code 31 | 29.57 to 32.43 uA | 30.311 uA (range 30.311 to 31.383) | ss_cold |
| First correct HIT after EN rises, none before | 2 us | 1.410 us | ss_hot |
| First correct HIT after the end of a 1 us supply ramp, none before | 2 us | 1.409 us | ss_cold |
| Kickback of the HIT edges at Z | 2 mV | 0.357 mV | ff_hot |
| High-range bandwidth, rx_disc as Z's only load | at least 40 MHz | 51.5 MHz | ss_hot |
| Train residual, full scale in both ranges (60 and 300 uA, 0.5 ns edges), rx_disc as Z's only load | 15 % | 11.73 % | ss_hot |

The power-up row holds for the 1 us ramp of VDD and VDDD that benches/acquire_power.sp drives, with IBIAS and VREF present from the start, and its time runs from the end of that ramp. After the supply comes up, HIT stays low until the discriminator's bias line has settled, which is longer than the one-shot's 1 us. After a 10 ns supply ramp the first HIT comes later than 2 us, and the row fails: 2.11 us after the ramp at tt, in a one-off run of the extracted pixel with benches/acquire_power.sp's ramps set to 10 ns and its pulses starting 0.1 us after the ramp (not part of CI), with no HIT before it.

At the six crossings the extracted pixel's train residual, with the same full-scale train, is at most 13.06 % (ff_hot_rhigh: fast transistors, 1.9 V, 125 C, resistors and capacitors high, in the high range), met (`signoff run signoff/mamut_rx_pixel_crossings.toml`, the same run as CI).

On its own configuration (signoff/rx_pixel.toml) the extracted pixel draws 6.690 mW at tt with no signal, against 7.2 mW. rx_disc's own configuration (signoff/rx_disc.toml) runs it alone on its extraction: 0.329 mW at tt (limit 0.6), met. Its delay at 10 mV of overdrive is 1.93 to 3.15 ns against 2 ns, and its threshold offset under mismatch is 5.22 mV sigma at tt against 2.5 mV. Both are missed and stand in signoff/pending, with the attempts in doc/attempts.md. On the schematic the delay is 1.09 to 1.88 ns, and the wiring on the comparator's output stage adds about 1 ns after extraction. ZB moves by at most 0.005 mV between code 0 and code 31, the holder's offset is 0.28 to 0.36 mV, and the kick of a HIT edge at ZB is 0.97 to 1.31 mV (disc bench of the same run).

The walk bench gives, on the extracted pixel at tt (`signoff sim signoff/mamut_rx_pixel.toml walk --corner tt`), code 6 and 7 ns pulses into 33 pF: a walk of 2.91 ns between a pulse of twice the threshold (8.46 ns from its start to HIT) and full scale (5.55 ns), 1.16 mV rms of noise at Z, and a jitter of 186 ps for the small pulse and 17 ps at full scale. The jitter figures are estimates, the rms noise at Z from .noise above 100 kHz over Z's slope where HIT fires, because ngspice's devices are silent in a transient.

![Z and HIT at codes 2, 10 and 31 over the channel's pulses, extracted pixel at tt](doc/plots/pixel_hits.png)

## Building

```
make          # tables, size and every bench at tt
make layout   # every cell from nothing into build/layout
make check    # the tests, the layout, then signoff run on each configuration in signoff/
make model    # port runs at every corner, then the walk and jitter records
make datasheet
```

`make tables` sweeps each device type for gm/ID, gm/gds and fT into build/tables. `make size` prints the device sizes, the headroom table at ss_cold and ff_hot, the noise shares at 10 MHz against the budget and the pole-set estimate, all on the schematic. `make bench` runs every row's bench at tt on the schematic, so it runs before anything is drawn. `make pex` writes the extracted netlists of the leaves, rx_disc and rx_pixel to build/extracted. `make ratio-rc` extracts rx_range once with wire resistance and prints its ratio at ss_hot and tt. `make crossings` runs each leaf's own rows at the crossings and rewrites doc/leaf_crossings.md. `make plots` redraws the plots. `make model` runs the model bench at the five corners and writes the walk and jitter records to build/model/records.csv with their plot. `make datasheet` runs the supply-rejection bench and writes doc/datasheet.md from the sign-off run in build/signoff/mamut_rx (it starts that run first if it is missing) and the records, and its discriminator section from the pixel's sign-off run, a delay run of the extracted rx_disc and a walk run of the extracted pixel at the five corners.

The benches are plain ngspice decks that write raw files. benches/post.py turns them into the signed-off figures with the tested code in mamut_rx/measure.py (bandwidth, ratio, phase margin from Middlebrook's two injections, train residual, pulse charge, ringing and settling time), and it refuses a run whose output had not settled before the first pulse.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Magic and the SKY130 PDK under `$PDK_ROOT`; `make plots` also needs matplotlib and the klayout module (`$PYTHON_EXE`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. CI (.ci/run) installs the Python packages it needs (numpy, matplotlib, pytest) and runs `make check`, which took about 29 minutes on 8 cores in the last run on a clean clone (10.3 minutes of it the pixel's rows at the locked corners and 2.0 minutes its train at the crossings).

## Sign-off configurations

| Configuration | What it judges |
|---|---|
| signoff/mamut_rx.toml | every row of the specification on the extracted rx_core at the five locked corners, the mismatch samples, the model bench, and three planted faults: the follower's n-well on VDD in the netlist and the layout (caught by the pulse row), the load mirror's degeneration shorted to VSS in the netlist and the layout, which raises the model's Y-port voltage noise (caught by the noise row), and the mirror's cascode units drawn drain-out (caught by the train residual) |
| signoff/mamut_rx_crossings.toml | bandwidth, range ratio, input loop phase margin, train residual and follower loop phase margin on the extracted rx_core at six crossings: slow transistors at 125 C with low resistors, fast at -40 C and fast at 125 C (1.9 V) with high resistors, fast and hot at 1.7 V, typical and hot at 1.7 V, slow and cold at 1.9 V |
| signoff/rx_core.toml | DRC, LVS and extraction of the whole core, and the offset of Y at rest |
| signoff/rx_channel.toml | DRC, LVS and extraction of the top cell, and the 7 ns pulse read at Z alone |
| signoff/mamut_rx_pixel.toml | the pixel's rows on the extracted rx_pixel at the five locked corners |
| signoff/mamut_rx_pixel_crossings.toml | the pixel's train residual on the extracted rx_pixel at the six crossings |
| signoff/rx_pixel.toml | DRC, LVS and extraction of the pixel, and its power at tt |
| signoff/rx_disc.toml | DRC, LVS and extraction of rx_disc, its delay at both ends of Z's dark level, its offset under mismatch and its power |
| signoff/rx_bias.toml, rx_input.toml, rx_mirror.toml, rx_range.toml, rx_follower.toml | each leaf drawn as its own cell with one row on that leaf alone, at the locked corners (`-D corners=crossings` runs the crossings) |

signoff/corners holds the two corner sets that the leaf configurations share. signoff/resistance/rx_range.toml is the one-off extraction with wire resistance, which CI does not run.

## Documents

doc/design_review.rst holds the faults found in the plan and the run that covers each. doc/failures.md records every circuit or layout that did not work as first drawn, with its cause and fix, and doc/attempts.md the attempts on the windows that are still open.
