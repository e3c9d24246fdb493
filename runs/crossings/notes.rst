Findings
--------

Every row of the specification holds at the four crossings. Three things were found and one was mended. Every bench ran on the final netlists.

With ss devices, whether with high or low passives, the ring lost its seed once the core was drawn, because the end of the load pulse reached the ring stages too late for the next clock edge. The sync block now registers the load in its own flip-flop (Design failures, section Sync block). The ``function`` and ``seed_race`` rows at slow_cold cover this case, because the ring and the sync block have no passives and the crossing with low passives has slow_cold's devices, supply and temperature.

The project's own row ``servo_ripple`` is missed with ff devices at 1.62 V and 105 C and with ss devices and low passives, while it holds at the three corners in CI. These two crossings stay on the pending list with their figures (``runs/servo_ripple``).

The trim cell's range depends on the passives against the transistors, because the DAC mirrors a V/R current into a node loaded by a MIM, so the range follows R times C while the untrimmed spread follows the devices. Over the five ``trim_step`` samples here the range is 7.1 to 8.6 ps with ss devices and low passives (largest step 0.50 ps) and 33.1 to 36.5 ps with ff devices and high passives (largest step 2.00 ps). The ``skew`` bench cannot run at a crossing, because the trim procedure has tables only at the three corners. Estimated from slow_cold's stage sigmas, the 99.9th percentile of the spread with ss devices and low passives is about 13 ps, which the range does not cover (``runs/mismatch``, section Findings); the crossing is on the pending list.
