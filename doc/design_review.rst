VTC design review
=================

The VTC samples VIN on the MIM capacitor Cs, stacks Cs on the single-transistor
OTA MN1 and discharges it with a degenerated PMOS current, so the time from
START to OUT is proportional to VIN. The reviews of the plan (Pulden
architecture) gave the 23 findings of Design review of the VTC plan, and the
plan was changed for each. Built so far are the current-source pair
``vtc_isrc`` with its guard-ring rule, the device tables, the noise arithmetic,
``size_vtc``, the core ``vtc_core`` with its ``core_ramp`` bench, the
per-corner noise overlay with its ``noise_hold`` bench, the reference
``vtc_ref`` with its ``ref_settle`` bench, the comparator ``vtc_cmp`` with
its ``cmp_delay`` and ``cmp_noise_hold`` benches, the control logic
``vtc_logic``, the whole block ``vtc`` with its transfer, supply, startup
and powerdown benches, and the replica boost with the precharge of CMP_P
(change K, with its review at the end). Every other cover is not built yet and stands open in the
pending list of the sign-off. Figures quoted here
for the reference and the comparator come from ``signoff run signoff/vtc.toml``
on commit fc90197.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1\. Divider cannot settle in the start-up budget
     - A VDD/2 divider of two full rppd units at Cs = 0.5 pF has a time
       constant of 0.27 to 0.31 us. At START (0.70 us) the current is 6 to 11%
       low, and the first valid edge comes near 3.3 us against the 2.0 us row.
     - High
     - The divider is made of three short matched rppd legs (since finding
       15), sized for 3 uA (133 kohm each, about R/4 of the drawn pair, see
       change G), which settle in a few nanoseconds. The gate line has no
       decoupling. The gate-line slew and the loop's settling enter the
       settling prediction of ``vtc_ref``.
     - ref_settle on the extracted ``vtc_ref`` and ``vtc_isrc`` at six
       corners: the ramp current is within 0.1% 0.33 to 0.46 us after EN
       rises (row ref_settle, 0.60 us), and the prediction is 9 to 15% short
       (row ref_settle_prediction, 25%). The startup bench on the extracted
       ``vtc`` at six corners (commit 4051c13): the first valid edge comes
       1.31 to 1.63 us after EN rise in every wake (row startup, 2.0 us), the
       ramp current into the held gate node settles in 0.33 to 0.47 us, and
       the prediction is 11 to 17% short (row startup_prediction, 25%).
   * - 2\. One noise overlay for six corners
     - Densities fitted once at 85 C overstate the variance 1.31 times at 0 C,
       and the switch resistance differs by up to 25% between corners.
       noise_hold then fails at 0 C with no fault, and the noise row is judged
       too kindly at ss 85 C.
     - High
     - noise and noise_hold are command benches that run ``.noise`` on the
       extracted netlist at each corner and write that corner's overlay
       before the transients.
     - noise_hold at six corners on the extraction (rows hold_sampling,
       hold_ramp and hold_mn1), cmp_noise_hold (row hold_comparator), and
       ``tests/test_overlay.py`` (two corners give different overlays).
   * - 3\. Comparator balanced before START
     - With the comparator on MN1's drain and gate, the diode switch shorts
       its inputs until START, and a one-pole comparator reports a 50 mV
       crossing 12 to 18 ns early at ff 0 C. Endpoint INL reaches 4.5 to
       9.6 LSB, and a noisy comparator can fire before the ramp.
     - High
     - The comparator holds +Vin of overdrive from START, with its inputs
       placed as in finding 14, and OUT is armed by START. Its slowest time
       constant is 10 ns or less at ff 0 C.
     - cmp_delay on the extracted ``vtc_cmp`` at six corners: CROSSED never
       rises before the true crossing (row cmp_early), and the first stage's
       time constant is 9.4 ns at ff 0 C (row cmp_time_constant, 10 ns). The
       transfer bench on the extracted ``vtc`` at six corners (commit
       815765d): an edge comes 36.6 to 59.1 ns after START at 0 V and 40.1 to
       64.5 ns at 5 mV (rows transfer_edge_zero and transfer_edge_five,
       100 ns), and no OUT rises before START in any slot. Its inl row gives
       0.009 to 0.232 LSB.
   * - 4\. CI time with noise faults
     - The quarter_cs and noise_factor_two faults each run the noise bench
       again, and that bench holds over 70% of the bench time. Three noise
       passes at 200 realisations and six corners add at least 35 minutes, and
       the run passes 60 minutes.
     - High
     - The time of one overlay conversion is measured on the first extracted
       netlist, and the realisations of a corner run back to back in one
       transient. The count (200, or 100 at 7% standard error) and the CI
       split are set so that three noise passes and one re-extraction fit in
       45 minutes on 2 cores.
     - Not built yet, open in the pending list. The run time of the CI script
       on a 2-core machine can only be recorded once the noise bench runs.
   * - 5\. Edge-noise arithmetic
     - Cs was sized for 200 uV with 130 uV left to the comparator, and
       sqrt(200^2 + 130^2) = 238.5 uV is above the plan's 230 uV target. With
       the MIM 10% low at ff 85 C the edge noise reaches 248 uV, within three
       standard errors of the row.
     - Medium
     - Cs is sized for 190 uV at ff 85 C with the MIM 10% low. The comparator
       share is 125 uV and the edge target is 227 uV.
     - ``tests/test_vtc_size.py`` checks this sizing arithmetic, and
       ``tests/test_noise.py`` the kT/C, LSB/sqrt(12) and bound figures. The
       noise and edge_noise rows are not built yet, open in the pending list.
   * - 6\. Noise prediction against unmodelled noise
     - The prediction used the white density alone while the overlay also
       injects 1/f noise. With the slope variance 40% above the prediction,
       noise_prediction fails in about 10% of CI runs with no fault, and the
       noise_factor_two fault escapes in 18%.
     - Medium
     - The prediction integrates the white and 1/f densities that the overlay
       injects at that corner, and the thesis bound serves the sizing only.
       The slope term is the spread of the change from START to the end of
       the slope, and the fault doubles its variance.
     - ``tests/test_overlay.py`` shows that twice the variance of the
       current-source term moves the predicted slope term by 41%, more than
       25% plus three standard errors at 200 realisations. The prediction
       (``pulden.vtc.noise_prediction.predicted_terms``) is built.
       noise_prediction and the noise_factor_two fault wait for the noise
       bench, open in the pending list.
   * - 7\. Start-up prediction blind to the settling model
     - With START fixed at 0.70 us, prediction and simulation both come to
       START plus ramp plus comparator delay whenever the first conversion is
       valid. A settling model off by a factor of two then shows 0% error.
     - Medium
     - The plan then compared the earliest valid START with the predicted
       settling time, and finding 12 replaced that comparison. The earliest
       valid START stays as a printed figure.
     - startup_prediction at six corners on the extracted ``vtc`` (commit
       4051c13): settling_us against the prediction, 11 to 17% short. The
       earliest valid START, 0.25 to 0.36 us after EN rise, is printed
       beside it and judged by no row.
   * - 8\. Resistor area
     - At Cs = 0.5 pF four full rppd units (reference, ramp and two divider
       legs) take about 11,300 um2 with end dummies against an 8,000 um2
       budget line. The block then comes to 19,300 of its 20,000 um2.
     - Medium
     - The divider legs are short (finding 1), the dummies of the resistor
       pair are short end segments, and Pulden reports the rppd area beside
       Cs.
     - The area row on ``vtc``: 214.28 x 88.97 um, 19,063 um2 against
       20,000 um2, with Cs at 729 um2 and the pair's rppd at 1,928 um2
       (``build/vtc/layout.json`` and signoff lvs on commit 815765d).
   * - 9\. A missed design target aborts the quarter-capacitor fault
     - The quarter_cs patch in ``size_vtc`` makes Pulden's own noise check
       fail. If that miss stops the build, the sign-off counts the fault as
       not caught, and the acceptance test can never pass.
     - Medium
     - A missed target is written to ``build/vtc/prediction.json`` and
       printed, and only bad input stops Pulden. The cut is planted after the
       sizing checks.
     - ``size_vtc`` with ``tests/test_vtc_size.py``. The quarter_cs fault,
       which must fail spec:noise, is not built yet, open in the pending list.
   * - 10\. Power-down during a ramp leaves OUT armed
     - START rises at VIN = 0.5 V and EN falls 0.3 us later, before any
       crossing, and the logic keeps OUT armed while the comparator loses its
       bias. After the next wake the comparator in track compares VIN = 50 mV
       with Vota near 250 mV, reads "crossed" and sets OUT before START.
     - High
     - EN low and SMP high disarm OUT by level, and SMP high clears OUT
       whatever EN is (VTC design rules, section Control logic).
     - ``vtc_logic`` clears its three latches with CLR = not EN or SMP.
       ``tests/test_logic.py`` runs the schematic at tt 27 C, ff 85 C and
       ss 0 C: a START with EN low, a START during track and a START held high
       over the SMP fall arm nothing, and after a ramp cut short by EN OUT
       stays low until the next START and crossing. The startup bench on the
       extracted ``vtc`` at six corners (commit 4051c13) wakes after a
       finished conversion and after a ramp cut short: OUT stays low in every
       sleep and until each crossing, and both wakes give their first valid
       edge with the first power-up, 1.31 to 1.63 us after EN rise (row
       startup). ``tests/test_startup.py`` runs the same deck on a stand-in
       whose ramp stays armed through power-down: the first two wakes pass
       and the cut one fails the row, its first valid edge 1.85 us late.
   * - 11\. Edge noise without the comparator's loads
     - The overlay gave the comparator only its input pair, so with 240 uV
       across Cs and 125 uV from the pair the bench reports 271 uV and passes.
       Loads with the pair's gm raise the comparator to 177 uV and the true
       edge noise to 298 uV, above the 281.9 uV row.
     - High
     - The overlay injects the whole input-referred comparator noise from
       ``.noise`` at balance, loads and later stages included, and that source
       has a hold check of its own (VTC design rules, section Noise overlay).
     - cmp_noise_hold on the extracted ``vtc_cmp`` at six corners: the
       overlay (half the input-referred density times each side's gm squared,
       on each input device) holds within 0.5 to 4.5% of the ``.noise``
       total over 1000 instants (row hold_comparator, 10%), and the
       comparator's own noise is 71 to 98 uV (row cmp_noise, 99 uV). The
       edge_noise row is not built yet, open in the pending list.
   * - 12\. Start-up prediction compared with the earliest valid START
     - The ramp averages the current error, so a conversion is valid while the
       current is still 1.4% low, and the earliest valid START comes near
       0.47 us against 0.1% settling at 0.60 us. A model predicting 0.38 us
       passes with 19% although it is 37% short, and an exact model fails with
       28%.
     - Medium
     - settling_us is the time from EN rise until the ramp current into a held
       node stays within 0.1% of its final value. The earliest valid START is
       printed apart and compared with nothing (VTC design rules, section
       Startup bench).
     - ref_settle measures settling_us this way on ``vtc_ref`` alone, from an
       operating point with EN high for the final value, with the ramp drain
       held at Vota (rows ref_settle and ref_settle_prediction). The startup
       bench measures settling_us on the extracted ``vtc`` with the gate node
       and MN1's drain held at Vota, and startup_prediction holds it at six
       corners (commit 4051c13). settling_us of the whole block lies 1.3 to
       1.9% above ref_settle's on the cells alone at each corner, and within
       1% of ln(1000) time constants on a first-order stand-in
       (``tests/test_startup.py``).
   * - 13\. The MN1 overlay source had no hold check
     - The plan checked the sampling network and the ramp source against
       ``.noise`` but not MN1. An MN1 source with the wrong density, or on the
       wrong nets, would pass every check and move the noise row.
     - Medium
     - Every overlay source has its own hold check. MN1 is checked alone at
       the ramp operating point, with its drain at mid-scale and its current
       integrated on a capacitor equal to Cs.
     - The hold_mn1 row of noise_hold at six corners on the extraction.
   * - 14\. Comparator gate charge stored on Cs
     - A 10/0.5 um PMOS comparator pair on the floating top plate and on the
       gate node moves a Vin-dependent gate charge onto Cs (0.55 pF) in hold
       and in the ramp. That alone gives 2.12 to 3.31 LSB of endpoint INL over
       the corners.
     - High
     - CMP_P waits at PRE, a tap of the replica chain (change K), in track
       and hold and joins MN1's drain only in the ramp, and CMP_N is the Vota
       replica, so no comparator input touches a floating node. ``vtc_core``
       is built this way.
     - LVS of ``vtc_core``, and core_ramp on the extracted ``vtc_core`` at six
       corners, which judges core_inl and prints the stored capacitor voltage
       after the level shift. ``vtc_cmp`` has only gates on CMP_P (51 to
       57 fF at balance). The inl row of the transfer bench on ``vtc`` comes to
       0.009 to 0.232 LSB (commit 815765d).
   * - 15\. No headroom for the reference at ss 0 C
     - With SREF at VDD/2 the drawn pair needs its gate line at 0.09 V at
       ss 0 C, below where an amplifier output stops. The current falls to 76
       to 85%, and the full-scale ramp at ss with worst-case passives grows to
       1.02 to 1.15 us against 1.0 us.
     - High
     - R drops 0.4 V with SREF at 2/3 VDD, and the divider has three short
       legs. ``size_vtc`` re-sizes the pair for this and checks at ss 0 C that
       the gate line stays above the amplifier's 0.2 V output floor and that
       the ramp PMOS is saturated at that corner's Vota.
     - ``tests/test_vtc_size.py`` for the sizing check, the core_ramp row at
       six corners with a bench source holding SREF, and ref_settle on the
       extracted ``vtc_ref``: the gate line stays 0.071 to 0.085 V above the
       amplifier's output floor (row ref_floor_margin, 0.05 V), 0.307 V at
       ss 0 C. The ramp row of the whole block is not built yet, open in the
       pending list.
   * - 16\. Hold checks into a held node cannot agree with ``.noise``
     - The ramp current's density rises from 1.2e-13 A/sqrt(Hz) at 1 MHz to
       5.0e-13 at 100 MHz, so its rms into a held node follows the ``.noise``
       band and the trnoise step (14.9 nA to 500 MHz against 2.2 nA in band).
       hold_error sits near -85% with nothing wrong.
     - High
     - Each current source is integrated on a capacitor equal to Cs over the
       full-scale window and compared with the window-weighted ``.noise``
       density. Fits and Vcur use only the band below a few times 1/T_ramp.
     - ``tests/test_noise.py`` covers Vcur band-averaged below 3/T_ramp, and
       ``tests/test_overlay.py`` the window weighting against S T / 2 for a
       white density. The hold rows of noise_hold run at six corners on the
       extraction and hold (change E).
   * - 17\. Ramp current measured at a voltage it never sees
     - The ramp current feeds the gate node, which stays at Vota, but the plan
       held it at Vota + 0.25 V for settling, ``.noise`` and the hold check.
       There a 2/10 um ramp PMOS carries 3.2 to 17% less and settles through a
       triode channel.
     - Medium
     - The node is held at the corner's gate-node voltage (Vota) for the
       startup bench, the ``.noise`` point and the hold check. Only MN1's
       check holds a drain at mid-scale.
     - ``tests/test_vtc_size.py`` for the check that the ramp PMOS is
       saturated at Vota at ss 0 C. noise_hold holds the gate node at the Vota
       of an operating point in track with the diode closed, at six corners
       (row hold_ramp), and ref_settle holds both pair drains at the Vota of
       a copy of MN1 fed with the ramp current. The startup bench holds the gate
       node of the whole block at the Vota of an operating point in track with
       EN high (row startup_prediction at six corners, commit 4051c13).
   * - 18\. Latches without a state at first power-up
     - With EN low the logic held OUT and its phase state. From first
       power-up a symmetric lv latch at ff 85 C solved to 0.62 V on both sides
       and drew 28 uA, with OUT at mid-rail and the switches half on.
     - Medium
     - EN low resets the phase state to stop and clears OUT and its arming
       (Pulden architecture, section Phases). A bench that starts from an
       operating point with EN low fails when a logic node lies between 0.2
       and 1.0 V. Nodes between two series devices that are both off
       (LOGIC_STACK_*) carry no logic level and are left out, because leakage
       alone sets them (0.19 to 1.03 V in operating points of the ``vtc_logic``
       schematic of commit ff10a64 at six corners).
     - The supply bench on the extracted ``vtc`` at six corners (commit
       233b8ac) starts with EN low, and every one of its 30 logic nodes lies
       within 0.3 mV of a rail. ``tests/test_logic.py`` finds every logic
       node outside the band at three corners on the schematic and holds the
       logic's supply below 10 nA at tt 27 C, and ``tests/test_transfer.py``
       shows that a node at 0.21 or 0.99 V fails the check. The startup and
       powerdown benches on the extracted ``vtc`` (commit 4051c13) check the
       same band at their operating points with EN low at six corners, and
       every logic node lies within 0.3 mV of a rail.
   * - 19\. A group of four cannot wake within the start-up budget
     - Four pairs on one PB settle to 0.1% in 0.61 to 0.94 us, limited by the
       amplifier's slew, and the first conversion at ss is 1.65 LSB off.
     - High
     - The leader's amplifier gets a slew boost sized for four pairs.
     - Not built yet: ``vtc`` has no LEAD port and PB is no port.
   * - 20\. A replica fed from PB loads the gate line
     - A k-fold replica fed from PB adds k - 1 branches to the gate line and
       delays the reference's settling, and k = 4 does not reach the 10 ns
       recovery. As first drawn, the comparator's delay after the capacitor
       crossing was +2.07 LSB longer at 50 mV than at 500 mV at ff 85 C, and
       the endpoint INL was 0.69 to 1.31 LSB.
     - High
     - Three more fingers of MN1's size on CMP_N, fed from VDD through an rppd
       chain gated by ENB, nothing on PB, sized so that the replica's kick has
       decayed by three time constants at the earliest crossing (change K).
     - Rows cmp_delay_spread (-0.014 to -0.002 LSB), inl (0.009 to 0.232 LSB)
       and ref_settle (0.33 to 0.46 us) at six corners on the extracted
       ``vtc``, ``signoff run`` on commit 815765d.
   * - 21\. What remains after a kick-free CMP_N comes from MN1's loop
     - With CMP_N ideal the delay spread is still 0.15 to 0.45 LSB, from
       CMP_P's charge dumped on MN1's drain at START.
     - Medium
     - CMP_P waits at PRE, 44 to 50 mV above CMP_N, instead of VDD, so it steps
       by little at START for the inputs that cross first (change K). The
       transfer bench prints the gate node at the 50 mV crossing and the
       comparator's delay spread as an own row.
     - Row cmp_delay_spread and the printed gate node (157.2 to 285.7 mV at the
       50 mV crossing), transfer bench at six corners on commit 815765d.
   * - 22\. The area table was stale
     - The drawn cells total 16,231 um2 without logic, and the tightest
       placement of the outlines leaves about 2,900 um2 for logic, spacing and
       any new source.
     - Medium
     - The area table is rebuilt from the drawn outlines, and the cells may be
       re-packed at the top level.
     - The area row on ``vtc``: 19,063 um2 with the logic (1,265 um2), its
       wiring, spacing and the replica chain (commit 815765d), 937 um2 under
       the row.
   * - 23\. A channel's EN does not control a shared pair
     - A follower with EN low beside an awake leader still draws both branch
       currents, and a leader that sleeps stops every follower's ramp.
     - Medium
     - The channels of a group share one EN, and the datasheet says so.
     - Not built yet: channels do not share a reference yet.

Changes made by the project
---------------------------

These choices were made while building and get the same treatment as a
finding.

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 28 24

   * - Change
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A\. Vota replica fed by the reference branch
     - In the plan a third degenerated copy of the ramp source feeds the
       replica. It costs a third rppd unit (the two units of the drawn pair
       take 2,471 um2 with their dummies, from ``python3 -m pulden build``)
       and leaves the reference drain at a voltage unlike the ramp drain.
     - Low, a design choice
     - The reference drain (DREF) joins the replica diode (CMP_N), so the
       matched reference current flows into the replica and both pair drains
       sit at Vota. The replica's noise and start-up now come with the
       reference branch.
     - LVS of ``vtc_core`` and core_ramp. The replica's noise (56 to 74 uV
       from ``.noise`` of the schematics with ``vtc_ref``, in
       ``build/vtc/prediction.json``) is not judged on the extraction yet. The
       comparator's hold check drives CMP_N from a bench source, so the
       edge_noise row, open in the pending list, will be its first judge.
   * - B\. Resistors inside the N-well
     - With the rppd units on the substrate, ``vtc_isrc`` would need a VSS port
       and a substrate tie beyond its ports (VDD, PB, SREF, DREF, DRAMP), and
       substrate noise would couple into the degeneration.
     - Medium
     - The rppd sections and their dummies sit in the N-well of the PMOS row,
       inside the ntap ring, so their body is on VDD. Their body capacitance
       now loads the reference node towards VDD.
     - drc and lvs of ``vtc_isrc`` in ``signoff run signoff/vtc.toml``. The
       effect of the body capacitance on settling is judged by the startup
       bench (row startup_prediction at six corners, commit 4051c13).
   * - C\. Resistor sections and their spacing
     - One serpentine rppd per unit cannot be interleaved with the other unit.
       Sections at the serpentine's own 0.18 um poly space break the kit's
       Sal.b, Sal.d, Sal.e, pSD.b and EXTB.b rules where two PCells meet.
     - Medium
     - Each unit is four equal sections in series, placed ABBAABBA with a
       one-segment dummy at each end and 0.85 um between PCells. Every section
       sees the same neighbours, so the wider gap leaves the common centroid
       intact.
     - drc of ``vtc_isrc``, and ``tests/test_isrc.py`` (row order and
       centroid, unit resistance from ngspice ``.op`` within 2% of the hand
       value).
   * - D\. Vcur read below 3/T_ramp
     - The plan assumed Vcur near 0.35 V and Cs near 0.55 pF. Averaged from
       1 kHz to 3/T_ramp, the source's ``.noise`` density gives 0.20 to
       0.22 V, because the rppd body capacitance already lifts the density
       below 4 MHz, and 0.55 pF then misses the 190 uV target at ff 85 C.
     - Medium
     - ``size_vtc`` finds Cs by bisection, with the pair re-sized and its
       ``.noise`` run again at each trial, since a larger Cs shortens R and
       moves the bypass up. It draws 0.8535 pF with Vcur = 0.217 V at
       ff 85 C (``build/vtc/prediction.json``).
     - ``tests/test_vtc_size.py`` (the noise check one grid step below the
       drawn Cs) and ``tests/test_noise.py``, whose expected failure records
       Vcur below the plan's 0.25 V. The noise row is not built yet, open in
       the pending list.
   * - E\. Ramp-source noise above the fit band
     - The overlay carried the white and 1/f terms fitted below 3/T_ramp. The
       ramp source's density keeps rising above that band (1.5e-13 A/sqrt(Hz)
       at 100 kHz, 2.5e-13 at 3.2 MHz, 4.8e-13 at 10 MHz and 8.7e-13 at
       100 MHz, from the ``.noise`` of noise_hold at tt 0 C with the ideal
       amplifier), and the full-scale window still passes it as 1/f^2. The
       ramp source's hold error was -11.5 to -19.6% with the ideal amplifier
       and -2.7 to -7.6% with ``vtc_ref`` in place, against the 10% row, and a
       noise bench with this overlay would show too little slope noise.
     - Medium
     - The current sources keep their fitted 1/f term, and their white term is
       set so that the full-scale window, with the noise bench's 200
       realisations 2 us apart, passes what the whole ``.noise`` density
       passes (``pulden.noise.window_matched``). The ramp source's white term
       rises by 10 to 19%, MN1's by less than 0.1%, and the predicted slope
       term follows the whole density (170.1 uV at ff 85 C against the bound's
       189.7 uV). The in-band density of the overlay is then above the
       ``.noise`` density, which the slope noise does not see. What lies above
       the ``trnoise`` bandwidth (about 17 MHz at T_ramp / 25) is carried as
       in-band noise.
     - The hold_ramp row of noise_hold at six corners: -5.3 to +2.6% over
       1000 windows in the run on commit fc90197. ``tests/test_overlay.py`` compares the raised white term
       with the hand value 1 + 9 / (pi^2 T f) for a density ten times higher
       above f.
   * - F\. Reference noise raises Cs
     - With ``vtc_ref`` holding SREF, the amplifier and the divider add about
       75 nV/sqrt(Hz) at SREF (84 at ff 85 C) with a 1/f corner above
       100 kHz, against 90 to 105 nV/sqrt(Hz) of R's own thermal noise, so the
       ramp current's noise power in the band rises by about half. Vcur falls
       from 0.217 V to 0.161 V at ff 85 C.
     - Medium
     - ``size_vtc`` takes the ramp source's ``.noise`` with the schematic of
       ``vtc_ref`` on SREF, sized for every trial pair, so Cs grows to meet
       the bound: 1.0978 pF against 0.8535 pF with an ideal amplifier, and the
       ramp current from 0.59 to 0.76 uA at tt 0 C. Three attempts at a
       quieter amplifier within 5 uA (mirror ratio 1, shorter loads or input
       pair, a larger NMOS mirror) left the white noise near 75 nV/sqrt(Hz) or
       broke the floor margin (doc of ``vtc_ref``, section Noise). A first
       stage with rppd loads is untried.
     - The noise bound of ``size_vtc`` at every corner (189.7 uV at ff 85 C),
       ``tests/test_noise.py`` (the noise of a resistor at the amplifier's
       input reaches the ramp current as 4kT Rin / R^2 within 5%), and
       ``tests/test_vtc_size.py`` (the source's ``.noise`` sees the reference
       of its own pair). The noise row is not built yet, open in the pending
       list.
   * - G\. Divider legs sized for their current
     - The plan's legs of about R/8 draw VDD / (3R/8), 4.7 uA at R =
       0.67 Mohm and more as Cs grows, against the divider's 3 uA budget.
     - Low
     - Each leg is 133.3 kohm, so the divider draws 3 uA whatever the pair.
       Its Thevenin resistance (89 kohm) adds about 36 nV/sqrt(Hz) at SREF,
       part of change F. The divider switch is sized to lift the tap by at
       most 0.1%.
     - ref_settle: supply of amplifier and divider 5.7 to 7.8 uA (row
       ref_supply_ua, 8 uA) and reference current within 0.38% of VDD / 3R
       (row ref_current_error, 1%).
   * - H\. Comparator kick on the replica
     - When the core releases CMP_P from VDD at START, the pair's A side turns
       on and kicks CMP_N by 1.9 to 2.4 mV at a 50 mV input against 1.1 to
       1.3 mV at 500 mV, and the kick decays with the replica's time constant
       of about 90 ns. The delay at 50 mV is then 0.73 to 1.41 ns longer than
       at 500 mV, about one LSB at the fast slope. Part of it comes from
       coupling between the extracted CMP_P and CMP_N tracks.
     - Medium
     - Removed by change K.
     - cmp_delay prints the delay difference and the kicks at six corners. The
       rows cmp_delay_spread and inl of the transfer bench judge the whole
       chain.
   * - I\. Noise hold bench as a deck with a post script
     - A command bench receives the extracted netlist of its own cell only, so
       noise_hold on ``vtc_core`` could not have ``vtc_ref`` in place. A deck
       bench receives every cell it instantiates, but signoff writes the file
       named in SIGNOFF_HEADER for command benches only.
     - Low
     - noise_hold is a deck that instantiates ``vtc_core`` and ``vtc_ref``,
       and its post script runs the ``.noise`` on both extracted cells. Its
       transients hold PB with a source at the level of that operating point
       instead, because the overlay sources drive held nodes there and
       ``vtc_ref`` took more than half of their run time (notes of
       ``vtc_core``). The post script takes its model lines from the
       specification's corner of that name when the header file is missing,
       and fails unless its temperature and supply match SIGNOFF_TEMP and
       SIGNOFF_VDD (``pulden.bench.common.model_header``).
     - The noise_hold rows at six corners, and ``tests/test_measure.py``
       (a header file present, a corner's own lines, another temperature or
       supply, an unknown corner).
   * - J\. Hold checks that miss by chance
     - ngspice ignores the seeds of ``trnoise``, so every hold error is a new
       draw. At 500 realisations one run read -11.3% for the sampling network
       at ss 85 C, and at 1000 windows the MN1 errors of five runs scattered
       by 2.9% about -2.6%, with one at -9.8%, because 1/f noise carries over
       between windows. A 10% row two to three scatters away fails a few CI
       runs in a hundred with nothing wrong.
     - Medium
     - The sampling network and the comparator take 1000 realisations and the
       two currents 2500 windows, which puts each 10% row about four scatters
       from the mean hold error. The row stays at 10%.
     - The hold rows of noise_hold and cmp_noise_hold at six corners; the
       scatter at 2500 windows is estimated from the runs at 1000, not yet
       measured over several runs.

   * - K\. Replica boost and precharge of CMP_P
     - The comparator's delay after the capacitor crossing depended on the
       input, +2.07 LSB of time at ff 85 C between 50 and 500 mV (findings 20
       and 21, change H), so the endpoint INL missed the row at three corners.
       A prototype on the extracted block found two causes that remain once the
       step of CMP_P is removed. With CMP_P joined to MN1's drain before START
       the pair still moves from balance to +Vin at START and back, and a
       constant precharge at CMP_N + 50 mV alone left -0.39 LSB at ff 85 C.
     - High
     - ``size_boost``: three more replica fingers fed from VDD through an rppd
       chain, 2.0 to 2.7 uA, and the chain's tap PRE, which holds CMP_P
       through an NMOS switch (SW_PRE) outside the ramp. The sizing rules and
       figures are in the notes of ``vtc_core``, section Replica boost and
       precharge. The review below set the tap to 50 mV where it is highest.
     - Rows cmp_delay_spread and inl at six corners (commit 815765d); the
       extracted replica time constant against the prediction (notes of
       ``vtc_core``); ``tests/test_vtc_size.py`` (the finger count against a
       hand value and one step past it, the tap at the greatest corner in
       either order, the 30 mV floor); ``tests/test_core.py`` (the chain below
       the capacitors, its rises under the decoupling capacitor only);
       ``tests/test_logic.py`` (SW_PRE opens before the ramp switch closes and
       closes after it opens, at three corners).


Review of change K
------------------

A reviewer who had no part in the fix worked it on the extracted flat netlist
of ``vtc``, with the fix added to that netlist, in a short transfer deck of
eleven inputs from 0 to 500 mV. The review ran while the layout was being
written, and its one change (the tap) went into the sizing before the layout
was committed. These are the results.

.. list-table::
   :header-rows: 1
   :widths: 30 34 10 26

   * - Case
     - Result
     - Severity
     - Action
   * - PRE above CMP_N at 0.7 and 1.4 times nominal, and CMP_N 5 mV off
       Vota in either sense, at ff 85 C and ss 0 C
     - Every case passed. The worst was PRE at 1.4 times nominal with CMP_N
       5 mV high at ff 85 C, with a spread of +0.215 LSB against 0.25. The
       spread grows by about 0.004 LSB for each millivolt that PRE lies above
       the 50 mV input.
     - Medium
     - The tap was lowered. The sizing puts PRE 50 mV above CMP_N where it is
       highest (ff 85 C) instead of where it is lowest, giving 43.8 to 50.0 mV.
   * - Inputs below PRE (0, 5 and 20 mV)
     - An edge 48 to 81 ns after START, and OUT never high before START. The
       comparator reads "not crossed" before START with CMP_P 39 mV or more
       above CMP_N in every case.
     - None
     - The rows transfer_edge_zero and transfer_edge_five hold it (36.6 to
       64.5 ns on commit 815765d).
   * - The precharge switch
     - It opens 1.23 to 1.38 ns before the ramp switch closes and closes 0.87
       to 1.47 ns after it opens, in the reviewer's netlist, where an added
       inverter drove it from the drawn logic's SW_HOLDB. Its
       opening pulls PRE down by 12 to 14 mV for a few ns, and its closing
       after OUT kicks CMP_N by -5.1 to -5.6 mV, which decays below 0.24 mV
       within about 80 ns.
     - Low
     - The logic drives SW_PRE from the diode phase with two fast gates, and
       ``tests/test_logic.py`` holds both gaps to 0.2 ns at three corners
       (0.38 to 0.73 ns on the schematic).
   * - Start-up from EN
     - CMP_N and PRE settle within 0.5 mV in 0.23 to 0.32 us, against 0.64 to
       1.11 us for CMP_N as first drawn.
     - None
     - The startup bench judges the whole wake-up at six corners (rows
       startup and startup_prediction, commit 4051c13).
   * - Supply and sleep
     - 2.0 to 2.7 uA more with EN high. 59.7 nA with EN low at ff 85 C,
       against 58.9 nA as first drawn.
     - None
     - Row supply at six corners. The powerdown bench gives 76.3 nA with
       EN low and every input low at ff 85 C on the extracted ``vtc`` (stretch
       row powerdown, 100 nA, commit 4051c13).
   * - Noise of the replica node
     - 48.0 to 61.0 uV from 1 kHz to 1 GHz, against 56.9 to 74.5 uV as first
       drawn, because the fingers lower the share of the reference PMOS's
       noise. With the comparator's 98.3 uV this gives 115.7 uV against its
       125 uV share.
     - None
     - The edge_noise row of the noise bench, not built yet, will judge it.
   * - VDD at 1.08 and 1.32 V
     - The spread stays within 0.10 LSB. At 1.08 V and ss 0 C the INL was
       22.6 LSB, because the ramp compresses above 400 mV, which points at the
       ramp's headroom and not at the fix.
     - Low
     - None. The specification's corners are all at 1.2 V.

The reviewer did not run the other four corners off nominal, the comparator's
own offset, mismatch samples, or transient noise.

