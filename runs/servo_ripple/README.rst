Slope servo ripple
==================

The project's row ``servo_ripple`` holds the ramp slope after lock to within 0.2% of its locked value, the plan's budget of 5 ps of falling edge. The first cut missed it. Each attempt below names the change, the ``servo`` bench run that judged it (``signoff sim signoff/tubquadphase.toml servo --corner tt``, schematic netlists) and the figure. Until attempt 3 the bench measured the replica ramp over 1.2 us from each rail.

Starting point
   Fine pump of minimum sources on a 1.8 pF MIM hold line, coarse pump 32 times larger. CI run of commit 49705ae: 0.54 to 0.72% over the three corners (replica ramp), lock within 0.75 us.

Attempt 1: a fine step four times smaller
   The fine sources were lengthened from L = 1 and 2 um to 4 and 8 um. Ripple at tt rose to 0.87% from the low rail and 0.94% from the high rail. The per-cycle changes of the slope were 0.3 to 0.4%, no smaller than before, and came in runs of four to five cycles in one direction. The step is therefore not set by the pump current. Reverted.

Attempt 2: a hold line four times larger
   The hold capacitor became four 1.8 pF MIM units (7.2 pF) and the coarse pump four times wider, so the coarse step stays 8 mV. Ripple at tt fell to 0.23% on the replica. With lane 0 running on the slope line, which the bench now includes, it read 0.32% on the lane ramp and 0.31% on the replica. Kept. The cycle-to-cycle slope still moved by up to 0.27%, four times the fine step.

Attempt 3: source nodes parked between pulses
   Between pulses the switched source nodes of the pump floated and bled charge into the hold line through their current sources for several cycles, by an amount that depended on how long ago that side had last pumped. A switch now holds each source node at the far rail between pulses. A first try parked them at the bias lines instead and froze the servo from the low rail: with the line at 0 V the down source conducted from vbn into the line and pulled the bias down. Parked at the rails, at tt the ripple was 0.18% from the low rail, and from the high rail the loop was still settling at 1.2 us, because a fine step of 0.08% needs some 50 cycles after the coarse pump stops. Over 2 us from each rail: 0.135% (lane) and 0.153% (replica), lock within 1.10 us. At slow_cold the servo overshot to 0.86 V/ns from the low rail and had not settled at 2 us: the wide coarse sources, with their source nodes now swinging from rail to rail, moved their whole channel charge on every coarse pulse.

Attempt 4: fine nodes parked, coarse nodes free, pump held off in preset
   Only the two fine source nodes are parked; the coarse nodes float as before, since the coarse pump is idle once locked. The operating point also showed the preset loaded by whichever pump the undefined dynamic flip-flops enabled, which with the wider coarse pump put the line at 0.47 V against 0.68 V at lock. The pump window is now gated off while the servo is preset, and the preset current was raised from four to six bias units so that the preset lands on the lock value at tt (``power`` at tt reads 35.3 to 37.7% duty with 37.5% asked, against 31% before). Lock from the high rail takes 1.83 us at slow_cold, so the bench runs 1.2 us from the low rail and 2.5 us from the high rail. Ripple on the lane ramp, worst of both rails: 0.143% at tt, 0.216% at slow_cold, 0.116% at fast_hot (replica 0.151, 0.289 and 0.140%); lock within 0.66, 1.74 and 0.33 us. At slow_cold the slope still wandered by up to +0.22 and -0.16% in cycles of 10 to 11 updates.

Attempt 5: a hold line of 9 pF
   Five MIM units and a coarse pump five fourths wider, on top of attempt 4. Ripple 0.150% at tt and 0.107% at fast_hot, no better than 7.2 pF at tt, while from the low rail at slow_cold the loop had not settled after 1.2 us (0.554 V/ns against 0.52 at lock, closing by 0.05% a cycle). Reverted to attempt 4.

Standing figure
   Attempt 4 stands: 0.216% at slow_cold, from the high rail, over the 0.2% of the row; tt and fast_hot meet it. The row stays on the pending list. At slow_cold the coarse window, four inverter delays wide, hands over some 10% from lock, which a fine step small enough for the ripple closes only slowly; a third, middle step size or a window that narrows with the corner are the next things to try.

Crossings
   ``make crossings`` ran the ``servo`` bench at the four crossings of the ranges (``runs/crossings``). The ripple was 0.143% with ss devices at 1.98 V and -20 C and 0.086% with ff devices and high R and C, within the row, but 0.314% with ff devices at 1.62 V and 105 C and 0.456% with ss devices and low R and C. Lock stayed within 1.29 us. No change to the servo was made for them, so they stand with slow_cold on the pending list.

Final netlists
   After the lane's trim cell and driver and the trim branch of the bias block were changed for the corners (``runs/mismatch``), with the servo itself unchanged, the CI run of commit 6f25bad read 0.168, 0.195 and 0.120% at tt, slow_cold and fast_hot, so the row is met at every corner and left the pending list. The difference at slow_cold, 0.216 to 0.195%, comes from the lane that the bench runs on the slope line; it was not traced further. ``make crossings`` on the same netlists still reads 0.314% with ff devices at 1.62 V and 105 C and 0.456% with ss devices and low R and C. Those two crossings stand on the pending list under their own key.

Attempts at the crossings
-------------------------

The two crossings were run with the ``servo`` bench of ``runs/crossings/crossings.toml`` (``signoff sim ... servo --corner ff_hot_1v62`` and ``ss_low_rc``, nominal, schematic netlists), in a deck that also saves the hold line, the three decisions and the pump nodes. The figures below are the bench's own. Each change was made in the netlist of the pump and the servo, and the schematics are unchanged.

Analysis
   The unchanged servo read 0.314% with ff devices at 1.62 V and 105 C (0.173% from the low rail, 0.314% from the high rail) and 0.456% with ss devices and low R and C (0.223 and 0.456%), as in ``runs/crossings``. At both crossings no coarse decision fires in the last 40 cycles from either rail, so the ripple is the limit cycle of the fine pump. The two fine steps are unequal. A fine up step (the minimum pfet source into the line) lowers the slope by 0.23% at ff_hot_1v62 and by 0.25 to 0.38% at ss_low_rc, and a fine down step raises it by 0.065% and 0.125%. The loop therefore climbs in small steps to the decision point and falls by one or two large steps, so the slope spends most cycles below its mean and the extremes reach the figures above.

   At ss_low_rc the replica and the lane ramp also start about 10 ps early together (5 mV higher 0.7 ns into the ramp) in runs of two to four cycles, their slope reads 0.13 to 0.2% high in those cycles, and the decision follows them. A rerun of attempt 6 below from the high rail alone with ``.options reltol=1e-4`` shows no such runs (the ramp 0.7 ns in stays within 0.8 mV), reads 0.199% against 0.241%, and locks on a slope 1.4% higher (0.4665 against 0.4601 V/ns on the lane). These runs come from the transient's default tolerance and not from the circuit, but the bench judges them. They are not the whole excess (attempt 8).

   The sampling flop adds no memory: in each run it reads 1 whenever the comparator output comes earlier than a fixed time after ``p2``, to within a picosecond. At ss_low_rc the comparator trips some 0.5 ns after the ramp crosses its threshold, and its delay changes by about 14.5 ps for 1% of slope. The coarse window, four inverters loaded by the sampling flops, ends some 205 ps from the lock point, which is 14% of slope there, so the fine pump must close the rest.

   The fine steps do not follow the source current alone. A down source of 4 um in place of 2 um halved the down step at ss_low_rc and left no net step at ff_hot_1v62 (attempt 7).

Attempt 6: a weaker fine up source
   The fine up source was lengthened from L = 1 to 3 um. The up step fell to 0.085% of slope at ss_low_rc, with the down step still 0.127%. ff_hot_1v62 read 0.171% (0.113% from the low rail), lock 0.28 us, and ss_low_rc read 0.260% (0.241% from the high rail), lock 1.06 us. Kept as the base of attempt 8.

Attempt 7: a middle step and halved fine steps
   On top of attempt 6 the fine down source was lengthened from L = 2 to 4 um, and a middle step was added: two more flops sample the comparator two inverters late at ``p2`` and the comparator at ``p2`` two inverters late, and steer a pfet source (W = 1.5 um, L = 1 um) from ``vbp`` and an nfet source (W = 0.84 um, L = 1 um) from ``vbn`` into the line through switches, with free source nodes as in the coarse pump. ss_low_rc read 0.189% with lock 1.52 us, but the middle window ends only some 60 ps inside the coarse one, so from the high rail the approach ran at the fine rate of 0.07% a cycle from 11% of slope on. ff_hot_1v62 read 0.090%, but from the high rail the line settled 1.4% below the lock from the low rail (0.524 against 0.531 V/ns): the down source gave no net step, and the slope crept by 0.002% a cycle on leakage alone. slow_cold read 0.265%, and from the high rail it had not settled after 2.5 us (0.511 against 0.523 V/ns). Reverted.

Attempt 8: balanced fine steps
   On top of attempt 6 the fine down source was lengthened from L = 2 to 3 um, with no middle step. Both fine steps are now 0.08 to 0.10% of slope at ss_low_rc. The figures, worst of both rails:

   .. list-table::
      :header-rows: 1

      * - Condition
        - ``servo_ripple`` (%)
        - ``servo_lock`` (us)
      * - ss_low_rc
        - 0.212 (0.181 from the high rail)
        - 0.86
      * - ff_hot_1v62
        - 0.134
        - 0.93
      * - slow_cold
        - 0.170
        - 2.05
      * - tt
        - 0.104
        - 0.46
      * - fast_hot
        - 0.055
        - 0.42
      * - ss_cold_1v98
        - 0.124
        - 0.95
      * - ff_high_rc
        - 0.072
        - 0.67

   tt, slow_cold and fast_hot ran with ``signoff/tubquadphase.toml``, against 0.168, 0.195 and 0.120% before. At ss_low_rc the runs of early ramps described above still move the slope by 0.2% as they start and end. Run with ``.options reltol=1e-4``, one rail to a deck, the runs vanish and the lane still reads 0.219% from the low rail and 0.226% from the high rail (0.4663 V/ns from both): the slope then moves in a regular limit cycle of three to four fine steps up and three to four down, so the decision lags the slope by two to three cycles and the swing is some 2.5 steps. The source of that lag, in the comparator's recovery or in the bias lines that the pump disturbs, was not found. slow_cold locks from both rails on the same slope (0.520 V/ns), within the 2.5 us that the bench gives the high rail.

   The down step is weak with ff devices: as in attempt 7, a longer down source shrinks its step there far more than its current. From the low rail the coarse pump hands over 1.1% below lock at ff_high_rc, and the fine pump then closes only 0.007% a cycle, so after 1.2 us the lane still reads 0.37% below the lock from the high rail (0.6410 against 0.6434 V/ns). The row does not see this, because the loop is within 1% and moves too slowly for the ripple. With ss devices at 1.98 V the same approach closes 0.02% a cycle. Not adopted, so the product netlists are unchanged.

Cause of the lag
----------------

The lag sits in the sampling flip-flop. ``xsample`` was a TSPC flop with no regenerative stage, and in a bang-bang loop the comparator edge reaches it within a few picoseconds of ``p2`` on every cycle once locked. Its second stage is then only partly discharged, and its third node ``z`` ends at an intermediate level that it holds dynamically into the next cycle. Each marginal sample moves ``z`` a fraction of the way toward the new decision, so ``dec`` integrates the decisions of the last two to three cycles, and at 1.62 V, ss and -20 C it takes intermediate levels (0.28, 0.42 and 0.77 V at the pump window) for whole cycles. The comparator, the sampling instant, the pump window, the bias lines and the hold line were traced in the same run and carry no such memory: the comparator's trip follows the ramp's crossing by 526 to 527 ps in every cycle, ``p2`` reaches the flop within 1 ps, ``vbn`` and ``vbp`` move by under 0.1 mV at lock, and the hold line has no series resistance.

.. figure:: sampler.png

   The sampling flop alone (``signoff sim runs/servo_ripple/servo_ripple.toml sampler --corner ss_low_rc``, schematic, the netlists before the change). A comparator-like edge is held 2.8 ps before ``p2`` after 15 cycles well early and again after 15 cycles well late. With the same input, ``dec`` decays from 1.62 V over eight cycles after the early block, and after the late block it stays at 0 V for four cycles before it creeps up. Both end near 0.2 V with ``z`` at 0.58 V.

.. figure:: lag_before.png

   The servo from the low rail before the change (``signoff sim runs/servo_ripple/servo_ripple.toml trace --corner ss_low_rc``, reltol 1e-4, schematic, netlists of commit db11473), cycles 180 to 229. The slope climbs in down steps for three or four cycles past the decision point, and ``dec`` reaches the rail only in the second or third cycle after the comparator edge has moved. A decision of 1 held for comparator edges up to 33.6 ps after ``p2`` when the previous one was 1, and needed 30 ps or less after a 0, a hysteresis of 3.5 ps or 0.25% of slope.

Numerical part
   With the bench's default tolerance and no step limit, the ramps' start instants wander by up to a few picoseconds from cycle to cycle (the ramp 0.7 ns in moves by 0.45 to 0.57 mV rms at reltol 3e-4 and 0.20 to 0.26 mV at 1e-4, against the locked loop's own 0.05 to 0.07 mV). A step limit of 50 ps removes it at less cost than a tighter reltol. The servo of commit db11473 run with that step limit and its old lengths still reads 0.269% at ss_low_rc (0.282% on the replica), lock 0.84 us, so about 0.19% of the old 0.456% was numerical and the rest was the lag and the unequal fine steps.

Attempt 9: an arbiter ahead of the sampling flop
   Two cross-coupled NAND gates in the pump decide whether ``cmp`` or ``p2`` rose first and are cleared while both are low, so they regenerate within the cycle and keep no state. The TSPC flop samples the arbiter's output at ``p2`` delayed by four inverters, when it has settled. The trace at ss_low_rc from the low rail (reltol 1e-4, 1.2 us) read 0.288% on the replica and 0.294% on the lane, against 0.413 and 0.369% in the same deck before, and the decision followed the comparator in the next cycle. The up step (0.25% of slope) was still twice the down step (0.12%).

Attempt 10: a coarse pump timed by the comparator
   The coarse pump no longer samples the comparator four gates early or late. Its up source runs from ``cmp`` (delayed by two inverters) until the replica latch resets at ``p2``, its down source from ``p2`` until ``cmp`` rises or the next ramp starts, so the coarse charge follows the timing error and shrinks to nothing at the window's edge. The fine up source became L = 2 um. From the high rail the down interval cut the slew from 0.7 to 0.12 us, but the up interval, less the pulse that its gates swallow, left a window of 15 to 19% at ss_low_rc, which the fine steps closed in 100 cycles: 0.214 to 0.257%, lock 0.58 us (ss_low_rc), 0.088 to 0.104%, lock 0.41 us (tt), with reltol 1e-4 and 0.8 us a rail.

Attempt 11: up from the comparator, down from the p2 edge, equal fine steps
   The up interval starts at ``cmp`` itself and the down interval at the ``p2`` edge, which narrows the window to some 3% at ss_low_rc and 2% at slow_cold, where the swallowed pulse sets it. Both fine sources are L = 3 um, which makes the two fine steps 0.12% each at ss_low_rc and 0.03 to 0.09% elsewhere. The coarse pump stays idle at lock everywhere (its switch gates stay within 0.17 V of their rail). This is the servo adopted, with the figures in the table below.

Attempt 12: a capacitor on the threshold line
   The comparator's input pair kicks ``vth`` by 100 to 125 mV during each ramp, and the divider restores it in a few nanoseconds. On top of attempt 11, 0.65 pF to ground and 0.35 pF to ``vdd`` on ``vth`` read 0.128% at tt and 0.212% at slow_cold against 0.148 and 0.199% without them (``servo`` at reltol 3e-4 and 0.6 us a rail). The kick is therefore not a cause, and the capacitors were removed.

Figures of the servo adopted
   ``servo`` bench as it stands (``signoff sim signoff/tubquadphase.toml servo --corner C`` for the corners and ``runs/crossings/crossings.toml`` for the crossings, nominal, schematic netlists). Ripple and lock are the worst of the replica and the lane ramp from both rails. The gap is the difference of the replica's locked slope between the two rails.

   .. list-table::
      :header-rows: 1

      * - Condition
        - ``servo_ripple`` (%)
        - ``servo_lock`` (us)
        - Locked slope, replica and lane (V/ns)
        - Gap between rails (%)
      * - tt
        - 0.046
        - 0.21
        - 0.585, 0.599
        - 0.003
      * - slow_cold
        - 0.063
        - 0.32
        - 0.565, 0.548
        - 0.009
      * - fast_hot
        - 0.064
        - 0.12
        - 0.643, 0.654
        - 0.009
      * - ss_low_rc
        - 0.113
        - 0.36
        - 0.514, 0.501
        - 0.004
      * - ff_hot_1v62
        - 0.072
        - 0.09
        - 0.550, 0.573
        - 0.013
      * - ss_cold_1v98
        - 0.043
        - 0.34
        - 0.657, 0.661
        - 0.007
      * - ff_high_rc
        - 0.030
        - 0.27
        - 0.645, 0.657
        - 0.005

   The two fine steps stay alive everywhere. With ff devices and high R and C the down step is a quarter of the up step (0.013 against 0.049% of slope), so the limit cycle is one step up and three to four down, and both rails lock on 0.6448 V/ns. The arbiter decides some 30 to 45 ps earlier than the old flop, so the servo locks on a higher slope than before: 0.514 against 0.482 V/ns on the replica at ss_low_rc, both with the 50 ps step limit.

   .. figure:: lag_after.png

      The trace deck of the second figure on the servo adopted (reltol 1e-4, schematic). The decision changes in the cycle after the comparator edge crosses ``p2``, and the slope moves by one fine step a cycle. In four of the 50 cycles ``dec`` is still between the rails at the pump window, where the arbiter resolved late, and the pump then moves the line by part of a step.

Bench time
----------

The bench locks from each rail in its own transient of 0.6 us (120 cycles) with a 50 ps step limit, in place of 1.2 and 2.5 us at reltol 1e-3. Times are ``time`` figures of single-threaded ``signoff sim`` runs on this machine, shared with other runs.

.. list-table::
   :header-rows: 1

   * - Condition
     - Before (CPU min)
     - After (CPU min)
   * - tt
     - 9.9 (CI run of commit 229229b, a third of 29.6)
     - 3.2
   * - slow_cold
     - 9.9 (as above)
     - 2.9
   * - fast_hot
     - 9.9 (as above)
     - 3.1
   * - ss_low_rc
     - 8.7
     - 3.0

The three corners of CI take 9.2 CPU minutes against 29.6. The before figures of the corners were not measured again on this machine. A tighter reltol with the old step control costs more and reads worse: at tt, 4.7 minutes and 0.148% at reltol 3e-4, and 7.8 minutes and 0.114% at 1e-4.
