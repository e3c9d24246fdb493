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
