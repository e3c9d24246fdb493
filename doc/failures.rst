Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix that went in. Figures are from schematic simulations of the named bench at the named corner, except where an entry names the extracted core.

Trim cell
---------

Trim range collapsed to under 1 ps
   The first cell put the DAC switch between the starved node and the mirror drains. While the input is low the mirrors pull their drains to ground, so when the switch closed the starved node shared its charge with some 40 fF of drain and fell through the trip point before the current could act. The delay was 45 ps and the 31 codes moved it by 0.7 ps (``trim_step`` at tt). A capacitor of 60 fF on the starved node now holds it above the trip point after the tail has charged, and the base device was shortened to L = 1 um so the tail stays light.

Codes changed the tail capacitance
   With series switches on the bit drains every enabled bit added its drain node to the shared tail, so each bit changed the charge sharing as much as the current and the first step was 8 ps. Moving the switches to the sources left idle units conducting into floating sources. The bits are now switched at their gates (a pass device to vbtrim, a pull-down when off), so every unit drain stays on the tail and the code changes the current only.

A source-side enable kicked the bias line
   Switching the mirror sources (a footed stage) swung the source node by 0.6 V and pulled vbtrim down by 0.24 V through the mirror gate capacitance. The enable stays on the drain side, where the mirror sources do not move.

Bit weights not binary
   Bits built as single devices of one to sixteen fingers did not scale with their finger count, and the step from code 1 to code 2 was four times the first step. Every bit is now made of repeated unit devices, the same as those of the reference diode.

Trim step over its limit at slow_cold
   With a base of about 200 units the largest step over five samples was 2.81 ps at slow_cold (``trim_step``). The base was raised to about 250 units. This also shrinks the range, which is 6.7 ps at fast_hot.

Steps that go backwards by a fraction of a step
   The measured table falls by 0.2 to 0.7 ps a code but steps back by up to 0.3 ps at a few codes, and the pattern moves with unrelated parts of the bench (the supply network). The edge of the trim cell's output meets the kick-back of the latch's one-shot at a code-dependent point. The trim procedure searches the table's falling envelope and refines each lane by one code, twice, after re-measurement. The lane in the macro shows no such steps: they belonged to the step bench's drive and latch, which now match the lane's (Table read from a cell driven unlike the lane).

First period differs from the steady state
   At slow_cold the first ph0 edge after seeding came 44 ps early against the later periods, so the untrimmed skew read 49 ps and a lane needed a code outside the range. The skew, drift and jitter benches take their edges from the second period.

Trim range short of the widest mismatch samples
   In the CI run of commit 49705ae, sample 2 at fast_hot spread its lanes by 8.6 ps untrimmed against a trim range of 6.7 ps (``trim_range`` -2.31 ps), and sample 2 at slow_cold spread them by 26 ps, the whole range there, so one lane ended at a code limit and the trimmed skew was 3.87 ps against 3 ps. The range follows the trim step, which the ``trim_step`` row caps at 2.5 ps, so it cannot simply be widened. No fix has gone in yet. After the servo's pump changed, the samples drawn were different ones and all of them fit (worst margin 1.62 ps at fast_hot). The risk stands until a run over more samples bounds it.

Drift trimmed from the table of another condition
   The drift bench trims at 1.8 V and 27 C, but it used the table of its corner, which at fast_hot is measured at 1.98 V and 105 C, where the delay and step differ by 20%. Without refinement the trimmed skew at the trim condition was 6.5 ps, and ``skew_drift`` read 10.45 ps at fast_hot against 10 ps (CI run of commit 49705ae). Tables of each corner's process at 1.8 V and 27 C are now made beside the corner tables, and the bench refines once: 3.14 to 4.65 ps (CI run of commit b70d0bf, schematic).

Range set by switched charge
   The range fell from 25.9 ps at slow_cold to 6.66 ps at fast_hot, a factor of 3.9, where R times C moves by about 2 (``trim_step``, nominal tables). When the input device turned on, the base device (W = 60 um, L = 1 um) and the DAC units went from triode at zero drain voltage into saturation, and their channel and junction charge, some 50 to 70 fC, came out of the starved node, which holds about 70 fC. With ideal sources in place of the real ones the range was flat over the corners, so most of the delay and of each step came from that charge and not from the current. The base is now W = 40 um at L = 0.3 um (about 300 units) and the MIM on the starved node 3.3 um square: 18.3, 23.3 and 23.0 ps at fast_hot, tt and slow_cold, with a largest step of 1.31 ps over ten mismatch samples. At the crossings of passives against transistors the range still moves, because the DAC's V/R current and the MIM make it follow R times C while the spread follows the devices: 7.1 to 8.6 ps with ss devices and low R and C, and 33.1 to 36.5 ps with ff devices and high R and C, with a largest step of 2.00 ps there (``make crossings``, five samples each). The first was short of the spread estimated there (about 13 ps at the 99.9th percentile, ``runs/mismatch``), until the reference changed (Trim range short with ss devices and low R and C).

Larger bits weaker than binary
   One minimum pass device per bit gate recovered slowly from the kick of the rising tail, so the larger bits were weaker than binary and the step from code 7 to code 8 went negative at fast_hot. With the short base, the pass device of bit 4 was also the largest mismatch term of the delay. Every bit gate now has one 0.42 um pass finger per unit.

Trim range short with ss devices and low R and C
   With the reference forcing a fifth of the supply, the current was highest with ss devices at low R, the tail stiffened and the cell left its starved regime, so the range was 7.1 to 8.6 ps over five samples against about 13 ps of spread (``make crossings``). The reference now forces a quarter of the supply less the drop of a low-threshold PMOS diode, which gives ss devices at -20 C less current: 18.2 to 22.5 ps there, and 13.0 ps of spread at the 99.9th percentile over 30 samples (``runs/trim_range``, attempt 5).

Table read from a cell driven unlike the lane
   The ``trim_step`` bench drove the trim cell from a kit clock buffer through 45 ohm, where the lane is driven by the core's retime gate. The lane's range in the macro was 11, 6 and 21% wider than the table's at tt, slow_cold and fast_hot, so the solve and the refinements moved each lane by too little, and the model, which drew its lanes from the same tables, trimmed better than the transistors (``runs/sweep``, Trimmed skew of the model against the transistors). The bench now drives the cell from a retime gate with its servo tap and wire: 32.86, 48.55 and 20.32 ps nominally, against 32.83, 47.97 and 20.11 ps in the macro, and the tables were made again.

Latch started set in the step bench
   The ``trim_step`` deck tied the latch's reset low, so the operating point left the latch set at some codes, which then read 0.5 to 0.7 ps late and made one step short and the next long (2.03 ps at ff devices and high R and C). The reset is now held through the operating point and released through a kit buffer before the edge, as the comparator leaves it in the lane, and the deck reports an error if the latch is still set at the edge: 1.48 ps there.

Trip point of the restoring inverter
   The restoring inverter (3 and 1 um at L = 0.15 um) switched on the slow starved node, so its threshold mismatch set most of the cell's own delay spread. It is now 8 and 3 um at L = 0.3 um. The cell's own sigma, with the shared reference taken out, is 0.70 ps at tt and 1.35 ps at slow_cold (was 0.83 and 1.62 ps).

Shared reference mismatch
   Since the delay now follows the current closely, the mismatch of the V/R reference, which all four lanes share, shows in the trim cell's delay sigma although it moves no lane against another. Its PMOS mirror went from W = 4 um, L = 2 um to L = 4 um, which brings the reference's spread from 3.8 to 2.4 mV. A mirror of L = 8 um starved the amplifier's output device at slow_cold, the loop railed and the bias took 9.1 us to start (``startup`` at slow_cold), so it was not kept.

Duty-cycle controller
---------------------

Comparator took 900 ps
   A mirror-loaded first stage swung to its rail and recovered slowly. The first stage now has diode loads and its copies are summed on the second stage's node. The comparator still takes 380 to 410 ps at tt on a 0.5 mV/ps ramp, against a plan of 300 ps, and the duty rows hold because the latch and ramp add almost no delay of their own.

Mirror nodes starved
   The diodes on the idle side of each pair fell to almost no current and woke slowly. Bleeds of 2 uA from copies of the bias devices keep every diode on.

A fast comparator that was an offset
   A short mirror copy saw 0.6 V more drain voltage than its diode and carried three to four times its current through drain-induced barrier lowering, so at fast_hot the output sat at its switching point with the ramp at 0 V. The n-mirror is now a standard-threshold PMOS whose drain voltage matches its diode.

Weak decision at fast_hot with the ramp at 0 V
   The PMOS pair went into triode because the NMOS diode voltage came close to the tail node. The pair's body is tied to vdd and its length raised to 0.5 um.

Latch stalled at 1.1 V
   The one-shot ended before qb fell, so q stopped halfway. The latch was redrawn with single devices that set and reset q, and qb now falls from the set stack, which also starts the ramp 75 ps earlier.

Lane over its power budget
   The first cut drew 0.48 mW for ramp, comparator and latch. Smaller ramp units with shared drains, a 3.5 um MIM on the ramp and comparator tails of two and four bias units bring it to 0.34 mW at tt.

Sync block
----------

Token lost when the reset was released after the load
   The ring stage gives the load priority over the reset, which covers a synchronised reset that stays high for one cycle after the load. At slow_cold a one-cycle skew between the pins became two cycles after the synchronisers, the reset cleared the token in the second cycle and the ring stayed empty (``seed_race``). The synchronised load is now held while the synchronised reset is high.

TSPC output glitch at fast_hot
   At ff, 105 C and 1.98 V the synchronised reset showed a 0.6 V spike on every clock edge while it was low. The output stage of the TSPC flip-flop discharged its node through the clock device before the precharged middle node had fallen, the usual race of this flip-flop. The middle stage was widened to 1.5 um, the output stack narrowed to 0.6 um and the output inverter given a low threshold. The spike is now 27 mV.

Seed lost behind the drawn control wires
   With the core extracted, ``load_s`` carries 41 fF of wire and ``rst_s`` 32 fF, against 11 fF of estimate, and the ring lost its seed at slow_cold and with ss devices and low passives (``phases``, core extracted). The load first rose too late for the ring flip-flops' setup. Once the control buffer was widened to 10 and 5 um the token was lost one cycle later instead, because the end of the load pulse reached the ring stages' shift gate too late for the next edge. From the sync flip-flop's clock edge, the flip-flop, its inverter, the OA21 gate and the buffer took 560 ps, the ring stage's shift gate and seed mux another 370 ps, and the second stage's flip-flop node crossed half supply only 55 ps before the clock. Faster gates after the last flip-flop gained nothing, and over 30 mismatch samples 6 still lost the token at slow_cold (``make mismatch``, first run). The load is now formed a cycle early from l1, l2 and r1 and registered in its own flip-flop, which replaces the third load flip-flop and gives exactly the same pulse, so only that flip-flop and the control buffer follow the clock edge. The node now crosses 284 ps before the clock at slow_cold (a trace of the ``phases`` run, core extracted).

clk100 rising twice after a stopped reference
   ``clk100`` was the Johnson counter's last bit. The counter corrects itself through the OA21 on j1's input, but a stopped reference lets its dynamic nodes decay into any of the eight illegal states, and from those j3 rose twice within a few cycles, as close as 1.99 reference cycles apart (``sync_restart`` at tt on the previous block). The sequencer is timed at 10 ns. ``clk100`` now comes from a flip-flop of its own that rises only on the step from 1110 to 1111 and holds through the rest of the high half, so it is low in every illegal state and rises at most once in eight cycles. Its input, two gates deep, settles 206 ps before the clock edge at slow_cold in the worst illegal step (0110 to 1011) and 352 ps in the legal cycle, so the block still works with a 1.15 ns reference period there and fails at 1.10 ns.

Slope servo
-----------

Hunting around lock behind a slow slope line
   A first servo held its state on a separate capacitor and converted it to the ramp current through a follower and a diode. The diode drove about 5 pF of ramp-source gates, so the slope line settled in some 40 ns, eight update periods, and the bang-bang loop hunted by 40 mV on the hold node (about 4% of slope). The pump now steps the slope line itself.

Lock from the rail too slow to simulate
   Steps small enough for a fine ripple need some 4000 updates to cross the slope line's range, which is 20 us of lock and an hour of simulation. A current 32 times larger, now about 150 times, is used while the replica is far from lock.

Coarse comparators made the lanes 50% faster than the replica
   The first coarse decisions came from two more comparators on the replica ramp. Their input pairs added about 40 fF to a ramp node of about 70 fF, so the servo locked the replica while every lane, with one comparator, ramped at 0.85 V/ns and the duty cycle at 1.3 V fell to 36% (``duty`` at tt). The coarse decisions now sample the one comparator four gate delays early and late, and the lanes ramp as the replica does.

Pump charge larger than the step
   With the switches between the pump sources and the slope line, the source nodes charged to the rail between updates and dumped into the line when switched. With long current sources at the line, their channel charge did the same. Each update then moved the slope by about 1%. The switches now sit at the rails, the fine sources are minimum devices whose drains stay on the line, and the ripple after lock is 0.65% (``servo`` at tt).

Ripple three times its budget
   With the switches at the rails, the fine pump's source nodes floated between updates and bled charge into the slope line through their current sources for several cycles, by an amount that depended on when that side had last pumped. The slope moved by 0.3 to 0.4% a cycle in runs of several cycles, and the ripple after lock was 0.54 to 0.72% against the plan's 0.2% (``servo``, CI run of commit 49705ae). A smaller fine current made it worse (0.9%), which showed that the step was not the cause. The hold line is now 7.2 pF with a coarse pump four times wider, and a switch holds each fine source node at the far rail between updates. Parking the nodes at the bias lines instead froze the servo from the low rail, since the down source then pulled vbn into a line at 0 V, and parking the wide coarse nodes as well moved their channel charge on every coarse pulse and made the loop overshoot at slow_cold. The attempts are recorded in ``runs/servo_ripple``.

Preset loaded by the pump
   The operating point enables whichever pump the undefined dynamic flip-flops select, so the preset diode also fed a pump and set the slope line 0.14 to 0.21 V below its lock value. Whole-macro runs then started at 31% duty where 37.5% was asked (``power`` at tt, schematic, CI run of commit 49705ae), and at 17.8% once the coarse pump was widened (the same bench in a ``signoff sim`` run before the fix). The pump window is now held off while the servo is preset. The power bench then read 35.3 to 37.7% duty (CI run of commit b70d0bf), but with ``vref`` at 1.2 V, where the locked slope gives 49.7%, so this did not show that the preset lands on the lock value (next entry).

Preset slope above the locked one
   The preset current is six bias units on the slope line's diode, and at tt it gives about 0.9 V/ns where the servo locks at 0.61 V/ns (``duty`` at tt, 36.2% at 0.8 V). Whole-macro runs, which start at the preset, read 26.7% at 0.8 V (``phases`` at tt, schematic), and a power bench with a fixed ``vref`` of 1.2 V measured a duty cycle that the locked servo would not give. No open-loop preset can follow the locked slope within 2% over the corners, because the preset current follows the constant-gm bias and the MIM capacitance while the locked slope follows the supply alone. The power bench now finds ``vref`` by measurement until the mean duty of the four phases is 37.5%, and fails when it ends more than 1% away.

Preset lost at the operating point
   The preset switch was driven from the synchronised reset, whose state at the operating point is that of a dynamic flip-flop. Whole-macro runs started with the slope line near ground, the lanes drew 0.6 mA each and the power read 6.3 mW. The preset now follows the reset pin itself, so it holds from the operating point on.

Sampling flip-flop with memory
   At lock the comparator edge arrives within a few picoseconds of ``p2`` on every cycle. The TSPC flip-flop that sampled it has no regenerative stage, so its inner node kept part of each marginal sample into the next cycle, and the decision lagged the slope by two to three cycles: a limit cycle of 0.456% with ss devices and low R and C and 0.314% with ff devices at 1.62 V and 105 C, against 0.2%. An arbiter of two cross-coupled gates, cleared every cycle, now decides whether the comparator or ``p2`` rose first, and the flip-flop samples its settled output four inverters later: 0.113% and 0.072% (``runs/servo_ripple``).

Lock slowed by sampled coarse steps
   Fixed coarse steps had to stay small for the hand-over, so from the high rail the slope line slewed for 0.7 us and the fine steps closed the last 14%. The coarse pump now runs for as long as the comparator lies outside its window, so its step shrinks to nothing near lock: every lock from either rail takes 0.09 to 0.36 us at the corners and crossings.

Ramp starts that moved with the time step
   The servo bench's ramps started picoseconds earlier or later from cycle to cycle at the default tolerance and even at reltol 1e-4, which read as up to 0.2% of slope. The bench now limits the step to 50 ps.

Clock core
----------

Clock-to-output over budget at slow_cold
   The first output inverter of the ring flip-flop was driven by a 0.5 um device into a fan-out of ten, and clock to output was 282 ps against the 250 ps budget. A skewed first inverter and wider output, state and evaluate devices give 216 ps.

Phase spacing spread of 0.85 ps
   The retime gates were small and clkb rose in 57 ps, so threshold mismatch of the clkb device moved each phase by 0.6 to 0.7 ps rms. Larger retime devices and a 12/5 um clkb driver bring it to about 0.37 ps rms per gate.

Seed mux and reset path over budget at slow_cold
   Driven from a weak flip-flop, the reset path took 276 ps against 200 ps. The NOR and AOI devices were widened and the synchronised controls now leave the sync block through a 4/2 um buffer, giving 165 ps.

Drawn core
----------

Phase spacings 0.6 ps apart on the first layout
   The first drawing gave spacings of 1250.27, 1249.50, 1250.61 and 1249.66 ps at tt without mismatch (``core`` bench, extracted). The ring outputs change while the reference is falling, and their loads differed: the feedback from slice 3 carried 32 fF, 10 fF of it to the reset track beside it, the output crossing the buffer 15 fF and the other two 12.5 fF. Each drew a different charge through the 1 nH of the supply in every cycle. Every ring output now runs on its own track over the same span with risers of equal height, and the snapshot taps leave at the bottom edge, clear of the clock trees. The spread fell to 0.16 ps.

One phase pulled the reference early
   The remaining 0.14 ps sat on the p2 edge. Slice 1's output passed 0.175 fF from the buffer's ``ref_clk``, and each phase is still falling when the next reference edge arrives. A grounded fence of metal1 and metal2 at the right edge of every slice brings the worst spacing to 0.085 ps from 1250 ps.

Every phase pulsed twice at slow_cold
   Grounded shields between the ring output tracks raised each output to 41 fF and ``clk`` to 48 fF, and the previous stage's output was still falling 226 ps after ``clkb`` had started to rise, so each retiming gate passed a second pulse (``core`` at slow_cold, extracted). The shields were removed. Each output now runs beside the output two stages on, which never switches with it, and a quiet wire, so it carries about 25 fF and ``clk`` 40 fF. The phase that must stay low now reaches 10 mV at the next edge. The previous output still falls to 20% about 190 ps after ``clkb`` reaches 10%, where the schematic without wire gives 237 ps before it, so this race has the least margin of the drawn core.

Supplies shorted by a shield via
   The via stack of a shield overlapped the vdd bridge on metal2, and LVS found vdd and vss joined. The global routing channel was raised by 0.4 um.

Output driver
-------------

Lane spread set by the driver
   Each stage's edge was added to the ``skew`` bench. Over 15 mismatch samples the driver's per-lane sigma was 2.4 ps at tt, 3.9 ps at slow_cold and 1.7 ps at fast_hot, against 1.0, 2.0 and 0.4 ps for the trim cell, and the 99.9th percentile of the four-lane spread came to 11.6, 19.1 and 8.4 ps (``signoff sim signoff/tubquadphase.toml skew --samples 15`` at each corner, schematic core). The first stage pulled its output down through a 0.75 um NMOS, so that node fell at about 20 mV/ps and the threshold mismatch of the small device moved the phase edge by several picoseconds. The NMOS is now 3 um and the output PMOS 12 um. The middle node falls in about 20 ps, the phase rises in about 30 ps, and over 10 samples at tt the driver's sigma is 0.51 ps and the lane sigma 1.08 ps.

Falling edge slowed by the wider output
   The 1.5 um PMOS of the first stage then raised the middle node slowly into the wider output stage, t_d grew by 180 ps at slow_cold and the duty cycle at 0.3 V read 27.16% against 27% (``duty`` at slow_cold). With that PMOS at 3 um it read 25.2%, and with the output NMOS at 5 um as well, 24.9% at slow_cold and 48.4% at 1.3 V at fast_hot.

Bias
----

Amplifier gain too low
   A five-transistor OTA left its input device at 0.2 V across it, with a gain of about 8 and a reference error of 8 to 17 mV. It was replaced by a current-mirror OTA whose output swings to 0.2 V below vdd.

No headroom for the constant-gm core
   The kit's pfet_01v8 W=4 L=1 needs 1.33 V of gate drive at ss and -20 C, against 1.46 V of supply at 90% of 1.62 V. The core runs on LVT devices, and vbn and vbp come from separate output branches.

Supply sensitivity too high for start-up
   The core current moved by 14 to 19%/V, so on a 100 us supply ramp it settled 4 to 6.4 us after the 90% point. Longer devices did not help, because output conductance is 4 to 6%/V at any length in this kit. Cascodes on the core's nfet side and on both output branches bring it to about 3%/V.

Slow start at slow_cold and ff
   The vbtrim decoupling charged last on a 1 us ramp (2.8 to 3.4 us), and at ff, 105 C and 1.62 V the vbp branch took 5.4 us with its core devices in strong inversion. The start-up node now also presets the vbtrim decoupling, and the core devices were widened to W = 32 um.

Offset and stability traded
   Larger input and mirror devices brought the offset sigma from 6.3 mV down but moved the mirror poles to about 18 MHz, and phase margin fell to 39 degrees. The compensation capacitor went from 0.45 to 1.25 pF, which gives 63 to 71 degrees.

Start-up read against the supply
   The ``startup`` bench read the trim current as current over supply, which is steady only for a current proportional to the supply. With the reference that forces a quarter of the supply less a diode drop it read 5.6 to 7.8 us after the 100 us ramp while the reference had long started. The bench now judges the trim current against its value in a DC sweep of the same rig at the supply of each instant, and a current under 0.5 uA or away from that value counts as unsettled: at most 1.93 us at every corner and crossing, and 40 to 129 us with the start-up devices removed.

Benches
-------

Jitter window opened by an early dip
   The ``jitter`` bench took each stage's edge window from the node's first departure from its rail in the nanosecond before ``ph0`` rose. The retime gate's output leaves its rail and returns before its real edge, so at fast_hot its window read 678.5 ps against 31 ps at tt, and that stage gave 118 fs of the 175 fs total (CI run of commit db11473). The window now starts at the last departure from the rail before the half-supply crossing: 29.8 ps and 13.3 fs there.

Saved vectors dropped at every reset
   ngspice's ``reset`` clears the ``save`` and ``stop`` commands, so every whole-macro transient after the first stored every node of the circuit, as did the model bench's runs and the second run of ``seed_race``. The pipe now sends those commands again after every reset, and whole-macro runs end once ``ph3`` has risen in the measured period. Sample 1 of ``skew`` at slow_cold took 152 s of ngspice CPU against 212 s, with the same figures to the last digit.

Whole macro started from a ringing hold line
   The model bench started its compared run from the hold line's last value in the locked run. The line rings with the supply by about 6 mV at the package resonance, so that value sat 2 mV below the mean, the compared slope was 1.5% fast and ``model_agreement`` read 35.4 ps at tt. Runs now start from the line's mean over the last period: 11.0 ps. The ``power`` bench starts the whole macro the same way, and its replica runs within 0.5% of the locked slope.

Power measured at the preset slope
   The ``power`` bench started the whole macro with the servo at its preset, which is about 1.5 times the locked slope, so it found 37.5% duty at ``vref`` 1.249 V. It now locks the servo in a run of its own, starts the whole macro from that hold line, and checks that the macro's replica stays within 2% of the locked slope: 37.5% at 0.837 V, 4.12 mW.
