Trim range at low R and C
=========================

The trim cell is a current-starved inverter. The input device discharges a MIM-loaded node through a tail that a base device and a 5-bit DAC of unit devices sink, and the restoring inverter drives the lane's latch. Base and units take their gate voltage, ``vbtrim``, from the V/R reference of the bias block, which forces a voltage across a poly resistor and mirrors that current into ten diode units. The specification's ``trim_range`` asks that the range cover the 99.9th percentile of the four-lane spread, and ``trim_step`` that no step between adjacent codes exceed 2.5 ps. The first cut forced a fifth of the supply, and both rows were met at the three corners. With ss devices and low R and C at 1.62 V and -20 C (crossing ``ss_low_rc``) its range was 7.1 to 8.6 ps over five samples, against about 13 ps of spread estimated there (Mismatch campaign, section Findings), while with ff devices and high R and C at 1.98 V and 105 C (``ff_high_rc``) the largest step was already 2.00 ps.

The reference now forces a quarter of the supply less the drop of a low-threshold PMOS diode (attempt 5), and the range covers the spread at every corner and crossing with every step within 2.5 ps (section Standing figure).

Attempts 1 to 4 were made in a copy of the tree by editing the netlist of the changed cell in ``build/netlist``, and no schematic was changed. Each was judged from inside its copy with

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
   The ``trim_step`` deck got each code's operating point afresh, and the lane's latch, whose reset input was tied low, landed set at some codes and reset at others (codes 2, 29 and 30 set at ``ff_high_rc``, nominal). A code that starts set reads 0.5 to 0.7 ps later, which makes one step short and the next long. Nominally at ``ff_high_rc`` the largest step is 2.03 ps as the bench ran and 1.48 ps with the latch started reset (``.ic v(q)=0 v(qb)={vdd}`` in a copy of the deck), and over the five samples 2.00 ps and 1.42 to 1.58 ps. In the lane the comparator resets the latch before every rising edge, so the reset state is the one that operates. All but one of the steps over 2.5 ps in attempts 1 to 4 are such pairs. The deck now resets the latch itself (section The trim_step bench).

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

Attempt 5: attempt 4 in the schematic, with the benches mended
   The reference of attempt 4 is drawn in ``cells/tqp_bias.sch``: a low-threshold PMOS diode (W = 20 um, L = 1 um) from the supply tops a divider of four equal units with the tap one unit up, so the amplifier forces (vdd - |Vgs|) / 4 across the sense resistor. The trim cell is unchanged. The ``trim_step`` deck now resets the latch as the lane does, and the ``startup`` deck judges the trim current against its quasi-static value (sections below). ``bias_loop`` reads a trim unit current of 1.76 uA at tt, 1.18 uA at slow_cold and 2.53 uA at fast_hot (was 1.99, 1.59 and 2.45 uA), and 1.54 uA at ``ss_low_rc`` (was 2.12). The figures below are from the schematic netlists with this reference, over the five CI samples that these netlists draw wherever a bench draws samples.

   .. list-table::
      :header-rows: 1

      * - Condition
        - Range (ps)
        - Largest step (ps)
        - Nominal range (ps)
        - Phase margin (deg)
        - Start-up (us)
      * - tt
        - 27.58 to 31.37
        - 1.35
        - 29.54
        - 65.2
        - 1.17
      * - slow_cold
        - 41.22 to 49.31
        - 2.04
        - 45.14
        - 69.2
        - 1.93
      * - fast_hot
        - 15.72 to 17.47
        - 0.84
        - 16.65
        - 62.6
        - 1.03
      * - ``ss_low_rc``
        - 18.18 to 22.46
        - 0.96
        - 20.31
        - 63.2
        - 1.92
      * - ``ff_hot_1v62``
        - 17.20 to 19.97
        - 1.00
        - 18.60
        - 70.8
        - 1.24
      * - ``ss_cold_1v98``
        - 30.59 to 34.36
        - 1.38
        - 32.45
        - 67.6
        - 1.16
      * - ``ff_high_rc``
        - 30.69 to 33.73
        - 1.45
        - 32.24
        - 67.5
        - 1.23

   Range and step come from ``signoff sim signoff/tubquadphase.toml trim_step startup bias_loop --samples 5 -j 3`` at the corners and from ``python3 runs/crossings/crossings.py -j 3 trim_step startup bias_loop`` at the crossings, the nominal range from ``make tables``, and the phase margin and start-up are nominal. Over 30 samples at ``ss_low_rc`` (``runs/mismatch``) the lane sigma is 2.44 ps, so the 99.9th percentile of the spread is 13.0 ps against the nominal range of 20.31 ps, and the largest step is 1.02 ps. ``make tables`` was run again, and ``signoff sim signoff/tubquadphase.toml skew drift jitter power --samples 5 -j 3`` ran at the corners of each row (power at tt only), extracted core and schematic lanes:

   .. list-table::
      :header-rows: 1

      * - Row
        - tt
        - slow_cold
        - fast_hot
        - First cut, three corners (CI)
      * - ``skew_trimmed`` (ps)
        - 0.69
        - 0.85
        - 0.42
        - 0.43 to 0.62
      * - ``trim_range`` margin (ps)
        - 23.45
        - 33.70
        - 13.32
        - 15.0 to 19.0
      * - ``skew_drift`` (ps)
        - 2.97
        - 4.02
        - 3.18
        - 1.50 to 2.06
      * - ``jitter`` (fs)
        - 120.7
        - 193.1
        - 128.7
        - 114 to 175
      * - ``power`` (mW)
        - 4.18
        - –
        - –
        - 4.18

   Skew and drift are the worst of five samples, jitter and power nominal. Drift is higher than before because the trim delay now follows supply and temperature through the diode: the range at slow_cold is 45.1 ps at -20 C and 1.62 V against 30.6 ps with the same process at 1.8 V and 27 C (23.0 and 21.4 ps with the first cut), so the delay between the codes found at the trim condition grows more away from it. The widest sample at slow_cold (11.44 ps untrimmed) drifts by 4.02 ps against the limit of 10 ps. Jitter at slow_cold rose from 166 to 193 fs, because the trim stage starves on less current there (its starved node's share is 125 fs), and is under the stretch goal of 200 fs by 7 fs. Kept.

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

With attempt 5, ``skew`` and ``trim_step`` ran over 30 samples at ``ss_low_rc`` itself, from the crossing's own trim table (Mismatch campaign, ``python3 runs/mismatch/mismatch.py --corner ss_low_rc -j 3``). The lane sigma is 2.44 ps and the 99.9th percentile of the spread 13.0 ps, with stage sigmas of 0.96 ps (core), 1.51 ps (trim), 1.14 ps (latch) and 0.90 ps (driver). The pair deck's 15.3 ps for attempt 4 was pessimistic: its trim sigma of 2.05 ps is above the 1.51 ps that the lanes show, and its other stages were slow_cold's. The widest sample spreads its lanes by 10.25 ps and keeps 10.06 ps of margin, and no trimmed skew exceeds 0.44 ps.

The startup bench
-----------------

The ``bias_startup`` row is the time from the supply reaching 90% to the bias current settling within 2%. The bench read the trim current as a conductance, current over supply, which is steady only while the current is proportional to the supply. The current of attempt 4 goes as (vdd - |Vgs|) / 4, about 1.7 times faster than the supply at ``ss_low_rc``, so on the 100 us ramp the conductance kept moving until the ramp ended and read 5.6 to 7.8 us.

The deck now judges the trim current against its quasi-static value at the supply of each instant. After the transient it sweeps each rig's supply in DC from the full supply down to 84% in steps of 2%, interpolates that curve linearly at each transient point's ``vl``, and counts a point as unsettled when the current is more than 2% away from it, when ``vl`` lies below the sweep, or when the quasi-static current is under 0.5 uA. The constant-gm currents are judged against their final values as before, and the raw trim settle stays printed (``trim_raw_settle_us``). For a current proportional to the supply the two readings are the same, which is why the new one is no easier on the first-cut reference. It also fails a reference that has not started, which the conductance reading did not on every ramp. Steps of 0.5%, 1% and 2% gave the same figures at tt; the 2% grid keeps the bench at about 18 s of CPU against 12 s before.

.. list-table::
   :header-rows: 1

   * - Reference and reading
     - tt
     - slow_cold
     - fast_hot
     - ``ss_low_rc``
     - ``ff_hot_1v62``
     - ``ss_cold_1v98``
     - ``ff_high_rc``
   * - first cut, conductance
     - 1.131
     - 1.753
     - 1.021
     - 1.920
     - 1.244
     - 1.108
     - 1.248
   * - first cut, quasi-static
     - 1.131
     - 1.753
     - 1.021
     - 1.920
     - 1.244
     - 1.108
     - 1.248
   * - present, quasi-static
     - 1.169
     - 1.927
     - 1.031
     - 1.920
     - 1.237
     - 1.161
     - 1.227

Figures are ``bias_settle_us`` in us, nominal, from ``signoff sim runs/crossings/crossings.toml startup`` at each condition. Every ramp of every condition read the same in both readings of the first cut, to the last printed digit. With the start-up devices that pull ``pgate`` and preset ``vbtrim`` removed from a copy of the first-cut netlist, the quasi-static reading gives 129.1, 121.0 and 40.0 us after the 1, 10 and 100 us ramps at tt, slow_cold and ``ss_low_rc``, the whole time after the 90% point, while the conductance reading gave 0.30 and 1.00 us after the 1 and 10 us ramps at ``ss_low_rc`` and failed the row there only through the 100 us ramp (10.01 us), because a current that never started is steady too. The short tests of the reading run the deck on stand-ins for the bias block with known answers (``tests/test_startup_reading.py``).

The start-up circuit itself is not slow at any condition. After the 1 us and 10 us ramps every current settles within 1.93 us (slow_cold, 1 us ramp, the trim current). With ss devices and low R and C the 100 us ramp reads 1.92 us with both references, set by the constant-gm ``vbp`` current: a DC sweep of the rig puts that current within 2% of its value at 1.62 V only above about 1.5 V, which the ramp passes 1.9 us after its 90% point, so this is supply dependence at the bottom of the range and not a slow start.

The trim_step bench
-------------------

The deck now holds the latch's reset input high through the operating point and releases it through a kit buffer and the comparator's 15 um of wire between 0.05 and 0.13 ns, before the input edge at 0.3 ns, as the comparator leaves it in the lane. The latch is therefore reset at every code, and the deck prints an error when ``q`` is not low at the input edge. Nominally at ``ff_high_rc`` on the first-cut reference, codes 2 and 30 read 0.70 and 0.58 ps earlier than before and every other code about 0.10 ps earlier, so the largest step fell from 2.03 to 1.48 ps and the range from 34.83 to 34.78 ps. At tt the largest step fell from 1.17 to 0.99 ps and the range from 23.25 to 23.21 ps. The release rings the supply's 1 nH against the decoupling by about 0.5 mV at the edge, which moves every code alike: with the input edge at 0.8 ns instead of 0.3 ns every code read 0.14 to 0.22 ps later, the range 0.08 ps wider and the largest step within 0.003 ps.

The deck also costs half the CPU. Codes are set on the bit sources by ``alter`` instead of ``alterparam`` and ``reset``, each code's transient ends 50 ps after the previous code's output edge instead of at 1.5 ns (code 0 runs to 1.3 ns), and the input edge comes at 0.3 ns instead of 0.5 ns. Nominal runs took 64 to 70 s of CPU with the old deck and 33 to 36 s with the new one at tt and ``ff_high_rc``, and the 35 runs of attempt 5 took 40 s each on average with the machine shared. The 2 ps time step and reltol 1e-5 are unchanged, and ending the transient early moved no code by more than 0.001 ps. With the present reference at tt, nominal, the deck at reltol 1e-6 (``signoff sim signoff/tubquadphase.toml trim_step --corner tt --samples 0 --at reltol=1e-6``, the comparison that ``make accuracy`` makes) moved no code by more than 0.002 ps against reltol 1e-5, within its 0.1 ps bound. ``make accuracy`` itself, which also reruns ``skew``, was not run again.

Standing figure
---------------

Attempt 5 is adopted. Its nominal range covers the 99.9th percentile of the four-lane spread at ``ss_low_rc`` with 7.3 ps to spare over 30 samples there, and every step is within 2.04 ps at the three corners and the four crossings over five samples each. At the other conditions the spread is estimated as the Mismatch campaign did before, from the 30-sample stage sigmas of the corner that shares the devices and temperature, with the trim stage scaled by the cell's nominal delay at code 16. Those sigmas were measured with the first-cut reference. Scaled the same way, slow_cold's sigmas give 13.6 ps at ``ss_low_rc`` against the 13.0 ps measured there.

.. list-table::
   :header-rows: 1

   * - Condition
     - Nominal range (ps)
     - Stage sigmas from
     - Estimated 99.9% spread (ps)
     - Range less spread (ps)
   * - tt
     - 29.54
     - tt
     - 8.0
     - 21.5
   * - slow_cold
     - 45.14
     - slow_cold
     - 15.4
     - 29.7
   * - fast_hot
     - 16.65
     - fast_hot
     - 4.6
     - 12.0
   * - ``ss_low_rc``
     - 20.31
     - measured over 30 samples
     - 13.0
     - 7.3
   * - ``ff_hot_1v62``
     - 18.60
     - fast_hot
     - 5.3
     - 13.3
   * - ``ss_cold_1v98``
     - 32.45
     - slow_cold
     - 12.5
     - 20.0
   * - ``ff_high_rc``
     - 32.24
     - fast_hot
     - 5.0
     - 27.2

The core, latch and driver sigmas are taken unscaled. That overstates them at ``ss_cold_1v98``, which runs at 1.98 V against slow_cold's 1.62 V, and understates them at ``ff_hot_1v62``, which runs at 1.62 V against fast_hot's 1.98 V. The 13.3 ps of margin there covers them doubling.

Sizing the trim cell alone did not reach the crossing with margin, because the range goes as about the inverse cube of the reference current and the ss and ff conditions sit at either end of that curve. Moving current from the ss conditions to the ff ones in the reference brought the crossing within reach, and it moves the trim delay with supply and temperature more than before (``drift``). The corner rows of the Mismatch campaign's 30-sample record still come from the first-cut reference, and ``make mismatch`` has not been run again at the corners.
