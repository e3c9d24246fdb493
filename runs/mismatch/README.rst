Mismatch campaign
=================

The trim range must cover the 99.9th percentile of the four-lane spread of untrimmed rising edges at every corner and crossing, with the largest trim step within 2.5 ps at every corner and crossing. Five mismatch samples a corner, which CI draws anew whenever the netlist changes, cannot bound that spread. ``make mismatch`` therefore runs ``skew`` and ``trim_step`` over 30 fixed-seed samples at each corner and at the crossing ``ss_low_rc`` (ss devices and low R and C at 1.62 V and -20 C, through ``runs/crossings/crossings.toml``, with the crossing's own trim table), then ``drift`` on the widest samples of each corner, and writes ``results.rst``. ``make accuracy`` checks that the edge figures are converged and writes ``accuracy.rst``. Both records are generated, and each names the runs it read.

The ``skew`` bench prints each stage's share of every lane's error (core output ``p``, trim cell, latch and driver), so the records give each stage's sigma as well as the lane's.

Attempts
--------

Each attempt names its runs. All of them are ``signoff sim signoff/tubquadphase.toml`` runs on schematic lanes. Figures are per-lane sigmas of the untrimmed rising edge and the 99.9th percentile of the four-lane spread (5.32 sigma).

Starting point
   First-cut lanes and the schematic core, 15 samples of ``skew`` at each corner. Lane sigma 2.18, 3.60 and 1.58 ps at tt, slow_cold and fast_hot, so the 99.9th percentile of the spread was 11.6, 19.1 and 8.4 ps. The nominal trim range was 15.3, 25.9 and 6.66 ps, short at fast_hot and thin at tt. The driver was the largest stage (2.40, 3.90 and 1.72 ps), then the trim cell (0.99, 2.03 and 0.42 ps), the latch (0.76, 1.20 and 0.50 ps) and the core (0.37, 0.38 and 0.22 ps). The stage sigmas add to more than the lane's because the latch and the driver are anticorrelated: their sum had a sigma of 2.33 ps at tt. The boundary between them is the latch output's half-supply crossing, which is not the driver's own threshold.

Attempt 1: a sharper driver
   The driver's first stage pulled its output down through a 0.75 um NMOS. It is now 3 um, with a 12 um output PMOS, a 3 um first-stage PMOS and a 5 um output NMOS (the last two keep t_d and so the duty rows where they were). Over 10 samples: lane sigma 1.08, 2.07 and 0.61 ps, 99.9th percentile 5.7, 11.0 and 3.3 ps, driver 0.51, 0.94 and 0.34 ps. Kept.

Attempt 2: a trim range that moves less with the corner
   Most of the trim cell's delay and step came from the channel and junction charge that the base and DAC devices draw from the starved node as they enter saturation, which follows the transistors rather than R times C (Design failures, section Trim cell). Thirteen variants were tried in the trim cell's own bench (footed cells, identical units, cascodes, a precharged reservoir, steered sources), most of them reverted for a non-binary DAC, a collapsed range or delays of 400 ps and more. The one kept has a base of W = 40 um at L = 0.3 um, a pass finger per DAC unit, a restoring inverter of 8 and 3 um at L = 0.3 um and a 3.3 um MIM. Nominal range 23.3, 23.0 and 18.3 ps at tt, slow_cold and fast_hot (slow_cold 1.26 times fast_hot, against 3.9 before), and 22.7 ps with fast_hot's process at 1.8 V and 27 C (10.6 ps before). Largest step over 10 samples 1.29, 1.15 and 1.31 ps. At the crossings of passives against transistors the range still moves, 7.8 ps with ss devices and low R and C and 34.8 ps with ff devices and high R and C, where the largest step over 10 samples is 2.06 ps. Kept.

Attempt 3: the 30-sample run
   A first ``make mismatch`` on the extracted core lost the token in 6 of 30 samples at slow_cold (``no rising edge of ph0``), because the end of the seed load reached the ring too late (Design failures, section Sync block). With the load registered in its own flip-flop, ``make mismatch`` ran again on the netlists of that time with the benches' final options. Its rows for tt, slow_cold and fast_hot stand in ``results.rst``. They were made with the first-cut trim reference, which forced a fifth of the supply, and their trim ranges are those of that reference's tables.

Attempt 4: the crossing ss_low_rc
   The trim reference now forces a quarter of the supply less the drop of a low-threshold PMOS diode (Trim range at low R and C, attempt 5), and ``make tables`` writes a table for each crossing, so ``skew`` runs there. ``python3 runs/mismatch/mismatch.py --corner ss_low_rc -j 3`` ran ``skew`` and ``trim_step`` over 30 samples at ``ss_low_rc`` on these netlists and made the ``ss_low_rc`` rows of ``results.rst``. The corner rows were not run again with this reference.

Options
   ``make accuracy`` showed that the benches' first options moved edge figures by more than 0.1 ps: a 20 ps time step at the default reltol moved stage figures by up to 0.27 ps, reltol 1e-4 with a 20 ps step by up to 0.43 ps, and reltol 1e-4 in the trim table by 0.21 ps, each against reltol 1e-5 with a 2 ps step. The whole-macro command benches now run at reltol 1e-4 with a 10 ps step (0.06 ps at most in ``accuracy.rst``, at 1.2 times the CPU time of a ``skew`` run) and ``trim_step`` at reltol 1e-5, which costs it no time. The ``skew`` runs of ``accuracy.rst`` chose their codes from the trim tables made before that change, which moves the codes but not the comparison.

Findings
--------

From the corner rows of ``results.rst``, made with the first-cut reference: the nominal range covered the 99.9th percentile of the four-lane spread at each corner with 15.8, 9.2 and 13.8 ps to spare at tt, slow_cold and fast_hot, no sample's trimmed skew exceeded 1.5 ps, and the largest step over 30 samples was 1.31 ps. The trim cell was the largest stage at tt and slow_cold (39% and 42% of the variance), and the driver at fast_hot (31%).

At the crossing ``ss_low_rc``, where the first-cut reference left the range at 7.1 to 8.6 ps, the present reference gives a nominal range of 20.31 ps against a 99.9th percentile of 13.0 ps over 30 samples (lane sigma 2.44 ps), 7.35 ps to spare, and the narrowest sample's margin is 10.06 ps. The largest step over the 30 samples is 1.02 ps and no trimmed skew exceeds 0.44 ps. The stage sigmas there (core 0.96, trim 1.51, latch 1.14 and driver 0.90 ps) are close to the estimate made before from slow_cold's stage sigmas with the trim stage scaled by its delay (about 2.4 ps a lane, 13 ps at the 99.9th percentile). The corners' ranges with the present reference and the same scaled estimate are in Trim range at low R and C, section Standing figure.

.. include:: results.rst

.. include:: accuracy.rst
