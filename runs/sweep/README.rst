Mismatch sweep of the model
===========================

This file is written by ``runs/sweep/sweep.py`` (``make sweep``); only its last section, the record of the
trimmed skew, is kept by hand in ``runs/sweep/trimmed_skew.rst`` and included. The sweep draws the mismatch
of the four lanes 5000 times at each corner, with sigmas fitted to the 30-sample transistor records of
``runs/mismatch/results.rst``, and trims every draw through the SystemVerilog model in Icarus.

Model
-----

Each draw gives every lane its own delay table and its own core, latch and driver offsets. A lane's table is the
delay from ``p`` rising to ``ph`` rising against code inside the whole macro without mismatch (``runs/sweep/tables``,
made by ``runs/sweep/make_lane_tables.py`` from the ``lane_tables`` bench, the mean of the four lanes), with each
code's current-dependent delay, ``K / (B + code)`` fitted to that table, scaled by the relative error of the code's
current. That current is the base of ``B`` units plus the set bits, and each bit has its own error: bits 0 to 3 a
unit sigma divided by the root of their unit count, the MSB a quarter of the unit sigma, and the base its own
sigma. The core, latch and driver offsets are normal with the per-stage sigmas of the transistor samples. The
sweep refuses a lane table made before any circuit on the lane's rising edge changed.

The trim procedure does not see these tables. Every draw is trimmed as the ``skew`` bench trims:
``trim/trim_codes.py`` solves from mid-scale with the corner's table in ``trim/tables`` (the trim cell alone in the
``trim_step`` bench) and then refines by one code up to twice, each time after a new measurement of the edges.
The lane in the macro has a wider range than the trim cell in its own bench, and none of the bench's steps
that go backwards:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim table range (ps)
     - Lane range in the macro (ps)
     - Ratio
     - Trim table largest step (ps)
     - Lane largest step (ps)
   * - tt
     - 23.25
     - 25.83
     - 1.111
     - 1.17
     - 1.06
   * - slow_cold
     - 23.00
     - 26.02
     - 1.131
     - 1.04
     - 1.02
   * - fast_hot
     - 18.28
     - 21.35
     - 1.168
     - 1.27
     - 0.99

``sweep.py`` writes every draw's tables and offsets to one file and each pass's codes to another, and
``runs/sweep/sweep_tb.sv`` loads them into the model's lanes (``tqp_edge``), one ring period a draw, and writes
the rising edges of the four phases. That makes one Icarus run for the mid-scale pass, one for the solved codes
and one for each refinement that moves any draw. Every edge of every run is checked against the sum of the
draw's table entry and offsets, and the sweep stops on a difference of more than 1 fs. All figures below are the
model's edges.

Fitting
-------

The unit sigma is set so that the largest step of the trim cell's table (the ``trim/tables`` table with the
draw's current errors), taken as the worst of 30 draws and then as the median over many sets of 30, equals the
largest step of the 30 ``trim_step`` samples. The base sigma is then set so that the sigma of the lane's delay at
code 16 equals the trim stage's sigma in the 30 ``skew`` samples. Base is in units of the lane table's fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Base (units)
     - Unit sigma (%)
     - MSB sigma (%)
     - Base sigma (%)
     - Core (ps)
     - Latch (ps)
     - Driver (ps)
   * - tt
     - 106
     - 2.77
     - 0.69
     - 1.038
     - 0.62
     - 0.69
     - 0.68
   * - slow_cold
     - 132
     - 2.05
     - 0.51
     - 1.588
     - 1.07
     - 1.22
     - 1.19
   * - fast_hot
     - 66
     - 2.13
     - 0.53
     - 1.020
     - 0.38
     - 0.43
     - 0.48

Spread and range
----------------

The spread is the largest less the smallest lane error at mid-scale, and the range is that of the trim table.
The per-lane sigma comes from lanes 1 to 3 against lane 0, as in the transistor record. Transistor figures are in
parentheses. Figures taken over 30 draws are medians over sets of 30, for comparison with one set of 30 samples.
The three corners are swept. The crossing of ss devices with low R and C, where the range is shortest
(``runs/mismatch``), has no trim table and is not.

.. list-table::
   :header-rows: 1

   * - Corner
     - Draws
     - Lane sigma (ps)
     - Worst spread of 30 (ps)
     - 99.9% spread (ps)
     - Widest spread (ps)
     - Trim range (ps)
     - Range less 99.9% (ps)
   * - tt
     - 5000
     - 1.47 (1.40)
     - 5.95 (5.92)
     - 7.71
     - 8.55
     - 23.25
     - 15.54
   * - slow_cold
     - 5000
     - 2.64 (2.59)
     - 10.60 (11.03)
     - 14.12
     - 15.90
     - 23.00
     - 8.89
   * - fast_hot
     - 5000
     - 0.88 (0.84)
     - 3.51 (3.22)
     - 4.57
     - 4.87
     - 18.28
     - 13.71

Trimmed skew
------------

The largest step is fitted and agrees by construction. The trimmed skew and the lane sigma are not fitted.
Differences of more than a quarter are stated. The 90% of sets is the 90th percentile, over the sets of 30 draws,
of each set's worst trimmed skew, which shows how far one set of 30 samples can fall from the median set.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest trim cell step of 30 (ps)
     - Trimmed skew, worst of 30 (ps)
     - Worst of 30, 90% of sets (ps)
     - Trimmed skew, median (ps)
     - Trimmed skew, 90% (ps)
     - Trimmed skew, 99.9% (ps)
     - Trimmed skew, worst (ps)
     - Draws over 3 ps
   * - tt
     - 1.31 (1.31)
     - 0.62 (0.70)
     - 0.74
     - 0.36
     - 0.52
     - 0.83
     - 1.09
     - 0
   * - slow_cold
     - 1.17 (1.17)
     - 0.56 (0.54)
     - 0.65
     - 0.35
     - 0.49
     - 0.72
     - 0.85
     - 0
   * - fast_hot
     - 1.31 (1.31)
     - 0.47 (0.53)
     - 0.54
     - 0.29
     - 0.41
     - 0.60
     - 0.66
     - 0

At tt, the worst trimmed skew over 30 draws is 0.62 ps in the model against 0.70 ps in the transistor samples; the per-lane sigma is 1.47 ps in the model against 1.40 ps in the transistor samples.

At slow_cold, the worst trimmed skew over 30 draws is 0.56 ps in the model against 0.54 ps in the transistor samples; the per-lane sigma is 2.64 ps in the model against 2.59 ps in the transistor samples.

At fast_hot, the worst trimmed skew over 30 draws is 0.47 ps in the model against 0.53 ps in the transistor samples; the per-lane sigma is 0.88 ps in the model against 0.84 ps in the transistor samples.

Run
---

Made by ``make sweep`` (``python3 runs/sweep/sweep.py --draws 5000``, seed 20261223) with Icarus Verilog version 13.0 (stable) (v13_0) from
the inputs below, whose digests name the condition of the run. The same inputs give the same figures.

.. list-table::
   :header-rows: 1

   * - Input
     - SHA-256 (first 16 digits)
   * - ``trim/tables/tt.csv``
     - 250856ac235d6bb2
   * - ``trim/tables/slow_cold.csv``
     - 4f6fab64bff8905a
   * - ``trim/tables/fast_hot.csv``
     - 26cc194cfc2c75d1
   * - ``runs/sweep/tables/tt.csv``
     - 3f7d517318906f73
   * - ``runs/sweep/tables/slow_cold.csv``
     - 688509ef994aabfd
   * - ``runs/sweep/tables/fast_hot.csv``
     - 3986b3382f6e860a
   * - ``runs/mismatch/results.rst``
     - cb301ff4eaa9e216
   * - ``model/tqp_logic.sv``
     - 85422bf0fc2dc156
   * - ``model/tqp_edge.sv``
     - 0adf9146d14bc9b8
   * - ``model/tubquadphase.sv``
     - d162d78cd32e9cbc
   * - ``runs/sweep/sweep_tb.sv``
     - e801abe92e9994a8

.. list-table::
   :header-rows: 1

   * - Icarus run
     - Draws
     - CPU (s)
   * - tt_mid_scale
     - 5000
     - 5.4
   * - tt_solved
     - 5000
     - 5.8
   * - tt_refined1
     - 5000
     - 5.0
   * - tt_refined2
     - 5000
     - 3.7
   * - slow_cold_mid_scale
     - 5000
     - 4.3
   * - slow_cold_solved
     - 5000
     - 3.7
   * - slow_cold_refined1
     - 5000
     - 4.1
   * - slow_cold_refined2
     - 5000
     - 3.9
   * - fast_hot_mid_scale
     - 5000
     - 3.2
   * - fast_hot_solved
     - 5000
     - 3.4
   * - fast_hot_refined1
     - 5000
     - 4.0
   * - fast_hot_refined2
     - 5000
     - 3.5

The sweep took 268 s of CPU, 50 s of it in the Icarus runs and the rest in Python
(fitting, drawing, writing the files and choosing the codes).

.. include:: trimmed_skew.rst
