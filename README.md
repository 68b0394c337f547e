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
| rx_input | circuits/rx_input.sp | lvt PMOS pair, 2.5 mA tail, degenerated NMOS mirror load, native shunt device from M to Y |
| rx_mirror | circuits/rx_mirror.sp | cascoded lvt PMOS mirror from M to X, cascoded and degenerated Y and X sinks on one gate line |
| rx_range | circuits/rx_range.sp | five 1 kOhm res_high_po units 5.73 um wide with dummies, NMOS gate from A to VREF, the two RANGE inverters |
| rx_follower | circuits/rx_follower.sp | super source follower, lvt PMOS input in its own n-well tied to Z, NMOS shunt at Z with Miller compensation |

rx_core (circuits/rx_core.sp) wires the leaves and brings out the probe pairs AO/SG and FA/FG, and rx_channel (circuits/rx_channel.sp) ties them and is the product. Schematics carry junction areas on every MOS and estimated wire loads on X, Y, M, A, AO and Z.

## Results

The figures below are from the schematic with estimated wire loads, from the CI run `signoff run signoff/mamut_rx.toml` (its spec/table.md). "Worst" is the worst value over the five locked corners (and the 30 mismatch samples where the row has them). Power and the whole-channel row are judged at tt only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Range ratio, high over low transimpedance, untrimmed | at least 4.9, at most 5.1 | 4.9553 | ss_hot | met on the schematic |
| Range ratio under mismatch, every fixed-seed sample, untrimmed | at least 4.9, at most 5.1 | 4.9507 | tt sample 19 | met on the schematic |
| High-range -3 dB bandwidth, 33 pF sensor | at least 40 MHz | 48.329 MHz | ss_hot | met on the schematic |
| Low-range -3 dB bandwidth, 33 pF sensor | at least 120 MHz | 75.28 MHz | ff_hot | missed on the schematic (stretch) |
| High-range input-referred noise at 10 MHz, 33 pF sensor, from .noise | at most 10 pA/rtHz | 8.9773 pA/rtHz | ff_hot | met on the schematic |
| Phase margin of the input loop, sensor 10 to 100 pF | at least 55 deg | 61.949 deg | ff_cold csens=1e-11 | met on the schematic |
| Phase margin of the super source follower loop, 0.5 pF load | at least 55 deg | 65.655 deg | ff_hot | met on the schematic |
| Output at the end of each gap of the 10 ns / 20 ns train, share of peak, both ranges | at most 15 % | 11.811 % | ss_hot | met on the schematic |
| Deviation from a linear fit, 0 to 60 uA, high range, share of full scale | at most 3 % | 0.14742 % | ff_hot | met on the schematic |
| Deviation from a linear fit, 0 to 300 uA, low range, share of full scale | at most 3 % | 0.11539 % | ss_cold | met on the schematic |
| Power at 1.8 V and 27 C | at most 8 mW | 5.6631 mW | tt | met on the schematic |
| Output DC level under mismatch, sigma (30 mV at 3 sigma), untrimmed | at most 10 mV | 6.5904 mV | tt, sigma of 30 samples | met on the schematic (stretch) |
| Pulse charge over nominal transimpedance, 1 to 30 ns, both ranges, RANGE switched in the run | at least 0.9, at most 1.1 | 0.9595 | tt | met on the schematic |
| Pulse charge over nominal transimpedance, 7 ns pulse, each range | at least 0.75, at most 1.25 | 0.80343 | ff_cold | met on the schematic |
| Output within 5 mV of its final level after the supply ramp | at most 5 us | 2.055 us | ss_hot | met on the schematic |
| Model against transistors, input-referred noise at 10 MHz | at most 15 % | no figure | - | not measured |

The model row has no figure yet, because the model is not built. The crossings run, `signoff run signoff/mamut_rx_crossings.toml`, holds four of the rows at the crossings that the locked corners leave out:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| High-range -3 dB bandwidth, 33 pF sensor, at the crossings | at least 40 MHz | 53.567 MHz | ff_hot_lowv | met on the schematic |
| Range ratio at the crossings | at least 4.9, at most 5.1 | 4.9532 | ss_hot_rlow | met on the schematic |
| Input loop phase margin, sensor 10 to 100 pF, at the crossings | at least 55 deg | 57.407 deg | ff_cold_rhigh csens=1e-11 | met on the schematic |
| Train residual at the crossings, both ranges | at most 15 % | 12.824 % | ff_hot_lowv | met on the schematic |

In the same CI run, at tt, the input-referred noise is 7.56 pA/rtHz, bw_high is 72 MHz and power is 5.7 mW (schematic). Every open item is listed in signoff/pending, which CI prints. Nothing is drawn yet, so no figure here comes from an extracted layout.

![Transimpedance over frequency at tt, ss_hot and ff_cold](doc/plots/transimpedance.png)

![Whole-channel pulses at tt in both ranges](doc/plots/channel.png)

The two plots are drawn by `make plots` (scripts/plots.py) from fresh schematic runs of the ac and channel benches.

## Building

Two commands cover the normal work:

```
make          # tables, size and every bench at tt
make check    # the tests, then signoff run on each configuration in signoff/
```

`make tables` sweeps each device type for gm/ID, gm/gds and fT into build/tables. `make size` prints the device sizes, the headroom table at ss_cold and ff_hot at rest and at full scale in each range, the noise shares at 10 MHz against the budget, and the pole-set estimate of bandwidth and train residual. `make bench` runs every bench at tt through `signoff sim`, and `make plots` redraws the two plots in doc/plots. `make layout`, `make pex`, `make model` and `make datasheet` are not built yet and fail with a message.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. CI (.ci/run) installs the Python packages it needs (numpy, pytest) and runs `make check`. `make plots` also needs matplotlib.

## Sign-off configurations

| Configuration | What it judges |
|---|---|
| signoff/mamut_rx.toml | every row of the specification at the five locked corners, the mismatch samples, and the planted follower fault |
| signoff/mamut_rx_crossings.toml | bandwidth, range ratio, loop phase margin and train residual at four crossings the locked corners leave out: slow transistors at 125 C with low resistors, fast at -40 C with high resistors, fast and hot at 1.7 V, slow and cold at 1.9 V |

## Documents

doc/design_review.rst holds the faults found in the plan and the run that covers each. doc/failures.md records every circuit that did not work as first drawn, with its cause and fix.
