Trimmed skew of the model against the transistors
-------------------------------------------------

Before the lane tables were added, the model drew every lane's table from the corner's table in ``trim/tables``.
Its worst trimmed skew over 30 draws was then 0.49, 0.49 and 0.37 ps at tt, slow_cold and fast_hot, against 0.70,
0.54 and 0.53 ps in the 30 transistor samples of ``runs/mismatch/results.rst``, so about 30% low at tt and
fast_hot. The record below says how the cause was found. Every transistor run named here is ``signoff sim`` on
schematic lanes and the extracted core, with the trim bias and trim tables of the figures above (trim range
23.25, 23.00 and 18.28 ps). The tables of this file come from those inputs, whose digests it lists.

Transistor samples
   ``signoff sim signoff/tubquadphase.toml skew --corner tt --samples 30 -j 2`` gave trimmed skews from 0.15 to
   0.63 ps, with a median of 0.38 ps and a 27th of 30 of 0.60 ps. The model of that time gave a median of 0.30 ps
   and a 90th percentile of 0.42 ps, so the whole distribution was low, not only its tail. Its worst of 30 was
   0.50 ps in the median set of 30 and 0.60 ps at the 97th percentile of sets. A per-lane sigma of 1.46 ps and
   a kurtosis of 3.09 over the 90 lane errors give no sign of an offset that is not Gaussian. At fast_hot,
   ``skew`` over 30 samples gave 0.07 to 0.54 ps, with a median of 0.30 ps and a 27th of 30 of 0.43 ps.

Edges before and after each code change
   The ngspice logs of those runs hold every lane's edge in every transient. At tt, over the 142 moves of one
   code, the edge moved by 1.14 times the step of the trim table on average (sigma 0.15), and over the 54 moves
   of more than one code by 1.09 times (sigma 0.07). Lanes whose code stayed moved by 0.012 ps rms and never more
   than 0.05 ps, so the lanes do not pull one another. At fast_hot the 198 moves were 1.20 times the table's step,
   and lanes that stayed moved by 0.04 ps rms. The solve and both refinements predict their moves with the
   table's step, which is a tenth to a fifth short of the lane's.

Each lane's delay against code in the macro
   ``runs/sweep/lane_tables.py`` runs the whole macro at every code, all lanes alike, and measures every stage.
   Without mismatch at tt, the delay from ``p`` to ``ph`` falls by 25.84 ps over the codes (mean of the lanes)
   against 23.25 ps in the trim table, and the trim stage alone (``p`` to the trim output) by 26.0 ps. The latch
   and driver move by less than 0.25 ps over the whole range. The lane's trim stage fits a current law with
   per-bit errors to 0.016 ps rms, where the trim table left 0.071 ps rms and 0.21 ps at most: the steps that
   go backwards (Design failures, section Steps that go backwards by a fraction of a step) belonged to the
   ``trim_step`` bench and were not found in the macro. On mismatch sample 2 at tt, the trim procedure replayed
   on the four lanes' tables from the macro gives the codes of the ``skew`` run (16, 14, 13 and 18) and 0.24 ps,
   where the run measured 0.25 ps.

Where the difference comes from
   The ``trim_step`` bench drives the trim cell from a kit ``clkbuf_4`` through 45 ohm and 14 fF, where the macro
   drives it from the core's retime gate, with the servo tap and 14 fF of wire. Two variants of ``trim_step`` were
   run at tt without mismatch. With the lane's 3.5 fF on the trim output the range was 23.53 ps. With the retime
   gate, its tap and the wire in place of the buffer it was 26.24 ps, the macro's, and the largest step fell from
   1.17 to 1.08 ps with no step that goes backwards. The lane's range was therefore 11, 13 and 17% wider at tt,
   slow_cold and fast_hot than the one the trim procedure read. The bench and the tables are not changed here.

Model change
   Each lane's table is now drawn from the lane's own table in the macro (``runs/sweep/tables``), while the trim
   procedure keeps the trim table. The bits' sigma is still fitted on the trim table, where the ``trim_step``
   samples were measured. The tables of this file give a worst of 30 within 12% of the transistor samples at
   every corner, and a median within 0.02 ps of the 30 samples rerun at tt and fast_hot.

Terms not in the model
   The four lanes share the trim bias, so a sample's steps also scale together: the table gain of 30
   ``trim_step`` samples at tt has a sigma of 3.6% against the nominal table, much of it common to the lanes (in
   two mismatch samples of ``lane_tables`` at tt the four lanes' ranges agree within 3 to 5%, and the two samples
   differ by 8%). The transistor edges also carry about 0.045 ps rms of numerical error per code and lane, seen
   in the latch and driver stages of ``lane_tables``. In a trial on the Python sum at tt (3000 draws), a common
   gain of 3.5% sigma left the worst of 30 at 0.65 ps and the numerical error raised it to 0.68 ps. Neither is
   drawn: the first does not move the figure, and the second belongs to the simulator, not the circuit. The worst
   of 30 of the record, 0.70 ps at tt and 0.53 ps at fast_hot, lies within the model's sets of 30 (90% of sets
   in the table above).

Trim bias of the present tree
   The trim bias and the ``trim_step`` bench have changed since, and ``trim/tables`` with them (range 29.54, 45.14
   and 16.65 ps at tt, slow_cold and fast_hot). The lane tables in ``runs/sweep/tables`` were made again on those
   circuits: 32.83, 47.97 and 20.11 ps, still 11, 6 and 21% more than the trim tables, since the bench still
   drives the cell from a buffer. The three corner rows of ``runs/mismatch/results.rst`` are
   still those of the earlier bias, so ``make sweep`` refuses to fit them to the present tables; the figures above
   stand until ``make mismatch`` is run on the present circuits.
