Design review
=============

The plan was reviewed before design work by readers who had the requirements and the plan only. It was read again later, once for the sequencing of the reset and the servo's step sizes (cases 9 and 10) once for the model, the sequencer, the core layout and the mismatch campaign (cases 11 to 15), and once for the eight-phase variant, the drawn lanes and servo and the CPU budget (cases 16 to 19). Each fault below was shown with a concrete case. The table keeps the case, its severity, what was done and what covers it now. Findings 5, 7 and 11 to 15 concern the model, the sequencer and the mismatch campaign, and are covered by the benches named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A ramp current taken from the constant-gm bias moves the slope 2.2 to 3.6 times between slow_cold and fast_hot. At slow_cold and 1.3 V the pulse then outlasts the 5 ns period and every second set edge is lost.
     - high
     - A slope servo charges a replica ramp from phase 0 to phase 2 and compares it with 0.65 vdd from a res_high_po divider. A bang-bang pump steps the gate line of the ramp sources of all lanes. A current about 150 times larger is used while the same comparator, sampled a few gate delays early or late, shows the replica far from lock.
     - ``duty`` rows and ``servo_lock`` at three corners, and both at the four crossings of ``make crossings`` (``runs/crossings``).
   * - 2
     - Treating slope and fixed delay as independent boxes admits pairs that fail, for example 0.35 V/ns with 0.5 ns gives 27.1% at 0.3 V.
     - medium
     - Each corner is held to the joint conditions t_d + 0.3/S <= 1.30 ns and t_d + 1.3/S >= 2.30 ns.
     - ``duty`` prints S and t_d beside the duty rows.
   * - 3
     - Input-referred noise over input slew misses the current-starved trim stage, which integrates its own current noise for 100 ps or more, so the estimate reads ten times low.
     - high
     - Each stage is estimated from the noise charge on its switching node. The node is held at half supply with its input at the final level, ``.noise`` gives the current noise into it, the noise is integrated through the edge window from 10 kHz to 10 GHz and divided by the edge current. The trim stage carries about 200 uA during its edge.
     - ``jitter`` prints each stage's share. The integration has unit tests against a closed form and a resistor held at a node.
   * - 4
     - Six or seven whole-macro transients and two trim tables per skew sample cost 11 to 13 CPU minutes, so CI would exceed its time on two cores.
     - high
     - One ngspice process per sample, driven through its pipe, changes codes, supply and temperature between transients. Tables come from the trim cell alone and are committed per corner. Drift has its own bench.
     - CPU minutes per bench are listed in the README from the CI run.
   * - 5
     - A single fixed delay in the model cannot follow the comparator, whose delay moves by 70 to 95 ps across 0.3 to 1.3 V as its input pairs hand over.
     - high
     - The model takes t_d(vref) as a table of five points (0.30 to 1.30 V) and S from the servo's own ramp once locked, both from one transient of the servo and a lane at the bench's corner.
     - ``model_agreement`` at three corners.
   * - 6
     - A trim DAC on the constant-gm current with a base of 50 units gives a 2.7 ps first step at slow_cold and 3.4 ps at ss, -20 C and 1.98 V.
     - high
     - The DAC mirrors a V/R current (an amplifier forces vdd/5 across a res_high_po), so the step follows R times C. The base is about 200 units and the trim procedure refines each lane by one code after a second measurement.
     - ``trim_step`` over five samples at three corners and at the four crossings (``runs/crossings``), over 30 samples at three corners (``runs/mismatch``), and ``bias_loop``.
   * - 7
     - The zero-token snapshots taken while the ring is in reset reach the checker after the seed, so every reseed starts the next one and ``ready`` never rises.
     - high
     - The sequencer discards synchronised snapshots for three clk100 cycles after any reset or seed and clears its bad count and good-word count then.
     - The ``sequencer`` bench seeds each of the four start phases and counts a failure for any reseed after a clean seed, and a case checks that the words seen during the discard window are not judged.
   * - 8
     - The 800 MHz paths in standard cells need 1.3 to 1.5 ns at the slow corner, so ``seed_load`` lands in the TSPC sampling window and stages can resolve to zero or two tokens.
     - high
     - The divide by eight, the snapshot and the two-flop synchronisers for ``ring_rst`` and ``seed_load`` are TSPC transistor logic on the ring's clock, and one synchronised load line drives all four stages.
     - ``phases`` seeds through the synchronisers at every corner.
   * - 9
     - ``ring_rst`` and ``seed_load`` pass separate synchronisers. When the sequencer lowers the reset and raises the load on one clk100 edge, a reference edge can fall between them, so the synchronised load arrives one cycle before the synchronised reset is released. A reset that clears the ring in that cycle loses the fresh token, and since clk100 is locked to the reference the same timing repeats on every reseed.
     - high
     - In each ring stage the load takes priority over the reset, and the sync block holds the synchronised load on while the synchronised reset is still high. A reset released after the load therefore cannot clear the token. At slow_cold a one-cycle skew of the pins became two cycles after the synchronisers, so priority alone was not enough. The sequencer also lowers ``ring_rst`` and sets ``seed_sel`` one clk100 cycle before it raises ``seed_load``.
     - ``seed_race`` releases the reset one reference cycle after the load and one before it, at every corner. The planted fault ``load_not_held_by_reset``, which ties the hold term low, must fail it. The ``sequencer`` bench skews ``ring_rst`` against ``seed_load`` by one reference cycle each way at the model's pins, and ``phases`` runs the sequencer itself through d_cosim at every corner.
   * - 10
     - A slope servo with one step size cannot lock in 5 us and also hold its ripple to 0.2%: with gm/I of about 9 per volt on the ramp sources, a 0.2% ripple allows steps of about 0.2 mV, and a gate line preset at a rail must move about 1 V.
     - high
     - The pump has two step sizes, as in finding 1: a coarse current about 150 times the fine one while the comparator, sampled four gate delays early or late, shows the replica far from lock, and the fine step after that. The first cut held the lock time but its ripple was 0.54 to 0.72% (schematic, CI run of commit 49705ae), set by charge that the floating source nodes of the fine pump bled into the line, not by the step. The hold line is now 7.2 pF, those nodes are held at the far rail between updates, and the pump is held off while the servo is preset.
     - ``servo`` starts from both rails in one deck, with one lane running on the slope line, and prints the lock time (``servo_lock``) and the ripple over the last 20 cycles of the lane's ramp (the project's row ``servo_ripple``, at most 0.2%) at three corners. The attempts are recorded in ``runs/servo_ripple``.
   * - 11
     - The model's falling edge was the rising edge plus t_d(vref) + vref/S with t_d from the comparator and latch alone, while ``model_agreement`` is judged at ``ph``. The driver's two stages into the serializer load take about 100 ps at tt, so the model reads that much early against a 50 ps limit.
     - high
     - The model carries a delay from the trim output to ``ph`` rising with the serializer load, and takes t_d(vref) from ``ph`` rising to ``ph`` falling in a lane transient with the driver and its load. The compared values of ``vref`` (0.425, 0.675 and 1.175 V) lie between the table's points and are simulated in a separate run, whose servo starts from the hold voltage locked in the first.
     - ``model_agreement`` at three values of ``vref`` at each corner. The planted fault ``lane_trim_output_loaded`` must fail it.
   * - 12
     - Model lanes made of the nominal trim table plus a constant offset always find their predicted code, so the model's trimmed skew cannot exceed half a nominal step (0.4 ps at fast_hot) where the transistor samples reach 1.36 ps. Sweeps would understate the tail three times.
     - medium
     - Each model lane builds its table from per-bit current errors (base, units, MSB), fitted to the largest step of the 30 ``trim_step`` samples and the trim stage's sigma of the 30 ``skew`` samples. The model reproduces the largest step and the lane sigma at every corner, and the trimmed skew at slow_cold, but trims 30% better than the transistors at tt and fast_hot, so its trimmed-skew tail is not used as a bound there.
     - ``make sweep`` over 5000 draws a corner compares model and transistor figures (``runs/sweep``).
   * - 13
     - A trim range that only just covers the widest of 30 samples fails ``trim_range`` on about one netlist change in three, because CI's five samples are drawn anew whenever the netlist changes. At ff the range also fell from 10.57 ps at 1.8 V and 27 C to 6.66 ps at 1.98 V and 105 C, so the DAC added drift in proportion to the spread.
     - high
     - The largest contributor was cut first: the driver's first stage now pulls down through a 3 um device, which took its lane sigma at tt from 2.40 ps over 15 samples to 0.68 ps over the 30 of ``make mismatch``. The trim cell was then redrawn so that its range and step scale together: a short base device and a pass finger per DAC unit keep the switched channel charge from setting the range. Over 30 samples on the extracted core (``make mismatch``) the lane sigma is 1.40, 2.59 and 0.84 ps at tt, slow_cold and fast_hot, the 99.9th percentile of the spread 7.4, 13.8 and 4.4 ps against nominal ranges of 23.3, 23.0 and 18.3 ps, the largest step 1.31 ps, and drift on the widest samples at most 5.6 ps. With ss devices and low R and C the range is 7.1 to 8.6 ps (``make crossings``, five samples), short of the spread estimated there. That crossing is on the pending list, with four attempts recorded in ``runs/trim_range``.
     - ``make mismatch`` records the per-lane sigma, the 99.9th percentile of the four-lane spread against the range, each stage's share, the trimmed skew, the step and drift on the widest samples at each corner (``runs/mismatch``). ``make sweep`` gives 7.5, 14.3 and 4.6 ps at the 99.9th percentile from the model, with 15.7, 8.7 and 13.7 ps of range to spare.
   * - 14
     - The ``clk100`` divider is a dynamic Johnson counter that corrects itself over a few cycles. After the reference stops, states such as 0100 or 1010 give two ``clk100`` rising edges 2.5 ns apart on restart, so a sequencer state bit can take a wrong value.
     - medium
     - ``clk100`` comes from a flip-flop of its own that rises only on the counter's step from 1110 to 1111, so it is low in every illegal state and never rises twice within eight reference cycles. Every unused state code of the sequencer leads back to the ring reset and counts as a reseed.
     - ``sync_restart`` starts the sync block from each of the eight illegal states at every corner. The ``sequencer`` bench stops and restarts the reference with the model's divider in an illegal state, and forces an unused state code.
   * - 15
     - The sequencer bench runs once, at no corner, against the model, whose parameters come only from the model bench's block simulations at a corner. The bench would either run on delays that no simulation made or rerun the transistor blocks, some 3 CPU minutes outside its budget.
     - medium
     - The model is split into a logic part with no analog parameter (divider, ring, synchronisers, snapshot, load hold), which the sequencer bench uses alone, and an edge part that takes the parameters of the model bench.
     - The ``sequencer`` bench compiles the logic part alone. The README's CPU table lists the runs of the model fault.
   * - 16
     - CI stood at about 200 CPU minutes (33 minutes on 8 cores). Skew, drift and trim_step alone took 107 and the servo's rows about 30, so the four-phase configuration could not fall far, and the eight-phase variant, with 1.64 times the devices and a longer skew transient, would add about 96 against the 80 planned. CI would then need about 150 minutes on 2 cores.
     - high
     - The variant's CI rows are only those that the ring length changes, at most 60 CPU minutes planned from a timed eight-phase run. The four-phase configuration comes down to 150 CPU minutes, faults included, without easing a row or a sample count: whole-macro runs end once the measured edges are in, and keep only the vectors they measure after every reset.
     - The README's CPU table and the wall time of ``make test``, bench by bench, from the CI run. The variant's part is open on the pending list until it is built.
   * - 17
     - Each ring output's track spans 122 um in the four-slice core and would span 245 um across eight slices, about 39 fF, where 41 fF made every phase pulse twice at slow_cold and 25 fF already leaves the retiming race the least margin.
     - high
     - The eight slices are placed in folded ring order, so every hop spans two slices, or each ring output drives its long track through a buffer inside its slice, so that no retiming gate reads more than the four-slice load.
     - ``core_function`` on the drawn eight-slice core at three corners, and the peak of the phase that must stay low at slow_cold and at the crossings ss_low_rc and ss_cold_1v98. Not built yet; open on the pending list.
   * - 18
     - A drawn lane that held the trim reference's diode units in its DAC array would fail LVS against its schematic, and moving units into every lane would put four or eight times the diode on one current, halving the trim currents of the variant and doubling its step past 2.5 ps.
     - high
     - The reference diode stays in the bias block and ``vbtrim`` stays a gate line to every lane. Only the DAC units and the base device form the lane's array.
     - LVS of ``tqp_lane`` and ``bias_startup`` in both configurations. Not built yet; open on the pending list.
   * - 19
     - Once the lane is drawn, ``trim_step``, ``make tables``, the model bench and the lane harness's idle ramps instantiate the trim cell, latch and ramp alone. A listed parent hides its children's layouts, so these benches would run the schematic, or fail, while the lanes run the drawing, and the step row would never see the starved node's wiring.
     - medium
     - The lane script also writes each of those leaves as a layout of its own, the same subcells that the lane holds, and the configurations list them with those layouts.
     - ``trim_step`` on the drawn trim cell at three corners and at ff_high_rc, with the tables made again. Not built yet; open on the pending list.
