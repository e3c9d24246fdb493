tubquadphase
============

Four-phase clock generator for a quarter-rate serializer, SKY130, 1.8 V devices
-------------------------------------------------------------------------------

tubquadphase takes an 800 MHz reference and gives four 200 MHz phases whose rising edges are 1.25 ns apart, for the quarter-rate transmitter serializer of a die-to-die link. A one-hot ring of four TSPC flip-flops divides the reference by four, and each ring output is gated with the inverted reference, so every phase rises on a reference falling edge. Each phase then passes through its own lane: a current-starved skew-trim cell with a 5-bit code, a duty-cycle controller and an output driver. In the duty-cycle controller the rising edge sets a latch, the latch steers a current into a MIM capacitor, and a continuous-time comparator ends the pulse when this ramp crosses the lane's reference voltage. A slope servo locks the ramp slope of every lane to the reference period, so the duty cycle is set by ``vref`` and the supply rather than by the process. A block of TSPC logic on the ring's clock divides the reference by eight for the start-up sequencer, takes a snapshot of the ring and synchronises the control pins. The sequencer, delivered as synthesisable SystemVerilog, resets and seeds the ring and reseeds it when the snapshot shows a lost or doubled token.

.. code-block:: text

   ref_clk --> refbuf --+-- clk ---> ring: 4 x (seed mux + TSPC) --- q[3:0] --------+
                        |     \                      ^                             |
                        |      +--> sync: /8 -> clk100, snapshot, synchronisers ---+--> clk100, snap[3:0]
                        |                      ^ ring_rst, seed_load, seed_sel
                        +-- clkb ---> retime: 4 x AND(q, clkb) --> p[3:0]

   p[i] --> trim (5-bit DAC on a V/R current) --> one-shot --> SR latch --+--> driver --> ph[i]
                                                      ^                   +--> ramp: steered I into MIM
                                                      +--- comparator (ramp against vref[i])
   p[0], p[2], p[3] --> slope servo: replica ramp from p0 to p2 against 0.65 vdd --> slope line of all lanes
   bias: constant-gm with start-up (comparators, servo) and a V/R reference (trim DACs)
   tqp_sequencer (SystemVerilog, sky130hd, on clk100) <-- snap ; --> ring_rst, seed_load, seed_sel, ready

The reference buffer, the ring and the retiming gates form the drawn core (``tqp_core``, 151.16 by 48.55 um). The lanes, the servo, the sync block and the bias are characterised from their schematics with estimated wire loads, and have no layout yet.

.. image:: tqp_core.png
   :alt: layout of the drawn core

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V
   * - ``ref_clk``
     - input
     - 800 MHz reference, rail to rail
   * - ``ring_rst``
     - input
     - clears the ring while high, synchronised inside. It also presets the slope servo and holds its pump off.
   * - ``seed_load``
     - input
     - its synchronised rising edge loads the one-hot pattern of ``seed_sel`` for one reference cycle, held while the synchronised reset is still high
   * - ``seed_sel0``, ``seed_sel1``
     - input
     - stage that receives the token, static around ``seed_load``
   * - ``clk100``
     - output
     - reference divided by eight, the sequencer's clock. It is low until the divider is in a legal state.
   * - ``snap0`` to ``snap3``
     - output
     - ring snapshot, new as ``clk100`` falls and stable at its rising edge
   * - ``trim0_0`` to ``trim3_4``
     - input
     - static 5-bit trim code of each lane, bit 4 the MSB. A higher code gives an earlier edge.
   * - ``vref0`` to ``vref3``
     - analog input
     - duty reference of each lane, 0.3 V to 1.3 V
   * - ``ph0`` to ``ph3``
     - output
     - phases to the serializer

The sequencer's pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk100``
     - input
     - from the macro's ``clk100``
   * - ``rst_n``
     - input
     - asynchronous reset, active low
   * - ``start_phase[1:0]``
     - input
     - stage that receives the token at every seed
   * - ``snap[3:0]``
     - input
     - from the macro's ``snap0`` to ``snap3``
   * - ``ring_rst``, ``seed_load``, ``seed_sel[1:0]``
     - output
     - to the macro's pins of the same names
   * - ``ready``
     - output
     - high after four good snapshots in a row, low again on a reseed
   * - ``reseeds[3:0]``
     - output
     - reseeds since reset, saturating at 15

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Junction temperature
     - -20 C to 105 C
   * - Reference
     - 800 MHz, rail to rail, as from a ``sky130_fd_sc_hd__clkbuf_4`` with 80 ps input edges
   * - ``vref`` source
     - 0.3 V to 1.3 V through up to 10 kohm, with 1 pF at the pin
   * - Load of each phase
     - 200 um of met2 at 0.28 um width (15 fF, 90 ohm, 15 fF), then the gates of four ``nfet_01v8`` of W = 4 um and L = 0.15 um with source and drain at 0.9 V
   * - Supply network
     - 1 ohm and 1 nH to the macro's own decoupling

Electrical characteristics
--------------------------

Every figure below is the worst of its row at each corner in the CI run of commit 10d9abe (``.ci/run`` on a fresh clone, 2026-12-24). The corners are tt (1.8 V, 27 C), slow_cold (ss devices, high R and C, 1.62 V, -20 C) and fast_hot (ff devices, low R and C, 1.98 V, 105 C). The source says which netlists made the figure: the core from its drawn layout extracted with wiring capacitance, the other blocks from their schematics with estimated wire loads, or the model. Rows of one corner only are marked with a dash at the others. ``function_typical`` is ``function`` at tt alone. Mismatch rows are over CI's fixed-seed samples; ``make mismatch`` records 30 samples a corner (``runs/mismatch``).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Four phases in order, one pulse each per 5 ns, seeded by the sequencer (1 = yes)
     - ``function``
     - ≥ 1
     - 1
     - 1
     - 1
     - core extracted, lanes schematic
   * - Duty cycle at vref = 0.3 V (%)
     - ``duty_low``
     - ≤ 27
     - 19.7
     - 24.3
     - 15.9
     - core extracted, lanes schematic
   * - Duty cycle at vref = 1.3 V (%)
     - ``duty_high``
     - ≥ 45
     - 53.0
     - 57.3
     - 47.4
     - core extracted, lanes schematic
   * - Least rise of duty between 50 mV steps (%)
     - ``duty_monotonic``
     - ≥ 0.01
     - 1.51
     - 1.45
     - 1.44
     - core extracted, lanes schematic
   * - Skew with every code at 16, worst of 5 samples (ps)
     - ``skew_untrimmed``
     - printed
     - 2.99
     - 7.61
     - 3.45
     - core extracted, lanes schematic
   * - Skew after trim, worst of 5 samples (ps)
     - ``skew_trimmed``
     - ≤ 3
     - 2.21
     - 0.88
     - 0.41
     - core extracted, lanes schematic
   * - Same, stretch goal, missed at tt (ps)
     - ``skew_trimmed_stretch``
     - ≤ 1.5
     - 2.21
     - 0.88
     - 0.41
     - core extracted, lanes schematic
   * - Skew over supply and temperature after one trim at 1.8 V and 27 C, worst of 3 samples (ps)
     - ``skew_drift``
     - ≤ 10
     - 2.42
     - 3.21
     - 2.49
     - core extracted, lanes schematic
   * - Trim range less the untrimmed spread, worst of 5 samples (ps)
     - ``trim_range``
     - ≥ 0
     - 29.8
     - 40.7
     - 16.9
     - core extracted, lanes schematic
   * - Largest step between adjacent codes, worst of 5 samples (ps)
     - ``trim_step``
     - ≤ 2.5
     - 1.59
     - 2.26
     - 0.97
     - schematic
   * - Added rms rising-edge jitter, estimate (fs)
     - ``jitter``
     - ≤ 600
     - 121
     - 193
     - 129
     - core extracted, lanes schematic (.noise estimate)
   * - Same, stretch goal (fs)
     - ``jitter_stretch``
     - ≤ 200
     - 121
     - 193
     - 129
     - core extracted, lanes schematic (.noise estimate)
   * - Supply power at 1.8 V, 27 C and 37.5% duty (mW)
     - ``power``
     - ≤ 5
     - 4.12
     - –
     - –
     - core extracted, lanes schematic
   * - Servo lock within 1% from either rail of the hold node (us)
     - ``servo_lock``
     - ≤ 5
     - 0.17
     - 0.33
     - 0.12
     - schematic
   * - Slope ripple after lock, project's row (%)
     - ``servo_ripple``
     - ≤ 0.2
     - 0.049
     - 0.060
     - 0.060
     - schematic
   * - Phase margin of the V/R reference's loop (deg)
     - ``bias_loop``
     - ≥ 45
     - 65.2
     - 69.2
     - 62.6
     - schematic
   * - Bias settled within 2% after the supply reaches 90% (us)
     - ``bias_startup``
     - ≤ 5
     - 1.17
     - 1.93
     - 1.03
     - schematic
   * - One token with ring_rst one reference cycle after and before seed_load, project's row (1 = yes)
     - ``seed_race``
     - ≥ 1
     - 1
     - 1
     - 1
     - core extracted, lanes schematic
   * - clk100 from each illegal divider state, project's row (1 = yes)
     - ``sync_restart``
     - ≥ 1
     - 1
     - 1
     - 1
     - schematic
   * - Model's falling edge against the transistors' (ps)
     - ``model_agreement``
     - ≤ 50
     - 11.0
     - 18.2
     - 12.1
     - model against core extracted and lanes schematic
   * - Failed checks of the sequencer testbench
     - ``sequencer_bench``
     - ≤ 0
     - 0
     - –
     - –
     - RTL in Icarus
   * - Testbench cases passed, of 16
     - ``sequencer_cases``
     - ≥ 6
     - 16
     - –
     - –
     - RTL in Icarus
   * - Outputs unknown after reset
     - ``sequencer_reset``
     - ≤ 0
     - 0
     - –
     - –
     - RTL in Icarus
   * - Setup slack of the routed sequencer, slow and fast corners, 5% derate (ns)
     - ``flow_setup``
     - ≥ 0
     - 2.51
     - –
     - –
     - routed netlist, OpenROAD
   * - Hold slack, same (ns)
     - ``flow_hold``
     - ≥ 0
     - 0.20
     - –
     - –
     - routed netlist, OpenROAD
   * - Routing and antenna violations
     - ``flow_violations``
     - ≤ 0
     - 0
     - –
     - –
     - routed netlist, OpenROAD

The plots of this datasheet are made by ``make plots`` (``doc/plots.py``) from ``signoff sim`` runs of ``duty`` at the three corners and of ``phases`` and ``servo`` at tt, in the CI run of commit 10d9abe (core extracted, lanes schematic), and the trim plot from the committed tables of ``make tables`` (trim cell schematic). The core picture is made by ``make layout-png`` from the drawn layout.

Other figures of the same CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Locked ramp slope S (V/ns)
     - 0.619
     - 0.558
     - 0.643
     - ``duty``
   * - t_d at vref = 0.3 V and 1.3 V (ps)
     - 500, 551
     - 679, 536
     - 328, 351
     - ``duty``
   * - Phase spacings after the sequencer's seed, no mismatch, codes at 16 (ps)
     - 1248.3 to 1252.8
     - 1249.5 to 1251.1
     - 1248.8 to 1251.5
     - ``phases``
   * - Drawn core's phase spacings, no mismatch (ps)
     - 1249.95 to 1250.08
     - 1249.67 to 1250.25
     - 1249.94 to 1250.07
     - ``core``

In the ``power`` bench the four phases average 37.5% with every ``vref`` at 0.837 V, the whole macro starting from a servo locked at 0.650 V/ns. ``jitter`` is the root sum of squares of each stage's share on the rising-edge path.


Duty-cycle control
------------------

A lane's pulse lasts ``t_d(vref) + vref / S``, where ``S`` is the ramp slope and ``t_d`` the remaining delay of the latch, comparator and driver. The servo charges a replica ramp from the rising edge of phase 0 to that of phase 2, exactly two reference periods, and steps the slope line of every ramp until the replica's comparator trips against 0.65 ``vdd`` at the end of that window. ``S`` is then about 0.6 V/ns at 1.8 V and follows ``vdd`` only. The duty cycle rises monotonically with ``vref`` at every corner. A reference above the ramp's reach holds the phase high until it returns into range.

.. image:: duty.png
   :alt: duty cycle against vref at the three corners

The servo presets its slope line while ``ring_rst`` is high and locks once the ring runs. An arbiter, cleared every cycle, decides whether the replica's comparator or ``p[2]`` rose first, and a flip-flop samples its settled output for the fine pump, so no decision carries into the next cycle. The coarse pump runs for as long as the comparator lies outside a window of a few gate delays around ``p[2]``, so its step shrinks to nothing as the loop nears lock. From either rail of the hold node the slope settles within 1% in the times of ``servo_lock``, and from the preset within about 100 ns at every corner.

.. image:: servo.png
   :alt: lane ramp slope during lock from either rail at tt

Whole-macro benches that measure rising edges start the servo at its preset, which is not the locked slope, with every ``vref`` at 0.8 V, and their rising-edge figures hold at that ``vref`` setting and servo state. The ``power`` bench first locks the servo in a run of its own with lane 0, starts the whole macro from that hold voltage (its mean over the last period, since the line rings with the supply), and fails if the macro's replica ramp runs more than 2% from the locked slope. The duty cycles of this datasheet are those of the ``duty`` bench, which runs the servo to lock.

Skew trim
---------

Each lane's trim cell is a current-starved inverter whose discharge current is a base of about 300 units plus a binary DAC of 1 to 31 units, mirrored from a V/R reference. The reference forces a quarter of the supply less the drop of a low-threshold PMOS diode across a ``res_high_po`` resistor, so the step follows R times C, and devices with a high threshold at low temperature get less current, which keeps the cell starved, and its range wide, with ss devices at low R. The restoring inverter after it gives a sharp edge. Code 0 is the slowest.

.. image:: trim.png
   :alt: trim cell delay against code at the three corners

Trim is done once in production at 1.8 V and 27 C with ``trim/trim_codes.py``. The edges are measured with every ``vref`` at its operating value. A lane's falling edge moves the other lanes' rising edges through the shared supply and bias lines, so a trim made at one ``vref`` setting does not hold the skew within 3 ps at another, and a ``vref`` changed after the trim needs a new trim. Two mismatch samples at tt, trimmed with every ``vref`` at 0.8 V, read 3.26 and 3.62 ps once the pins are set to 0.55, 0.3, 1.3 and 0.8 V (lanes 0 to 3), which fails the 3 ps limit. Trimmed at that setting they read 1.63 and 1.79 ps (whole macro, core extracted and lanes schematic, servo from its preset, in runs outside CI of which no record is kept). The tool takes the measured rising edges of the four phases, finds each lane's error relative to phase 0, places the common target so that the codes sit in the middle of the range, and picks for each lane the code whose delay in the corner's delay-versus-code table is nearest. After a second measurement each lane can move by one code (``--refine``).

.. code-block:: text

   python3 trim/trim_codes.py --table trim/tables/tt_1v8_27c.csv --edges edges.csv [--refine]

The edges file has the columns ``phase`` (``ph0`` to ``ph3``), ``edge_ps`` (the measured rising edge) and ``code`` (the code applied when it was measured), in any row order. A table is a CSV file with a comment line naming its generator and the columns ``code`` (0 to 31) and ``delay_ps`` (delay of the trim cell into its latch). ``trim/tables/CORNER.csv`` holds each corner at its own supply and temperature and ``trim/tables/CORNER_1v8_27c.csv`` each corner's process at 1.8 V and 27 C. ``trim/tables/ss_low_rc.csv`` and the other crossings' tables serve ``skew`` runs at the crossings. ``make tables`` makes them from the trim cell alone, driven by a retime gate with its servo tap and wire and loaded by the lane's latch, as in the lane. A table read from a cell driven by a kit buffer was 6 to 21% narrower than the lane in the macro, and the trim procedure then moved each lane by too little. The tool fails on a missing or garbled table, a repeated or missing code, and a table whose delay does not fall from code 0 to code 31.

Start-up
--------

The sequencer runs on ``clk100`` alone. The sync block holds ``clk100`` low until its divider has reached a legal state, and from any state left by a stopped reference ``clk100`` never rises twice within eight reference cycles.

After ``rst_n`` is released (two ``clk100`` cycles of synchronisation) the sequencer holds ``ring_rst`` high for a bias wait of 1000 cycles and two more cycles of ring reset, then lowers ``ring_rst`` and sets ``seed_sel`` to ``start_phase`` on one edge, and raises ``seed_load`` for one cycle on the next. The two pins pass separate synchronisers in the macro, so the load is never raised on the edge that releases the reset. The sync block still holds its synchronised load while its synchronised reset is high, so a reset released up to one reference cycle late leaves one token.

.. list-table::
   :header-rows: 1

   * - Step
     - From ``rst_n`` released (RTL with the model's logic part in Icarus, default waits)
   * - ``ring_rst`` falls, ``seed_sel`` set
     - 10.03 us
   * - ``seed_load`` rises, for one cycle
     - 10.04 us
   * - ``ready`` rises, after the servo wait of 500 cycles and four good snapshots in a row
     - 15.06 us

Each snapshot word passes a two-flop synchroniser. A word with no token or with more than one is bad, and two bad words in a row reset and seed the ring again and count a reseed. For three cycles after any reset or seed the words are discarded and the bad count is cleared, so the empty ring seen during a reset never starts the next reseed. ``ready`` falls on a reseed and rises again after the servo wait and four good words. Every unused state code returns to the ring reset and counts as a reseed. Because the ring's flip-flops are dynamic, a stopped reference loses the token, and the sequencer reseeds once the reference returns. The waits are the parameters ``BIAS_WAIT`` and ``SERVO_WAIT``, in ``clk100`` cycles.

The sequencer is synthesised and routed with the stock OpenROAD flow on sky130hd at 100 MHz (``make flow``), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate. In the flow run of the CI run of commit 10d9abe it has 158 cells and 1781.7 um2 after synthesis.

In the ``phases`` bench the sequencer runs from its RTL inside the ngspice transient through d_cosim, with the bias wait cut to one cycle, and seeds the ring about 56 ns after the start.

.. image:: phases.png
   :alt: the sequencer seeding the ring and the four phases at tt

Not met and not covered
-----------------------

The items below are not built yet. Each stands on the pending list (``signoff/pending``), which every CI run prints.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Reason
   * - Eight-phase variant ``tqp_octal``, its locked rows
     - not built
     - Its configuration, its sync block, the OR-ed servo taps, the eight-lane top level and the sequencer's ``PHASES`` parameter are not written yet.
   * - Drawn eight-slice core ``tqp_octal_core``, its ``core_function`` row
     - not drawn
     - The core's layout script draws four slices only.
   * - Drawn lane and servo ``tqp_lane``, its ``lane_function`` row
     - not drawn
     - The lane and the servo have no layout yet.

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices make no noise in a transient, so each stage's share comes from ``.noise`` on its switching node held at half supply, integrated over the edge's window and divided by the edge current.

Only the core is drawn. The lanes, the servo, the sync block and the bias are simulated from their schematics with estimated wire loads, so every whole-macro figure is on the extracted core and schematic lanes.

``model_agreement`` compares falling edges at code 16 only. Because ``t_d`` is a table interpolated linearly and ``S`` comes from the same locked run as the table, a change of the lane or the servo that moves the falling edge smoothly with ``vref`` is absorbed by the table. The row sees a bend of ``t_d`` between the table's points, a difference between the two lane runs, or a difference between the trim cell alone and the trim cell in its lane. The remaining error is the curvature of ``t_d`` as the comparator's input pairs hand over. At slow_cold the table is not monotonic.

The model's mismatch sweep (``make sweep``, ``runs/sweep``) reproduces the largest trim step and the lane sigma of the 30-sample transistor runs at every corner, and the trimmed skew at slow_cold, but its worst trimmed skew over 30 draws is 30% below the transistor samples at tt and fast_hot. Its trimmed-skew tail is therefore not a bound at those corners. The range margins from the sweep rest on the lane sigma.

The sync block's clk100 flip-flop settles 206 ps before the clock edge at slow_cold on the worst illegal step (a trace of ``sync_restart`` at slow_cold), and in that bench the block works down to a reference period of 1.15 ns there and fails at 1.10 ns.
