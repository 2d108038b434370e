VTC design review
=================

The VTC is designed to the plan (Pulden architecture). Two rounds of review
examined that plan before any part beyond the current-source pair was built.
The first round worked ordinary conversions, limits, mode changes and budgets
through the plan, gave nine findings and changed the plan for each. The second
round was filed as a list of three cases with nothing simulated, with the note
that the design may have moved on and a case may be wrong. The arithmetic of
each case was recomputed against the plan as written, every case held, and all
three are entered below.

Every figure here is taken from the review's arithmetic or from the plan. The
rows marked "Check" give what was recomputed for the second round. No bench has
run yet, so no figure comes from a simulation.

Status
------

Only the current-source pair cell ``vtc_isrc`` is built so far. It holds the
reference and ramp PMOS with rppd degeneration, placed as common-centroid ABBA
with dummies inside an ntap guard ring, with its netlist, layout and LEF. Its
DRC, LVS, extraction and LEF checks pass in ``signoff run signoff/vtc.toml``,
whose verdict stays SIGNOFF OPEN while the rest of the block is open.

The benches, the noise overlay, the startup bench, the logic, the comparator,
the divider and the amplifier do not exist yet. Every test below that needs
them is not built yet and stands open in the pending list of the sign-off
(``signoff/pending``), under a ``vtc:`` key for benches and rows and under a
``fault:`` key for faults.

First review
------------

1. Divider cannot settle in the start-up budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - At Cs = 0.5 pF one rppd unit is 1.73 Mohm with about 0.32 pF of body
       capacitance. A VDD/2 divider of two full units has a time constant of
       0.27 to 0.31 us and needs 1.7 to 2.2 us to reach 0.1%. At START
       (0.70 us) the current is 6 to 11% low, the first conversion is invalid,
       and the first valid edge comes near 3.3 us against the 2.0 us startup
       row.
   * - Severity
     - High
   * - Fix
     - The divider is two short matched legs of about R/8 that draw about 4 uA
       and settle in a few nanoseconds. The gate line has no decoupling with a
       time constant above 80 ns. The divider RC and the gate-line slew are part
       of the start-up budget and of the prediction (the plan, sections Ramp
       current and reference, and Enable and start-up).
   * - Covered by
     - ``benches/startup.sp`` (startup row) and startup_prediction at six
       corners. ``benches/supply.sp`` judges the 4 uA that the short legs add.
   * - Status
     - Not built yet, open in ``signoff/pending``.

2. One noise overlay for six corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - Densities fitted once at 85 C overstate the variance 1.31 times at the
       0 C corners, and the switch resistance varies by up to 25% between
       corners. noise_hold then fails at 0 C with no fault planted, and the
       noise row is judged too kindly at ss 85 C.
   * - Severity
     - High
   * - Fix
     - noise and noise_hold are command benches. At each corner they run
       ``.noise`` on the extracted netlist, write that corner's overlay and then
       run the transients (the plan, section Noise in transient simulation).
   * - Covered by
     - The noise_hold command bench at six corners, and a unit test in
       ``tests/`` that two corners give different overlays.
   * - Status
     - Not built yet, open in ``signoff/pending``.

3. Comparator balanced before START
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - With the comparator on the drain and gate of MN1, the diode switch
       shorts its inputs until START. A 50 mV input crosses 58 ns after START at
       ff 0 C. A comparator that spends its 50 ns delay budget in one pole
       reports that crossing 12 to 18 ns (11 to 16 LSB) early, and endpoint INL
       reaches 4.5 to 9.6 LSB. In the noise bench a balanced, noisy comparator
       can fire before the ramp.
   * - Severity
     - High
   * - Fix
     - The comparator compares the Cs top plate with the gate node and holds
       +Vin of overdrive from the level shift on. OUT is armed by START. The
       slowest time constant of the comparator is 10 ns or less at ff 0 C.
       Case 1 below adds the rule that removes the arming again.
   * - Covered by
     - ``benches/transfer.sp`` (inl row) with its edge check at 0 V and 5 mV.
   * - Status
     - Not built yet, open in ``signoff/pending``.

4. CI time with noise faults
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - The quarter-capacitor and factor-of-two faults each run the noise bench
       again, and that bench holds over 70% of the bench time. With 200
       realisations at six corners and at least 1,600 time points each, the
       three noise passes add at least 35 minutes to the planned 10, and the
       run goes past 60 minutes.
   * - Severity
     - High
   * - Fix
     - The time of one overlay conversion is measured on the first extracted
       netlist, and the realisations of a corner run back to back in one
       transient. The count (200, or 100 at 7% standard error) and the CI split
       are set from that time, so that three noise passes and one
       re-extraction fit in 45 minutes on 2 cores.
   * - Covered by
     - The recorded run time of the CI script (``.ci/run``) on a 2-core
       machine, taken once the noise bench exists.
   * - Status
     - Not built yet, open in ``signoff/pending``. No time can be recorded
       before the noise bench runs.

5. Edge-noise arithmetic
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - Cs was sized for 200 uV with 130 uV left to the comparator, but
       sqrt(200^2 + 130^2) = 238.5 uV is above the plan's own 230 uV target.
       At ff 85 C the best-case MIM is 10% low, which raises sigma to 211 uV
       and edge noise to 248 uV, only 12% inside the row and within three
       standard errors of it.
   * - Severity
     - Medium
   * - Fix
     - Cs is sized for 190 uV at the worst corner (ff 85 C, MIM 10% low). The
       comparator share is 125 uV and the edge target is 227 uV.
   * - Covered by
     - The noise command bench (noise and edge_noise rows) at six corners, and
       a unit test in ``tests/`` that checks the sizing arithmetic against a
       worked example. The edge_noise row holds the comparator share only once
       case 2 is fixed.
   * - Status
     - Not built yet, open in ``signoff/pending``.

6. Noise prediction against unmodelled noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - The prediction used the white density alone, while the overlay also
       injects 1/f noise. With the slope variance 40% above the prediction,
       the noise_prediction row fails in about 10% of CI runs with no fault,
       and the factor-of-two fault escapes in 18%.
   * - Severity
     - Medium
   * - Fix
     - The prediction integrates the white and 1/f densities that the overlay
       injects at that corner. The thesis bound serves the sizing only. The
       slope term is the spread of the change from START to the end of the
       slope, and the fault patch doubles the variance of that term.
   * - Covered by
     - noise_prediction from the noise command bench at six corners, the
       factor-of-two ``[[fault]]`` entry of the sign-off configuration, and a
       unit test in ``tests/`` that 41% exceeds 25% plus three standard
       errors.
   * - Status
     - Not built yet, open in ``signoff/pending``.

7. Start-up prediction blind to the settling model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - With START fixed at 0.70 us, prediction and simulation both come to
       START plus ramp plus comparator delay whenever the first conversion is
       valid. A settling model that is off by a factor of two then shows 0%
       error.
   * - Severity
     - Medium
   * - Fix
     - The plan let the startup bench search for the earliest START with a
       valid first conversion and compared that time with Pulden's settling
       time. Case 3 shows that this time is not a settling time, and its fix
       replaces the comparison. The search stays as a separate printed figure.
   * - Covered by
     - settling_us of ``benches/startup.sp`` and startup_prediction at six
       corners, as changed by case 3.
   * - Status
     - Not built yet, open in ``signoff/pending``.

8. Resistor area
~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - At Cs = 0.5 pF four full rppd units (reference, ramp and two divider
       legs) take about 9,000 um2, or 11,300 um2 with end dummies, against an
       8,000 um2 budget line. The block then comes to 19,300 of its
       20,000 um2.
   * - Severity
     - Medium
   * - Fix
     - The divider legs are short (finding 1), the dummies of the resistor
       pair are short end segments, and Pulden reports the rppd area beside
       Cs.
   * - Covered by
     - The area row.
   * - Status
     - ``vtc_isrc`` reports its rppd area in ``build/vtc_isrc/sizing.json``:
       4,965 um2 for both units with their end dummies at Cs = 0.55 pF
       (``python3 -m pulden build``). The whole cell, ring included, measures
       6,570 um2 in the lvs check of ``signoff run signoff/vtc.toml``. The
       area row is judged only on the whole block, so it stays open in
       ``signoff/pending`` until the block is assembled.

9. A missed design target aborts the quarter-capacitor fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - The quarter-capacitor patch in ``size_vtc`` makes Pulden's own noise
       check fail. If that miss stops the build, the sign-off counts the
       fault's failed build as no catch, and the acceptance test can never
       pass.
   * - Severity
     - Medium
   * - Fix
     - A missed design target is written into the prediction record and
       printed, and only bad input stops Pulden. The cut is planted after the
       sizing checks.
   * - Covered by
     - The quarter-capacitor ``[[fault]]`` entry of the sign-off
       configuration, which must fail spec:noise, and a unit test in
       ``tests/`` that a missed target is recorded and printed while every
       view is still written.
   * - Status
     - Not built yet, open in ``signoff/pending``.

Second review
-------------

Case 1. Power-down during a ramp leaves OUT armed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - START rises with VIN = 0.5 V and EN falls 0.3 us later. The logic holds
       its state in power-down (the plan, section Enable and start-up), so OUT
       stays armed while the comparator loses its bias. If the unbiased
       comparator output rests at "crossed", OUT rises in sleep. Otherwise the
       arming lasts until the next wake, where the comparator in track sees
       VIN = 50 mV against Vota of about 250 mV and reads "crossed". OUT then
       rises before START, and START gives no rising edge. The plan clears OUT
       at SMP rise but never disarms it.
   * - Check
     - At 0.3 us the capacitor still holds 0.5 x (1 - 0.3/0.72) = 0.29 V on
       the nominal 0.72 us ramp and 0.24 V on the shortest 0.58 us ramp, so EN
       falls before any crossing at every corner. In track the top plate sits
       at VIN and the gate node at Vota, so every input below Vota reads
       "crossed". With Vota at 250 mV that is half of the input range.
   * - Severity
     - High, because the converter gives an OUT edge without a crossing in
       ordinary duty-cycled use.
   * - Fix
     - OUT is disarmed whenever EN is low or SMP is high, and SMP high clears
       OUT by level whatever EN is. The start-up bench wakes after a finished
       conversion and after an interrupted ramp. The rule is given in VTC
       design rules, section Control logic.
   * - Covered by
     - The two wake cases of ``benches/startup.sp``, in which OUT must not rise
       before a crossing after START.
   * - Status
     - Not built yet, open in ``signoff/pending``. The logic and the startup
       bench do not exist.

Case 2. The edge-noise bench leaves out most comparator noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - ngspice adds no device noise to a transient, so the bench sees only the
       overlay, and the overlay gives the comparator nothing but its input
       pair. With 240 uV across Cs and 125 uV from the pair the bench reports
       271 uV, and both the noise and the edge_noise rows pass. Loads with the
       same gm as the pair double the comparator's noise power to 177 uV, and
       the true jitter of 298 uV is above the 281.9 uV row. The overlay checks
       of noise_hold cover only the track network and the ramp source, so
       nothing catches the gap.
   * - Check
     - sqrt(240^2 + 125^2) = 270.6 uV. sqrt(2 x 125^2) = 176.8 uV.
       sqrt(240^2 + 176.8^2) = 298.1 uV, 5.7% above the row. The miss needs
       more than sqrt(281.9^2 - 176.8^2) = 219.6 uV across Cs. At the 190 uV
       design target the same comparator gives 259.5 uV and passes, but the
       noise row allows up to 250 uV.
   * - Severity
     - High, because a binding row can pass a converter that misses it and
       the comparator's 125 uV share is never measured.
   * - Fix
     - The overlay injects the whole input-referred noise of the comparator,
       taken from ``.noise`` at balance with its loads and later stages, and
       the comparator overlay is checked against that ``.noise`` total. The
       rule is given in VTC design rules, section Noise overlay.
   * - Covered by
     - The edge_noise row of the noise command bench and a comparator hold
       case in the noise_hold command bench, both at six corners, and a unit
       test in ``tests/`` that the comparator overlay carries the whole
       ``.noise`` total rather than the pair's part.
   * - Status
     - Not built yet, open in ``signoff/pending``. The overlay, the benches and
       the comparator do not exist.

Case 3. startup_prediction compares the earliest valid START with a 0.1% settling time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - The ramp averages the current error, so the earliest START with a valid
       conversion comes before the current has settled. By the plan's budget
       the slew ends at 0.25 us and 0.1% is reached at 0.60 us, a time
       constant of about 51 ns. A current error of 1.4% at START moves the
       edge of a 0.72 us ramp by only 0.5 LSB, so the bench reports about
       0.47 us. A model that predicts 0.38 us passes with 19% error although
       it is 37% below the true 0.60 us, and an exact model fails with 28%.
   * - Check
     - 0.1% of a first-order step takes ln(1000) = 6.91 time constants, so
       0.35 us of settling gives 50.7 ns. A 1.4% error is reached after
       ln(1/0.014) = 4.27 time constants (216 ns), at 0.466 us. Over a ramp
       much longer than the time constant the missing charge is 1.4% of the
       current for 50.7 ns, which delays the edge by 0.71 ns. One LSB of time
       is 0.72 us / 512 = 1.41 ns, so the shift is 0.50 LSB (exactly half an
       LSB at 1.39%). (0.47 - 0.38)/0.47 = 19.1%, (0.60 - 0.38)/0.60 = 36.7%
       and (0.60 - 0.47)/0.47 = 27.7%.
   * - Severity
     - Medium, because the prediction row is misjudged both ways while the
       startup row itself is judged correctly, as in finding 7.
   * - Fix
     - settling_us is the time from EN rise until the ramp current, fed into a
       held node, stays within 0.1% of its final value, and startup_prediction
       compares it with Pulden's prediction. The earliest valid START is
       printed as a separate figure. The rule is given in VTC design rules,
       section Startup bench.
   * - Covered by
     - settling_us and the earliest valid START of ``benches/startup.sp``, and
       startup_prediction at six corners.
   * - Status
     - Not built yet, open in ``signoff/pending``. The startup bench, the
       divider and the amplifier do not exist.

Changes made while building
---------------------------

These choices of the current-source pair are not spelled out in the plan, so
they get the same treatment as a finding.

10. Resistors inside the N-well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - With the rppd units on the substrate, the cell needs a VSS port and a
       substrate tie that its port list (VDD, PB, SREF, DREF, DRAMP) does not
       have, and substrate noise couples into the body of the degeneration
       resistors.
   * - Severity
     - Medium
   * - Fix
     - The rppd sections and their dummies sit in the same N-well as the PMOS
       row, inside the ntap ring, so their body terminal is VDD. The body
       capacitance of a unit now loads the reference node towards VDD. The
       kit's DRC deck passes with this arrangement.
   * - Covered by
     - drc and lvs of ``vtc_isrc`` in ``signoff run signoff/vtc.toml`` (body
       terminal on VDD). The effect of the body capacitance on settling is
       judged by ``benches/startup.sp``.
   * - Status
     - drc and lvs pass. The startup bench is not built yet, open in
       ``signoff/pending``.

11. Resistor sections and their spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :widths: 18 82

   * - Failing case
     - One serpentine rppd per unit cannot be interleaved with the other unit.
       Sections placed at the serpentine's own 0.18 um poly space violate the
       kit's SalBlock, pSD and EXTBlock spacing rules (Sal.b, Sal.d, Sal.e,
       pSD.b, EXTB.b) where two PCells meet.
   * - Severity
     - Medium
   * - Fix
     - Each unit is four equal sections in series (eight 96 um segments
       each at Cs = 0.55 pF, from ``python3 -m pulden build``), placed ABBAABBA with a single-segment dummy at each end, 0.85 um of
       poly space between PCells. Every section sees the same neighbours, so
       the wider gap does not disturb the common centroid.
   * - Covered by
     - drc of ``vtc_isrc``, and ``tests/test_isrc.py`` (order and centroid
       of the rows, unit resistance from ngspice ``.op`` against the hand value
       within 2%).
   * - Status
     - Both pass.

