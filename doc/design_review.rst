Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand from the requirements and the plan. A second review of the plan followed later. Each finding below gives the failing case, its severity, the fix taken in the circuit (or the reason for none), and the run that covers it. The first two tables quote the schematic with estimated wire loads, as run when each fix went in. The third quotes the drawn and extracted core. "CI run" means ``signoff run signoff/mamut_rx.toml`` as ``make check`` runs it, and "crossings run" means ``signoff run signoff/mamut_rx_crossings.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Run and figure
   * - R1
     - A resistive pair load can't bias AO at the shunt-device gate. The loop pulls the pair off balance, Y sits 0.15 to 0.2 V above VREF, and the loop gain halves.
     - high
     - NMOS mirror load. A gain resistor from AO to the diode node carried DC at the first try (see doc/failures.md). The shunt device went to L=0.6, which puts AO between 0.55 V (ff_hot) and 0.78 V (ss_cold), and a 4.7 kOhm trim resistor from AO to the diode node carries under 25 uA.
     - ``signoff sim signoff/mamut_rx.toml idle`` at all five corners: y_offset_mv 4.0 (tt), -2.7 (ss_cold), 9.9 (ss_hot), 1.0 (ff_cold), 18.1 (ff_hot). The CI run gives a loop gain of 6.3 to 8.7.
   * - R2
     - Tail and bias-line noise, pair flicker and the 1 MOhm at IBIAS were missing from the noise budget. The tail alone would put 24 pA/rtHz at the input.
     - high
     - The mirror load rejects the tail as common mode. The tail, sink, cascode-follower and follower-sink lines each have an on-chip RC filter near 0.5 MHz.
     - The noise bench writes every device's share, and ``make size`` prints them. At ss_hot the tail, bias lines and IBIAS give 0.48 pA/rtHz of 8.56. The CI run gives in_10meg_pa 7.56 at tt and 8.98 at ff_hot, the worst corner.
   * - R3
     - At ss_hot, r_x and the gate's on-resistance take 1.1 to 2.1% off the range ratio before mismatch.
     - high
     - Both sinks are cascoded and matched, VREF is 0.6 V, the gate is 400 um wide (5.8 Ohm at ss_hot), and the units are 5.73 um wide. r_x still falls to 1.31 MOhm at ss_hot, because the ff_hot mirror window leaves no room for more mirror VSD there.
     - CI run, ac bench: ron_ohm 3.1 (tt) and 5.8 (ss_hot), rx_mohm 2.3 (tt) and 1.31 (ss_hot). range_ratio is 4.955 at worst (ss_hot), and 4.951 in the worst of 30 mismatch samples.
   * - R4
     - The high-range bandwidth and the train residual fail at ss_hot with Cx of 0.35 pF and 0.3 pF at node A.
     - high
     - Pair at L=0.5 for loop gain, shunt device at W=120. The budgets on Cx and node A are not met. The wide mirror cascodes bring Cx to 0.49 pF with node A's share included, and node A carries 0.26 pF at ss_hot (node_a bench, printed by ``make size``). Both misses stand in signoff/pending.
     - CI run: bw_high 48.3 MHz at ss_hot (72.1 at tt), train residual at most 11.8% (ss_hot). ``make size`` estimates 37 MHz and 20% from the pole set, which reads low against the runs.
   * - R5
     - At 10 pF and ff_cold the AO pole sits only 1.3 to 1.4 times above the crossover, for 35 to 55 degrees of margin.
     - high
     - The trim resistor sets the loop gain near 9, which raises the AO pole and lowers the crossover together. AO carries the pair and load drains and about 10 fF of wire.
     - CI run, loop bench: pm_deg 61.9 at ff_cold with 10 pF, the worst over all corners, sensor capacitances and both bias points.
   * - R6
     - The crossover grows three times with signal current, and a fixed cascode gate starves the mirror at 370 uA.
     - high
     - The stability case includes full scale. The mirror cascode gate follows M through a native source follower, so M keeps its headroom at 370 uA, where the first cut had no unity crossing at ss_hot.
     - CI run, loop bench at 300 uA in the low range: pm_deg at least 61.9 (ff_cold, 10 pF).
   * - R7
     - The follower's top source is cut off at ss_cold with X at its highest.
     - high
     - lvt input device in its own n-well tied to Z, at 50 uA and W=240 um to keep VSG low. With X at 0.93 V at ss_cold the top source still sits 0.05 V inside triode, but the shunt keeps its current and the follower holds. The window stands in signoff/pending.
     - CI run: linearity_high 0.085% and train residual at most 3.6% at ss_cold. ``make size`` prints the top source's margin.
   * - R8
     - Mirror and sink noise did not follow from the headroom. At the plan's gm/ID the mirror's VSG at 370 uA exceeds its window.
     - medium
     - Mirror at W=96 and L=1 (gm/ID near 8.5 at 70 uA), degenerated sinks. M stays 0.115 V above Y at 300 uA at ss_cold.
     - CI run: in_10meg_pa 8.56 (ss_hot) and 8.98 (ff_hot). linearity_low 0.115% at ss_cold. ``make size`` prints the mirror and sink shares (4.70 and 3.46 pA/rtHz at ss_hot).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Run and figure
   * - 1
     - No sign-off run judges the binding rows on the extracted whole channel. The X wire between rx_mirror, rx_range and rx_follower belongs to rx_core, which is in no listed cell, so it drops out once the leaves are drawn.
     - high
     - rx_core is drawn as one cell with the wires between the leaves, checked by signoff/rx_core.toml, and it is the one listed cell of signoff/mamut_rx.toml and the crossings configuration, so every row simulates its extracted netlist at every corner.
     - CI run: rx_core passes DRC and LVS, and every binding row is met on its extraction (README, Results).
   * - 2
     - The locked corners tie slow transistors to high resistors, so the crossings of passives against transistors were never run.
     - high
     - signoff/mamut_rx_crossings.toml runs ac, loop and train at slow and hot transistors with low resistors, fast and cold with high resistors, fast and hot at 1.7 V, and slow and cold at 1.9 V. It found 54.8 degrees at ff_cold with high resistors and 10 pF, and the trim resistor went from 5.9 to 4.7 kOhm. In this circuit the X pole sets the bandwidth, so low resistors raise it.
     - Crossings run: bw_high 59.4 MHz with low resistors at ss_hot (48.3 with high ones), loop_pm 57.4 at ff_cold with high resistors, train residual at most 12.8% (ff_hot at 1.7 V).

Review of the layout, sign-off and model plan
---------------------------------------------

A later review read the plan for the drawn core, its sign-off and the model against the first-cut netlists, benches and configurations. Its findings and the runs that cover them are below. Figures marked extracted come from the CI run on rx_core as Magic extracts it (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Run and figure
   * - L1
     - The drawn AO adds 70 to 90 fF, and the thinnest loop case (ff_cold with high resistors, 10 pF, 57.4 degrees) was never run on the extracted core.
     - high
     - Before drawing, a 3.0 mA tail, 40 Ohm of shunt degeneration and a new trim. The run showed that the thin case is at full scale, where extra AO load raises the margin, and that slow, cold transistors at 1.9 V with high resistors sit lower. The crossings configuration now runs on the extracted core.
     - Crossings run on the schematic before drawing: 64.7 degrees at ff_cold with high resistors and 10 pF, 60.0 at ss_cold at 1.9 V. Extracted: 60.4 and 57.3 there (AO carries 95 fF of wiring), and loop_pm at least 64.3 at the locked corners.
   * - L2
     - A fault that patches only the follower netlist no longer reaches the simulation once the extracted core is signed off.
     - high
     - follower_well_on_vdd patches the netlist and layout/rx_follower.tcl together, with ``make layout`` as its build step. The layout fault is the mirror's cascode units drawn drain-out, which LVS cannot see, aimed at the train bench, which reads Z alone.
     - CI run, faults check 3 of 3: the follower well caught by the pulse row, the cascodes by the train residual (18.7% at ss_hot against 11.1%), and the model-moving fault (the load mirror's degeneration shorted, which raises the Y-port voltage noise) by the noise row (10.51 pA/rtHz at ff_hot against 8.68). A single model-bench run of the patched copy at ff_hot gives a Y-port voltage noise of 3.74 nV/rtHz at 10 MHz against 2.54, and the model then reads 10.38 pA/rtHz.
   * - L3
     - The model's X-port runs cannot separate the conveyor from the string while the string is tied to X inside rx_core.
     - high
     - rx_core brings out X and the string's top end XS as two ports, joined in rx_channel. The ac bench probes X as xdut.x.
     - rx_core and rx_channel pass LVS with the split ports (CI run). The model bench in the CI run holds XS at VREF and off X, takes the string from its own run and adds it back once: r_x 1.12 MOhm, C_x 262 fF and the string 6.01 kOhm at ss_hot, with the model's transimpedance at 1 MHz 5.769 kOhm against the channel's 5.772 and its noise 8.18 against 8.24 pA/rtHz. The model's high-range bandwidth is 48.5 MHz there against the ac bench's 52.5, because a single pole stands in for the current gain.
   * - L4
     - The drawn core is not the product, and its loops close only as ideal nodes.
     - medium
     - rx_channel is drawn as a thin top cell over rx_core with the AO to SG and FA to FG straps and the X to XS join, with its own configuration.
     - CI run, signoff/rx_channel.toml: zero DRC errors, LVS match, pulse gain 0.79809 at ff_cold read at Z alone.
   * - L5
     - Capacitance-only extraction cannot see the route resistance that sets the range ratio.
     - medium
     - The gate's source and the string's VREF end share one wide strap, and the core's VREF port sits on that strap, so no other route carries the string current. X rises straight from the A unit's pad, and the follower senses it there. A first draft took X out on a narrow track and lost 0.45% (doc/failures.md).
     - ``make ratio-rc``: the string alone extracted with wire resistance gives 4.954 at ss_hot and 4.971 at tt, against 4.952 and 4.973 capacitance-only.
   * - L6
     - The tested measurement code made none of the signed-off figures.
     - medium
     - Every deck writes raw files, and benches/post.py computes bandwidth, ratio, phase margin, train residual, pulse charge, ringing and settling time with mamut_rx/measure.py. It refuses an output that moved more than 2 mV in the 100 ns before the first pulse.
     - tests/test_post.py runs each post step on a deck with a known answer (two poles, a known loop, single-pole trains, scaled pulses, an exponential) and on missing, cut and unsettled inputs: 30 tests pass in the CI run.
   * - L7
     - Low-range ringing was not measured.
     - low
     - The pulse bench prints overshoot against the pulse's nominal DC level and undershoot below the baseline, for each range, with no row.
     - CI run, pulse bench: low range at most 30.6% overshoot (ss_hot) and 4.4% undershoot (tt), high range at most 7.2% (ss_hot) and 1.0% (ff_cold). At ss corners the resistors are 19% high, which counts as overshoot against the nominal level. Against the channel's own 0.974 kOhm at tt the low range peaks 23% high.
   * - L8
     - Full-scale low-range train at ff, 1.7 V, 125 C: 33 % residual, hidden by 80 % pulses and 1 MOhm at IBIAS.
     - high
     - Cascode-gate follower and sink doubled, benches drive exactly 20 uA.
     - Crossings run: 9.8 % at ff_hot_lowv.
   * - L9
     - Follower loop measured in the high range only: 39.7 deg in the low range at ff_hot, 300 uA.
     - high
     - Miller resistor 3.45 kOhm, MIM 0.2 pF; bench runs both ranges.
     - CI run: 67.4 deg (ff_hot, low range, 300 uA).
   * - L10
     - High range at ff, 1.9 V, 125 C, high resistors: 38.8 MHz, train 14.8 %; X sink cascode in triode.
     - high
     - Cascode-line replica over the reference's 9 kOhm, one 2.6/1 finger.
     - Crossings run: 49.1 MHz, 12.4 %; pixel 13.1 %.


Review of the discriminator plan
--------------------------------

The plan's section on the leading-edge discriminator was reviewed before rx_disc was drawn. Figures marked extracted come from ``signoff run signoff/mamut_rx_pixel.toml`` on the drawn rx_pixel (capacitance only) at the five locked corners, the same run that CI makes, or from ``signoff run signoff/rx_disc.toml`` on the drawn rx_disc alone.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Run and figure
   * - D1
     - The holder's slow OTA cannot sink the DAC current into its capacitor node, so ZB rises and HIT never fires.
     - high
     - ZB is driven by a common-source sink whose gate the holder's OTA sets through a 4 pF Miller capacitor, and every DAC unit flows into ZB whatever the code, so the sink's current is fixed. A first cut with a flipped voltage follower rang at ZB (doc/failures.md).
     - Threshold rows at codes 2, 10 and 31, extracted, every corner: 1.682 to 2.232, 9.699 to 10.574 and 30.311 to 31.383 uA, all met. ZB moves by at most 0.005 mV from code 0 to code 31 (disc bench, extracted rx_disc, every corner).
   * - D2
     - A RANGE edge lifts Z for about 1.5 ns and fires a HIT at code 2.
     - high
     - The one-shot gives ACQ on either RANGE edge. The edge pulse also enters ACQ's gate directly, and the channel takes its range 5 ns after RANGE (RCORE), because ACQ through the timing capacitor came too late at first (doc/failures.md).
     - hits row with RANGE switched in the run at codes 2, 10 and 31, extracted, every corner: no wrong HIT. The array row with its SPI range write belongs to the four-channel array, not built yet.
   * - D3
     - A full-scale pulse returns its current into the shared VREF and moves the neighbours' Z by about 11 mV.
     - high
     - rx_core brings out VRET for the string and the range gate beside VREF, which feeds only the input pair's gate; rx_channel joins them, and the pixel keeps both pins.
     - Every locked row stays met on the extracted core with VREF and VRET apart (CI run). The crosstalk row belongs to the four-channel array, not built yet, and stands in signoff/pending (review_d3_crosstalk).
   * - D4
     - The threshold referred to the sensor is 3.4 to 4.9 % high, because Z carries only 0.953 to 0.967 of the string.
     - medium
     - I_lsb is a 24:25 mirror of like units (0.96 uA), and R_t is 0.7 % longer than the string's units. The hysteresis sits on the falling trip alone.
     - Threshold rows as for D1, extracted, within half a step plus 3 % at every corner; the worst is code 10 at ff_hot, 10.574 uA against 10.8.
   * - D5
     - After power-up or an EN edge the holder takes 10 to 150 us to acquire, with HIT held high.
     - medium
     - The one-shot also fires on EN rising and at power-up, holds HIT low and runs the holder's fast OTA for about 1 us. The fast OTA's loads are regular-Vt, since lvt ones leaked into the holder's capacitor node at ff_hot (doc/failures.md).
     - acquisition rows, extracted, every corner: first correct HIT 1.21 to 1.41 us after EN rises and 1.01 to 1.41 us after the end of a 1 us supply ramp, with no HIT before it and every later pulse firing once.
   * - D6
     - Documents claimed a slow-side model walk and HIT within about 1 us of power-up.
     - low
     - Records' walk is no timing bound; the power-up row names its 1 us ramp, and a 10 ns ramp fails it.
     - No run; documents only.
