# Design failures

Each entry is a circuit, bench or layout that did not work as first drawn, why, and what replaced it. Figures are from the schematic, through `signoff sim` at the corner named, unless an entry says they come from the extracted core.

## Gain resistor from AO to the load diode
The first input stage had a resistor from AO to the diode node of the NMOS mirror load, to set the gain apart from AO's level. AO settles at the shunt-device gate, about 0.3 V below the diode node, so the resistor carried DC and pulled the pair off balance. It was removed, and the gain came from the pair's output resistance against the degenerated load. Once AO was lifted to within 0.12 V of the diode node (see the native shunt device below), a 4.7 kOhm resistor returned there to trim the gain for phase margin, and it carries under 25 uA.

## Cascodes on the input pair
Cascodes between the pair and its load left the pair devices in triode, with the pair source near 1.15 V and AO near 0.45 V. They were removed, and the pair got a longer channel instead (see below).

## Offset at Y from unequal pair VSD
With no level shift the two pair drains differed by about 0.3 V. The pair's low output resistance turned that into 40 to 90 mV of offset at Y. A 250 Ohm resistor from the signal-side drain to AO lifted that drain to the level of the diode side (y_offset_mv 3.4 at tt). It was removed again when the native shunt device went to L=0.6 and AO rose to near the diode node.

## Sink noise
A bare L=2 sink at the available headroom gave 5 pA/rtHz at the input for each of the Y and X sinks. Each sink now has 2.7 kOhm of source degeneration, which sets its noise near that of the resistor.

## Output resistance at X
The mirror at L=0.5 gave r_x of 0.3 MOhm, which costs 1.5% of range ratio. L=1 with the cascode gives 1.9 MOhm at tt.

## Gate resistance against node A capacitance
The range gate's capacitance on node A grows as its on-resistance falls, so 6 Ohm and 0.12 pF can't both hold. The gate is sized for Ron (W=400, 5.8 Ohm at ss_hot), and the node_a bench gives C_A of 0.24 pF at tt and 0.26 pF at ss_hot. This is still open against the 0.12 pF budget.

## Input loop gain with a short pair
With the pair at L=0.35 the loop gain was 5.4 at tt, the crossover at 33 pF was 32 MHz, and bw_high was 37 MHz at tt and 18 MHz at ss_hot. The pair went to L=0.5 and W=600 um (gm/gds from about 10 to 17), and the shunt device from W=40 to W=120 for gm/ID near weak inversion. The loop gain is 11.5 at tt, and bw_high is 94 MHz at tt and 47 MHz at ss_hot.

## Follower gain
The follower's loop holds the input device's current, so its gain is 1/(1 + gds/gm). At L=0.35 that was 0.92, and every pulse came out 8% short. The input device went to L=0.7 (gain 0.96).

## Follower headroom at ss_cold
At 1.7 V and -40 C the follower input needed VSG of 0.67 V at 100 uA, and with X at 0.93 V the top source fell into triode and the follower collapsed (FA at 0.08 V). The input device now runs at 50 uA with W=240 um. The top source still sits 50 mV inside triode at full scale there, but the shunt keeps 100 uA and linearity is 0.12% (listed in the design review).

## Follower sink line noise
The FA sink's bias diode reached Z through the follower input as 3 pA/rtHz at the input. Its line now has the same RC filter as the sink line (noise from 8.2 to 7.4 pA/rtHz at tt).

## VREF at 0.55 V
With VREF at 0.55 V the Y and X sinks and their cascodes sat at the edge of saturation at ss_hot and r_x fell to 0.84 MOhm. VREF went to 0.6 V, the top of the planned window (r_x 1.58 MOhm at ss_hot).

## Train residual sign
The train bench first took the residual with its sign, and an undershoot below the baseline read as a negative residual, which meets a lone maximum for the wrong reason. The residual is now a magnitude.

## Headroom operating points
Operating points taken one after another with RANGE switched failed to converge in the low range and fell back to a transient operating point. The headroom bench now uses two-point DC sweeps, each starting from the last solution.

## AO level at ff_hot
The native shunt device's VGS runs from -0.17 V at ss_hot to -0.38 V at ff_hot, and AO follows the shunt gate. At ff_hot AO sat at 0.255 V, the signal-side load was in triode, bw_high fell to 20 MHz and the train residual reached 57%. The native went from L=0.5 to L=0.6, which raises its VGS by 0.17 to 0.23 V and puts AO between 0.55 and 0.78 V over the corners. The load degeneration went from 120 to 80 Ohm so that the diode node sits low enough for the pair at ff_hot.

## Pair drain left open
While removing the 250 Ohm resistor the signal-side pair drain was left unconnected from AO. AO went to 0 V and the loop latched at every corner. The drain now goes to AO.

## Load width
A 600 um load lowered the diode node but added AO capacitance, and the phase margin at 10 pF fell to 41 to 45 degrees. The load returned to 400 um with the trim resistor.

## Trim resistor value
At 4 kOhm the gain fell to 8.6 and bw_high to 45 MHz at ss_hot. At 16 kOhm the margin at 33 pF and ff_cold was 54.7 degrees, and at 8 kOhm it was 54.0 at 10 pF. At 5.9 kOhm the margin held at the locked corners, but the crossing of fast transistors at -40 C with high resistors gave 54.8 degrees at 10 pF. The resistor is now 4.7 kOhm (57.4 degrees there, bw_high 48.3 MHz at ss_hot).

## Fixed mirror cascode gate
A fixed cascode gate starved the mirror at 370 uA, where the cascode's VSG grows by 0.17 V. The mirror input went into triode, the native lost its VDS, and the loop bench found no unity crossing at 300 uA at ss_hot and ff_hot. The cascode gate now follows M through a native source follower with its own 35 uA sink. A first follower at W=6 had 0.26 V of VGS at ff_hot and left the input cascode in triode, so it went to W=12.

## Mirror cascode size
Cascodes at 320/1 gave r_x of 1.05 to 1.09 MOhm at ss_hot. At 640/2 the low-range train had a 17.5% slow tail at tt. They are 480/1.5 (r_x 1.31 MOhm at ss_hot). This is still short of the plan's 2 MOhm, and the cascodes bring Cx to 0.49 pF.

## Mirror width
At W=80 M stood only 0.086 V above Y at 370 uA at ss_cold. The mirror went to W=96 (0.115 V).

## Sink drains at ss_hot
With the cascode line's replica over 16 kOhm the sink drains sat near 0.32 V, and at ss_hot the sinks were at the edge of saturation. The replica resistor went to about 18 kOhm, for 0.36 V.

## Loop margin at the crossings before drawing
The drawn AO carries 70 to 90 fF more than the schematic, so the loop needed room at the thinnest crossing first. At ff_cold with high resistors and 10 pF the margin was 57.4 degrees, set at 300 uA, where the shunt gm and with it the crossover are highest (421 MHz). A lower trim resistor bought margin only with train residual at ss_hot (15.4% at 3.4 kOhm). A narrower shunt device did the same. Source degeneration of the shunt device alone (80 Ohm) gave 64.9 degrees there, but slow and cold transistors at 1.9 V with high resistors then fell to 53.0 degrees at 300 uA, where the AO pole sits lowest, and ss_hot slowed. The fix has three parts. The tail went from 2.5 to 3.0 mA, which raises the pair gm and the AO pole at the same loop gain, the shunt device got 40 Ohm of degeneration, and the trim resistor went to 4.1 kOhm. The range gate went from 400 to 240 um to give back the speed at ss_hot, at 9.7 Ohm there. The crossings run now gives 64.7 degrees at ff_cold with high resistors and 60.0 at ss_cold at 1.9 V with high resistors, and the CI run gives bw_high 49.5 MHz and a train residual of 10.6% at ss_hot, power 6.55 mW at tt (schematic).

## Train residual after extraction
The first drawn core met every row but one. On its extraction (`signoff run` of both configurations) the train residual in the high range reached 16.4% at ss_hot and 18.0% at fast, hot transistors at 1.7 V, against 7.7% and 10.5% on the schematic without wire loads. Adding the extracted net capacitances to the schematic one group at a time showed that X and node A carry most of it (X alone gave +5.8% at ss_hot for 81 fF), while the 95 fF on AO and the follower's own nets changed almost nothing. Most of X's load came from inside the drawn devices, where the cascode stripes and the follower input's gate run beside their own drains and sources. The output cascodes went from 480/1.5 to 320/1.5, the sink cascodes from 80/1 to 60/1, the range gate from 240 to 200 um and the trim resistor from 4.1 to 4.5 kOhm. On the extracted core (CI run, `signoff run` of signoff/mamut_rx.toml and the crossings configuration) the residual is now 8.7% at ss_hot and 10.9% at that crossing, and the loop keeps 57.3 degrees at slow and cold transistors at 1.9 V with high resistors and 10 pF. A gate at 160 um gave a further 0.5% but put the string alone under its own ratio limit at ss_hot, and shorter cascodes (320/1) slowed the mirror and made the residual worse.

## X taken off the middle of the string
The first rx_range brought the string's top end out to the west edge on a 0.3 um metal2 track. Extracted once with wire resistance, that track added about 10 Ohm to both ranges and took 0.45% off the ratio at ss_hot. The tap now rises straight from the unit's pad to the north edge, the follower sits over it and senses X there, and the jumpers between units are 0.7 to 0.8 um wide. The resistance run (`make ratio-rc`) now reads 4.954 at ss_hot against 4.952 capacitance-only.

## Leaf cells rewritten by the core's run
The core script loaded the leaves and wrote every cell back. The device cells came back without their scale line, so the next core run read them at half size and DRC found hundreds of faults inside cells that had passed on their own. The batch entry now writes only the cell it draws and the kit devices that are new.

## Supplies shorted in the core
The first core ran VDD and VSS straps both in metal4, and the VSS lines from the top row crossed the VDD strap. VDD moved to metal5. The first metal5 stacks then had no via4 at all, because a via4 area under 1.18 um is not cut, so three wells floated until the stacks were made wider.

## Discriminator: ZB rang after every edge at Z
The first holder buffered CB to ZB with a flipped voltage follower. ZB also carries R_t's lower end and its decoupling, so the follower's output pole sat below its loop's crossover. A 65 mV step at Z rang ZB by 8 mV at about 250 MHz through the pairs' gate capacitance, and a HIT edge kicked it by 12 mV (disc bench at tt, schematic). The holder is now a two-stage Miller loop. The OTA drives CB, and a common-source sink M2 at ZB takes the DAC's constant 29.8 uA, with 4 pF from CB to ZB as the dominant pole and 2 pF of gate from ZB to VSS. ZT has 3.5 pF of its own to VSS, and the holder's inputs see Z through a 3.5 MHz filter. The HIT-edge kick at ZB is now 1.0 to 1.5 mV over the corners (disc bench), and Z moves by 0.12 mV at tt in the pixel's kick bench.

## Discriminator: hysteresis switch dumped charge on ZT
The hysteresis current was switched onto ZT by HIT alone, so its sink node rested at VSS and each rising HIT shared about 7 fC with ZT. The current now always flows and is steered between ZB and ZT by the comparator's own state, so the switched node never moves by more than the threshold.

## Discriminator: holder offset followed Z's level
With a PMOS follower from CB to ZB, CB tracked Z, so the OTA's output sat anywhere from 0.3 to 0.9 V. Its mirrors then ran at unequal drain voltages, and the holder's offset went from +2 mV at Z = 0.8 V to -3.9 mV at 1.45 V, with the pair out of headroom above that (dc sweep of the disc fixture, tt). The common-source sink fixes CB near 0.7 V at every level of Z, the OTA's loads are lvt for headroom, and its mirrors are long. The systematic offset is now 0.16 to 0.5 mV over the corners and both ends of Z's range.

## Discriminator: the fast OTA leaked into CB at ff_hot
The holder's fast OTA had lvt loads, which sit at VDD with no current when FAST is low. At ff_hot they leaked tens of nA into CB, as much as the slow OTA's whole output, and ZB stood 32 mV above Z. At codes 2 and 10 the pixel then never fired (threshold bench at ff_hot, schematic). The fast OTA's PMOS devices are now regular-Vt, and the holder's offset at ff_hot is 0.5 mV.

## Discriminator: a RANGE edge fired HIT at code 2
The one-shot pulled TR down on a RANGE edge, but ACQ followed only once TR had fallen through the Schmitt trigger, a few ns later. The channel's range gate moved Z within 1 ns, so at code 2 one HIT fired at the RANGE edge (hits bench at tt, schematic). The edge pulse now also enters ACQ's gate directly, and the channel takes its range from rx_disc (RCORE), RANGE delayed by 5 ns, so HIT is held low before the string switches.

## Discriminator: threshold high by 0.7 uA at code 10
The first comparator tripped 1.1 mV late, because its output stage's mirrors ran at different drain voltages where the first inverter trips, and a pulse's edge lifted ZT through the pair's gate by about 2%. Code 10 needed 10.74 uA against a limit of 10.8 (threshold bench at tt, schematic). A first inverter with the wider NMOS trips where the mirrors match better, and ZT's decoupling went from 0.5 pF to 3.5 pF. Code 10 now fires at 10.46 uA.

## Discriminator: delay doubled after extraction
On the schematic rx_disc reached HIT 1.09 to 1.88 ns after a 10 mV overdrive, inside the 2 ns limit. The drawn cell took 1.93 to 3.14 ns (`signoff run signoff/rx_disc.toml`). With every parasitic capacitance taken out of the extracted netlist the delay at tt fell from 2.34 to 1.37 ns, and taking out single nets put 0.6 ns on CO and CM, 0.4 ns on the gates to HIT and 0.2 ns on the preamp's outputs, each of them only 5 to 9 fF. The 1:2 mirror stage swings CO almost rail to rail on 40 uA, so every femtofarad there counts. Wider output devices or twice the current did not close the gap (doc/attempts.md), and the row stands open.

## Low-range train at full scale, hot and at 1.7 V
The train bench first drove 80 % of full scale (48 and 240 uA), and every bench fed IBIAS through 1 MOhm from VDD, which adds about 1 uA to the 20 uA of the pin table. At full scale in the low range and exactly 20 uA the extracted core left 15.3 % at ff_hot, 32.8 % at fast transistors, 1.7 V and 125 C, and 18.7 % at typical transistors there (train bench on the extracted core, `signoff sim` of both sign-off configurations). Z ramped through each pulse and was still well above its dark level when the next one started.

The node that lagged was the cascode gate pcas, not M. The native follower from M can pull pcas up, but only its 35 uA sink pulls it down, across the gates of both 320/1.5 cascodes. During a 300 uA pulse at fast transistors, 1.7 V and 125 C (schematic) M fell by 0.6 V while pcas did not follow, so the cascode's source rose to within 0.08 V of VDD, the mirror input went deep into triode and M swung far and slowly. The static window at 300 uA (the mirror input 0.18 V inside triode at ff_hot in `make size`, and the input loop's gain at DC 3.9 against 6.4 at rest on the extracted core) is still there, but it was not the cause: with pcas fast the low range settles to within 2.5 % at every corner and crossing.

Attempts on the schematic at fast transistors, 1.7 V and 125 C, each the train deck run on the schematic netlist that `signoff sim --schematic` writes, with the one change edited in (worst gap, low range and high range, full scale):

| Change | Low range | High range |
|---|---|---|
| as built | 23.8 % | 5.8 % |
| cascodes 160/1.5 | 21.7 % | 5.9 % |
| cascodes 320/0.5 | 4.8 % | 11.7 % |
| sink at 140 uA | 0.8 % | 8.5 % |
| sink at 140 uA, follower 48/0.7 | 3.0 % | 6.8 % |
| sink at 70 uA, follower 24/0.7 | 2.6 % | 5.3 % |

The short cascodes lost r_x, and the strong sink alone raised the follower's VGS, which left the input cascode near triode at rest and slowed the high range. The sink now runs at 70 uA as an exact copy of the Y and X sinks, and the follower is 24/0.7, so the level shift stays where it was and only the pull-down doubles. All benches now drive exactly 20 uA into IBIAS. On the extracted core (`signoff run` of signoff/mamut_rx.toml and signoff/mamut_rx_crossings.toml) the low range leaves at most 2.2 % and the high range 8.9 % (fast transistors, 1.7 V, 125 C), and the locked corners at most 8.5 % (ss_hot, high range). The cascode gate now moves within a pulse, so the charge that the cascodes' sources give up reaches X during the pulse instead of after it. The 7 ns low-range pulse at ss_cold peaks 24 % above its DC level (pulse and ac benches of that run, extracted), against 13 % when the same deck runs on the previous extracted core with exactly 20 uA.

Without the 1 MOhm the discriminator's LSB current fell by the same 5 %, and code 31 fired at 29.70 uA at ss_cold against a floor of 29.57 (threshold bench on the extracted pixel, `signoff sim signoff/mamut_rx_pixel.toml threshold` at the five corners). R_t's units went from 16.04 to 16.49 um, 0.7 % longer than the string's, which puts code 31 at 30.46 to 31.54 uA.

## Follower loop phase margin in the low range
The follower bench tied RANGE high and drew no current from Y, so its row measured the high range at rest alone (74.2 deg at ff_hot). Run in both ranges, at rest and with full-scale current drawn from Y, the extracted core had 39.7 deg at ff_hot in the low range with 300 uA, and 47.9 to 48.8 deg at ff_cold, ss_hot and tt (`signoff sim signoff/mamut_rx.toml follower` at the five corners, the bench as it is now). The high range kept 69 deg or more.

In the low range X sits on 1 kOhm. The input device's gate capacitance from Z to X (240/0.7) then splits Z's swing with X's own capacitance in a lagging pole and zero that land around the loop's crossover, 280 MHz at ff_hot, where in the high range they sit well below it. The Miller network across the shunt (0.97 kOhm in series with 8 x 8 um of MIM) had been sized in the high range alone.

Attempts on the extracted core, with the compensation's values edited into its netlist and the follower, train and ac decks rerun (resistances at tt and 27 C; worst margin over the five corners and four points; train residual and high-range bandwidth at ss_hot):

| Change | Follower margin | Train residual | bw_high |
|---|---|---|---|
| as built, 0.97 kOhm (1p41, l=3), MIM 8 x 8 | 40.4 deg | 8.5 % | 53.5 MHz |
| shunt device twice as wide | 41.9 deg | 8.4 % | 53.9 MHz |
| 3.95 kOhm (0p35, l=3), MIM 8 x 8 | 55.2 deg | 9.7 % | 51.5 MHz |
| 3.95 kOhm, MIM 8 x 10 | 61.5 deg | 10.5 % | 50.8 MHz |
| 3.45 kOhm (0p35, l=2.5), MIM 8 x 12.5 | 67.4 deg | 11.3 % | 50.4 MHz |

The last is drawn: the narrow resistor fits the bottom row's height, and the MIM reaches north over the input device on metal3. Each degree costs about 0.1 % of train residual, because a slower follower bootstraps the input device's gate capacitance less at X. On the drawn and extracted core (`signoff run signoff/mamut_rx.toml`) the follower keeps 67.4 deg at ff_hot, low range, 300 uA, and 94.3 deg or more in the high range; the train residual is 11.3 % (ss_hot) and bw_high 50.4 MHz (ss_hot). The crossings configuration now also runs the follower bench: 65.7 deg at slow, hot transistors with low resistors. The schematic's X pole in `make size` now reads Cx as 0.28 pF at ss_hot (0.24 before), and the 7 ns low-range pulse peaks 23 % above its own DC level at tt and 18 % at ss_cold (pulse and ac benches of the same run), against 24 % at ss_cold before.

## High range at fast transistors, 125 C and high resistors
At fast transistors, 1.9 V and 125 C with resistors and capacitors high, a crossing that the crossing set lacked, the extracted core gave a high-range bandwidth of 38.8 MHz and a full-scale train residual of 14.8 % (`signoff sim signoff/mamut_rx_crossings.toml ac train --corner ff_hot_rhigh` on the core as it was).

The cascode line's replica sat over 18 kOhm, twice the reference's resistor, so its drop grew with the resistors and with temperature twice as fast as the sinks' 2.7 kOhm. With high resistors at 125 C the sink drains rose to 0.50 V, and the X sink cascode, with X at rest near 0.61 V, held 0.10 V against a VDSAT of 0.15 V. In triode its gate-drain capacitance (about 30 fF per 15 um unit) loaded X: the pole from M to X fell to 52 MHz (ac run with probes at M and X, extracted).

Attempts on the extracted core at that crossing, the replica and its resistor edited into the netlist (bandwidth from the ac deck at the crossing; margins are VDS - VDSAT of the X sink cascode and the X sink from an operating point at each of the locked corners and crossings):

| Change | bw_high | Worst cascode margin | Worst sink margin |
|---|---|---|---|
| as built, 18 kOhm, replica 22.8/1 | 38.8 MHz | -0.044 V (ff_hot_rhigh) | 0.010 V (ss_hot_rlow) |
| 13.7 kOhm, replica 22.8/1 | 52.7 MHz | 0.055 V | -0.052 V (ss_hot_rlow) |
| 9 kOhm, replica 2.2/1 (two fingers) | 46.0 MHz | 0.001 V | 0.035 V (ss_cold) |
| 9 kOhm, replica 3.0/1 (two fingers) | 51.3 MHz | 0.040 V | 0.003 V (ss_cold) |

A shorter resistor alone only trades the cascode for the sink, because the drop still over-tracks the resistors. The drawn fix copies the reference's resistor (l=8.6, 9 kOhm), so the drop tracks the sinks' degeneration, and narrows the replica to one 2.6/1 finger, so its VGS exceeds the cascode's by a share of VDSAT that grows at 125 C as the sinks' VDSAT does. Extracted, the X sink cascode keeps 0.021 V at that crossing and the sinks 0.005 V at ss_cold, the thinnest points; the split moves with supply as well as temperature, and no replica width or resistor gave both more than about 0.012 V.

On the drawn core (`signoff run` of signoff/mamut_rx_crossings.toml and mamut_rx_pixel_crossings.toml) the new crossing gives 49.1 MHz and 12.4 %, and the pixel's train 13.1 %. At the locked corners bw_high rose to 52.6 MHz and the train residual fell to 11.1 % (ss_hot), where the cascode's margin grew from 0.045 to 0.072 V and the model bench's C_x fell from 289 to 262 fF. z_dc_sigma read 7.43 mV against 5.55 before. The extracted netlist's devices come in a new order, so the 30 fixed seeds draw new mismatch; over 200 seeds (operating point at tt, same decks) the sigma is 5.54 mV before and 5.98 mV after.

The threshold bench then gave 1.53 uA at code 2 at ss_cold, against 1.68. Its bisection ran each try from the operating point solved with the last try's state as the starting guess, and after a fired try the one-shot settled with HIT at 0.78 V, so the next try fired at a lower height. Each try now resets the circuit first, and both the former and the new pixel give 1.68 uA there.
