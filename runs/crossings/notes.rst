Findings
--------

Every row of the specification holds at the four crossings. Three things were found and all three were mended. Every bench of the table ran on the present netlists, with the trim reference, the servo and the ``trim_step`` drive described below.

With ss devices, whether with high or low passives, the ring lost its seed once the core was drawn, because the end of the load pulse reached the ring stages too late for the next clock edge. The sync block now registers the load in its own flip-flop (Design failures, section Sync block). The ``function`` and ``seed_race`` rows at slow_cold cover this case, because the ring and the sync block have no passives and the crossing with low passives has slow_cold's devices, supply and temperature.

The project's own row ``servo_ripple`` was missed with ff devices at 1.62 V and 105 C (0.314%) and with ss devices and low passives (0.456%). Its sampling flip-flop kept part of each marginal decision, so the decision lagged the slope by two to three cycles. An arbiter now decides whether the comparator or ``p2`` rose first, and the coarse pump runs for as long as the comparator lies outside its window. The ``servo`` rows here were run again with that servo: 0.113% and 0.072% at those two crossings, every lock within 0.37 us (``runs/servo_ripple``).

The trim cell's range depends on the passives against the transistors, because the DAC mirrors a V/R current into a node loaded by a MIM, so the range follows R times C while the untrimmed spread follows the devices. With the first-cut reference, which forced a fifth of the supply, the range with ss devices and low passives was 7.1 to 8.6 ps over five samples, short of the spread there. The reference now forces a quarter of the supply less the drop of a low-threshold PMOS diode, which gives ss devices at -20 C less current and ff devices at 105 C a little more (``runs/trim_range``). Over the five ``trim_step`` samples here, with the cell driven by a retime gate as in the lane, the range is 21.9 to 26.6 ps with ss devices and low passives (largest step 1.13 ps) and 33.8 to 37.0 ps with ff devices and high passives (largest step 1.59 ps). ``make tables`` writes a table for each crossing, so ``skew`` runs there too: over 30 samples with ss devices and low passives the 99.9th percentile of the spread is 13.0 ps against a nominal range of 20.3 ps (``runs/mismatch``).

The ``startup`` bench judges the trim current against its quasi-static value at the supply of each instant, from a DC sweep of the same rig, since this reference's current is not proportional to the supply. With ss devices and low passives the 100 us ramp reads 1.92 us, set by the constant-gm reference's ``vbp`` current and not by the trim reference. A DC sweep of the rig puts that current within 2% of its value at 1.62 V only above about 1.5 V, which the ramp passes 1.9 us after its 90% point, so the reading is the reference's supply dependence at the bottom of the range and not a slow start. After the 1 us and 10 us ramps every current settles within 1.5 us there.
