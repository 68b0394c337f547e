Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand from the requirements and the plan. A second review of the plan followed later. Each finding below gives the failing case, its severity, the fix taken in the circuit (or the reason for none), and the run that covers it. All figures are from the schematic with estimated wire loads. "CI run" means ``signoff run signoff/mamut_rx.toml`` as ``make check`` runs it, and "crossings run" means ``signoff run signoff/mamut_rx_crossings.toml``.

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
     - Not built yet. The drawn rx_core will be the cell of an analog configuration of its own, with DRC, LVS and extraction of the whole core, and every binding row will run on that netlist at every corner.
     - Listed as layout_rx_core in signoff/pending.
   * - 2
     - The locked corners tie slow transistors to high resistors, so the crossings of passives against transistors were never run.
     - high
     - signoff/mamut_rx_crossings.toml runs ac, loop and train at slow and hot transistors with low resistors, fast and cold with high resistors, fast and hot at 1.7 V, and slow and cold at 1.9 V. It found 54.8 degrees at ff_cold with high resistors and 10 pF, and the trim resistor went from 5.9 to 4.7 kOhm. In this circuit the X pole sets the bandwidth, so low resistors raise it.
     - Crossings run: bw_high 59.4 MHz with low resistors at ss_hot (48.3 with high ones), loop_pm 57.4 at ff_cold with high resistors, train residual at most 12.8% (ff_hot at 1.7 V).
