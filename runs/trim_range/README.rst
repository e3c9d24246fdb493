Trim range at low R and C
=========================

The trim cell is a current-starved inverter. The input device discharges a MIM-loaded node through a tail that a base device and a 5-bit DAC of unit devices sink, and the restoring inverter drives the lane's latch. Base and units take their gate voltage, ``vbtrim``, from the V/R reference of the bias block, which forces a fifth of the supply across a poly resistor and mirrors that current into ten diode units. The specification's ``trim_range`` asks that the range cover the 99.9th percentile of the four-lane spread, and ``trim_step`` that no step between adjacent codes exceed 2.5 ps. Both are met at the three corners. With ss devices and low R and C at 1.62 V and -20 C (crossing ``ss_low_rc``) the range was 7.1 to 8.6 ps over five samples, against about 13 ps of spread estimated there (Mismatch campaign, section Findings), while with ff devices and high R and C at 1.98 V and 105 C (``ff_high_rc``) the largest step was already 2.00 ps.

Every attempt was made in a copy of the tree by editing the netlist of the changed cell in ``build/netlist``, and no schematic was changed. Each was judged from inside its copy with

::

   signoff sim runs/crossings/crossings.toml trim_step --corner ss_low_rc --samples 5 -j 1
   signoff sim runs/crossings/crossings.toml trim_step --corner ff_high_rc --samples 5 -j 1
   signoff sim runs/crossings/crossings.toml trim_step --corner ss_cold_1v98 --samples 5 -j 1
   signoff sim signoff/tubquadphase.toml trim_step --corner tt,slow_cold,fast_hot --samples 5 -j 1

and the run folders' ``cells.spice`` were checked for the changed devices. Figures are the least and largest over CI's five samples, on schematic netlists. Figures marked nominal come from the bench's own deck run by ngspice without mismatch at the named condition.

Analysis
--------

R and C apart
   With the bench's deck at ss devices, 1.62 V and -20 C, codes 0 and 31 only, the nominal range was 7.98 ps with low R and low C, 18.55 ps with high R and low C, 10.38 ps with low R and high C and 23.0 ps with both high (slow_cold). R moves the range 2.3 times and C 1.3 times, where R times C moves by about 1.7.

The reference follows R as designed
   The operating point puts 8.38 uA through the sense resistor at slow_cold and 11.18 uA at ``ss_low_rc`` (1.334 times), and ``vbtrim`` at 0.849 and 0.886 V. The amplifier holds the sense node within 1.5 mV of the tap, its pass device has 0.25 V across it against a saturation voltage of 0.05 V, and the output mirror 0.73 V against 0.33 V. The reference has headroom at low R and delivers V/R. The range falls 2.3 times for a current 1.33 times larger, so it goes roughly as the current to the power -3, not -1.

The cell leaves the starved regime at low R
   In a transient at code 0 the tail node peaks at 0.20 V at ``ss_low_rc`` against 0.33 V at slow_cold, so the base device (W = 40 um, L = 0.3 um, saturation voltage about 0.14 V) is barely saturated through the fall, and the starved node falls about as fast as the input device lets it, whose gate rises over some 150 ps. The range measured where the starved node crosses half supply is 3.2 ps against 7.8 ps at slow_cold. The restoring inverter, which turns the slope of that node into delay, adds 4.8 and 15.2 ps. With a stiff tail the DAC current moves the tail voltage and so the input device's drive only a little, and a larger reference current makes the tail stiffer still.

The bench's latch starts in either state
   The ``trim_step`` deck gets each code's operating point afresh, and the lane's latch, whose reset input is tied low, lands set at some codes and reset at others (codes 2, 29 and 30 set at ``ff_high_rc``, nominal). A code that starts set reads 0.5 to 0.7 ps later, which makes one step short and the next long. Nominally at ``ff_high_rc`` the largest step is 2.03 ps as the bench runs and 1.48 ps with the latch started reset (``.ic v(q)=0 v(qb)={vdd}`` in a copy of the deck), and over the five samples 2.00 ps and 1.42 to 1.58 ps. In the lane the comparator resets the latch before every rising edge, so the reset state is the one that operates. All but one of the steps over 2.5 ps in the attempts below are such pairs.

Screening
---------

Candidates were first compared nominally with the latch started reset. The figure of merit is the range at ``ss_low_rc`` over the largest step at ``ff_high_rc``. Attempts 1 to 3 are rows of this table.

.. list-table::
   :header-rows: 1

   * - Input device W (um)
     - Base W (um)
     - MIM (um)
     - Range at ss_low_rc (ps)
     - Largest step at ff_high_rc (ps)
     - Merit
     - Delay at code 16, ss_low_rc (ps)
   * - 8
     - 40
     - 3.3
     - 7.82
     - 1.48
     - 5.3
     - 174.6
   * - 16
     - 40
     - 3.3
     - 10.76
     - 1.71
     - 6.3
     - 181.3
   * - 24
     - 40
     - 3.3
     - 12.33
     - 1.91
     - 6.5
     - 193.0
   * - 8
     - 30
     - 3.3
     - 17.23
     - 2.34
     - 7.4
     - 190.8
   * - 16
     - 30
     - 3.3
     - 22.72
     - 2.61
     - 8.7
     - 202.5
   * - 16
     - 30
     - 2.7
     - 18.70
     - 2.46
     - 7.6
     - 188.0
   * - 16
     - 30
     - 2.2
     - 15.88
     - 2.32
     - 6.8
     - 178.2
   * - 16
     - 33
     - 3.3
     - 17.40
     - 2.24
     - 7.8
     - 193.6
   * - 16
     - 35
     - 3.3
     - 15.41
     - 2.08
     - 7.4
     - 190.0
   * - 24
     - 35
     - 3.3
     - 17.76
     - 2.30
     - 7.7
     - 203.3
   * - 16
     - 34
     - 3.8
     - 18.93
     - 2.24
     - 8.5
     - 203.6
   * - 16
     - 38
     - 3.8
     - 15.17
     - 1.99
     - 7.6
     - 196.3

A weaker tail and a stronger input device both keep the cell starved at low R and raise the merit, at the cost of delay. A smaller MIM lowers the merit, because the steps become less even (first step 2.05 times the last with a 2.2 um MIM, 1.61 times with 3.3 um). Within these sizes the merit stays under 9, which at a largest step of about 2 ps leaves the range at ``ss_low_rc`` near 15 ps.

Attempts
--------

Attempt 1: a wider input device
   The input device went from W = 8 um (two fingers) to 16 um (four). ``ss_low_rc``: range 9.52 to 11.78 ps, largest step 0.67 ps. ``ff_high_rc``: range 40.5 to 44.6 ps, largest step 1.63 to 2.51 ps, the largest a latch pair (1.81 ps without it). The range is short of 13 ps. Not kept.

Attempt 2: a narrower base device
   The base device went from W = 40 um (eight fingers) to 30 um (six) at L = 0.3 um. ``ss_low_rc``: range 15.36 to 18.76 ps, largest step 0.92 ps. ``ff_high_rc``: range 53.2 to 58.7 ps, largest step 2.23 to 3.02 ps. Three samples are over 2.5 ps, two of them latch pairs and one (2.52 ps) not. Not kept.

Attempt 3: wider input, narrower base, larger MIM
   Input device W = 16 um (four fingers), base W = 38 um (eight fingers, L = 0.3 um), MIM 3.8 by 3.8 um. ``ss_low_rc``: range 13.88 to 16.70 ps, largest step 0.86 ps. ``ff_high_rc``: range 49.3 to 54.2 ps, largest step 1.90 to 2.82 ps, two samples over 2.5 ps, both latch pairs, and 1.90 to 2.15 ps with the latch started reset. ``ss_cold_1v98``: range 32.2 to 35.9 ps, step 1.72 ps. tt: range 33.8 to 37.9 ps, step 1.83 ps. slow_cold: range 34.0 to 40.2 ps, step 1.68 ps. fast_hot: range 28.1 to 30.7 ps, step 1.85 ps. The delay at code 16 at ``ss_low_rc`` rose from 173 to 176 ps to 193 to 199 ps. Not kept: it misses ``trim_step`` at ``ff_high_rc`` with the bench as it stands, and its range covers the spread estimated below by only 0.4 ps.

Attempt 4: a reference voltage taken below a diode drop
   The trim cell is unchanged. In the V/R reference the top of the tap divider is no longer the supply but the drain of a diode-connected low-threshold PMOS (W = 20 um, L = 1 um, one finger) from the supply, and the divider is three units above the tap and one below (one of the five units removed), so the forced voltage is a quarter of the supply less about 0.68 V at -20 C with ss devices and 0.32 V at 105 C with ff devices. The reference remains a voltage across a resistor. That voltage now falls with the threshold, so the current is 8.10 uA at ``ss_low_rc`` (was 11.18), 6.18 uA at slow_cold (8.38), 9.81 uA at ``ff_high_rc`` (9.34) and 12.9 uA at fast_hot (12.5). The conditions with ss devices at -20 C, where a stiff tail shrank the range, get less current, and those with ff devices at 105 C a little more. ``ss_low_rc``: range 18.16 to 22.60 ps, largest step 1.09 ps. ``ff_high_rc``: range 30.8 to 33.5 ps, largest step 1.33 to 2.01 ps (2.01 ps is a latch pair, the others at most 1.58 ps). ``ss_cold_1v98``: range 30.9 to 34.4 ps, step 1.42 ps. tt: range 27.6 to 31.4 ps, step 1.52 ps. slow_cold: range 41.2 to 49.3 ps, step 1.93 to 2.23 ps. fast_hot: range 15.8 to 17.5 ps, step 1.06 ps. The remaining crossing, ff devices and low R and C at 1.62 V and 105 C: range 17.3 to 20.3 ps, step 1.38 ps (was 1.37 ps). ``bias_loop`` at the three corners, ``ss_low_rc`` and ``ff_high_rc``: phase margin 62.6 to 69.2 degrees. ``startup`` at the same five conditions settles within 1.93 us after the 1 us and 10 us supply ramps, but reads 5.64 us at tt, 7.78 us at slow_cold and 7.62 us at ``ss_low_rc`` after the 100 us ramp, against the specification's 5 us. The bench reads the reference current as a conductance, current over supply, which stays constant only while the current is proportional to the supply, and with this reference it keeps changing until the ramp ends. The bench would have to divide by the forced voltage instead before the row can judge this reference. Kept in its copy.

Spread at ss_low_rc
-------------------

A pair deck (two trim cells at code 16 on one ``vbtrim`` line with two idle cells, each driven through its own buffer and wire, latches started reset) gives the cell's own sigma as that of the delay difference over the square root of 2, without the reference that all lanes share. Twenty samples at ``ss_low_rc`` each:

.. list-table::
   :header-rows: 1

   * - Cell
     - Own sigma (ps)
     - Delay sigma with the shared reference (ps)
     - Mean delay (ps)
     - Lane sigma (ps)
     - 99.9% spread (ps)
     - Least range over five samples (ps)
   * - first cut
     - 1.40
     - 1.42
     - 175.4
     - 2.45
     - 13.1
     - 7.12
   * - attempt 3
     - 1.54
     - 1.83
     - 197.1
     - 2.53
     - 13.5
     - 13.88
   * - attempt 4
     - 2.05
     - 3.54
     - 198.0
     - 2.87
     - 15.3
     - 18.16

The lane sigma takes the core, latch and driver sigmas of slow_cold over 30 samples (1.07, 1.22 and 1.19 ps) with the trim cell's own sigma from this table. For the first cut this gives the same 13 ps as the scaled estimate of the Mismatch campaign (1.40 ps measured against 1.41 ps scaled). Twenty samples bound a sigma to about 16%. The larger shared sigma of attempt 4 comes from the new PMOS diode and moves all four lanes together.

Standing figure
---------------

Attempt 4 meets ``trim_step`` at ``ss_low_rc``, ``ff_high_rc``, ``ss_cold_1v98`` and the three corners with the bench as it stands, and its range at ``ss_low_rc``, 18.16 ps at the least, covers the estimated 15.3 ps with 2.9 ps to spare. Its largest step at slow_cold, 2.23 ps, is over the 2.2 ps aimed at and under the limit. Sizing the trim cell alone did not reach the crossing with margin, because the range goes as about the inverse cube of the reference current and the ss and ff conditions sit at either end of that curve. Attempt 3 shows that sizing for a starved cell gets the range there, but its largest step at ``ff_high_rc`` passes 2.5 ps with the bench as it stands, and its wider spread eats most of the gain. Moving current from the ss conditions to the ff ones in the reference is what brings the crossing within reach. Before it can be adopted, the ``startup`` bench must read the reference current against the forced voltage, and the trim tables, ``skew``, ``drift`` (the current now follows supply and temperature through the diode), ``jitter`` and ``power`` must be run again. None of these has been run with it. Neither change is in the product netlists.
