Converter (vtc)
===============

The block ``vtc`` is one channel of the start-voltage-controlled converter. It
places the sample-and-ramp core ``vtc_core`` (with the current-source pair
``vtc_isrc`` inside), the reference ``vtc_ref``, the comparator ``vtc_cmp`` and
the control logic ``vtc_logic``. SMP high tracks VIN on Cs. The falling edge of
SMP takes the sample, and the level shift stacks Cs on MN1. The rising edge of
START opens MN1's diode and starts the ramp, and OUT rises at the first
comparator crossing after it. The time from START to OUT is proportional to
VIN, 1.46 ns per millivolt at tt 85 C (the endpoint slope of the transfer
bench on commit 815765d). OUT stays high until SMP rises again or EN falls.

Pulden writes the schematic of ``vtc`` as one flat subcircuit of kit devices.
The core keeps its own net and device names (TOP, BOT, GATE, DRAIN, CMP_P,
CMP_N, PB, SREF, MN1, CS, ISRC_*), and the other cells' inner nets and devices
take the prefix REF_, CMP_ or LOGIC_. The layout labels the same names in the
top cell, so the extracted netlist can be probed and overlaid with them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V and ground, both on Metal5 at the bottom edge. The rows of the
       specification are met at 1.2 V only: at 1.08 V the inl row fails
       at ss 0 C, where the conversion of a 500 mV input falls well short of
       the line through the lower inputs (Pulden design review, section Review
       of change K), and the ramp row fails at ss 85 C, because the ramp
       current scales with VDD.
   * - VIN
     - analog in
     - 0 to 0.5 V, on Metal4 at the bottom edge
   * - EN
     - digital in
     - high for active, low turns every current off and resets the logic
   * - SMP
     - digital in
     - high to track, the falling edge takes the sample; high also clears OUT
   * - START
     - digital in
     - the rising edge starts the ramp
   * - OUT
     - digital out
     - rises at the first crossing after START

EN, SMP, START and OUT are on Metal5 at the top edge. LEAD and the shared gate
line PB of the plan are not ports yet, so each channel as built has its own
reference amplifier, whose offset its gain carries, and channels as built miss
the stretch row gain_mismatch. Sharing one reference among channels is not
built yet. PB and SREF are labelled inside for the benches.

Control logic
-------------

``vtc_logic`` is built from sg13_lv devices only and holds three latches, each a
NOR on the clear level CLR = not EN or SMP and an and-or-invert gate that sets
it:

- READY is set while START is low, so only a START edge that comes after the
  clear can arm.
- ARM is set by START while READY is high.
- DONE is set by CROSSED while ARM is high, and OUT is DONE through two
  inverters.

The ramp phase is ARM and not DONE. CLR holds every latch cleared, so EN low or
SMP high disarms and clears OUT, and a START edge during sleep or track arms
nothing. With EN low the phase state is stop, as in the table below, and the
logic draws leakage only.

.. list-table:: Switch phases (switch closed = X)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Phase
     - SW_SMP
     - SW_BOT
     - SW_LS
     - SW_DIO
     - SW_RAMP
     - SW_PRE
   * - track (SMP high)
     - X
     - X
     -
     - X
     -
     - X
   * - hold (SMP low, before START)
     -
     -
     - X
     - X
     -
     - X
   * - ramp (START to OUT)
     -
     -
     - X
     -
     - X
     -
   * - stop (after OUT, or EN low)
     -
     -
     - X
     - X
     -
     - X

SW_RAMP and SW_RAMPB also drive the comparator input switch (SW_CIN and
SW_CINB of the core). SW_PRE closes the core's precharge switch, which holds
CMP_P at PRE outside the ramp. The logic also passes ENB (EN inverted) to the
core, where it gates the replica chain.

Every order of the plan is set by a gate that waits for the switch before it:

- At SMP fall SW_BOT opens first, a stage of 1.5 um long devices later SW_SMP,
  and a second slow stage later SW_LS closes.
- At SMP rise SW_LS opens before SW_BOT closes.
- At START SW_DIO opens, and SW_PRE falls two fast gates later, before the ramp
  switch closes.
- At OUT, or EN low during the ramp, both halves of the ramp switch open before
  SW_DIO closes and SW_PRE rises.

.. list-table:: Gaps at VDD/2 on the schematic, 10 fF on each switch output and 20 fF on SW_RAMP, SW_RAMPB and OUT (ns)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Gap
     - tt 27 C
     - ff 85 C
     - ss 0 C
   * - SW_BOT fall to SW_SMP fall
     - 0.81
     - 0.80
     - 0.88
   * - SW_SMP fall to SW_LS rise
     - 0.86
     - 0.83
     - 0.94
   * - SW_LS fall to SW_BOT rise
     - 0.63
     - 0.59
     - 0.70
   * - SW_DIO fall to the ramp switch closing
     - 0.61
     - 0.56
     - 0.70
   * - SW_PRE fall to the ramp switch closing
     - 0.39
     - 0.38
     - 0.43
   * - ramp switch open to SW_DIO rise
     - 0.34
     - 0.30
     - 0.40
   * - ramp switch open to SW_PRE rise
     - 0.60
     - 0.51
     - 0.73
   * - START to the ramp switch closing
     - 1.09
     - 0.95
     - 1.29
   * - CROSSED to OUT
     - 0.47
     - 0.38
     - 0.58

The gaps come from ngspice with ``tests/cases/logic/timing.sp`` on the
schematic of commit fce4986. ``tests/test_logic.py`` holds every gap to 0.2 ns
at these three corners with 5 to 20 fF loads. A single gate delay gave 0.05 to
0.16 ns at ff 85 C before the slow stages were added.

The layout is one row of columns, each an NMOS under a PMOS on one gate net,
over a channel of Metal2 tracks (``pulden.layout.cmos``). Nodes between two
series devices are named STACK_*. With both devices off they float at what
leakage leaves, so the benches' check of the logic levels leaves them out.

Layout
------

The core sits at the origin with its pair on the left. The logic lies above
the core's switch row, and its switch outputs leave at the left end of its
channel. Eight Metal2 tracks between the logic and the core's ring carry them,
and ENB, to the core's switch tracks, which they reach on Metal3. The reference and the
comparator sit to the right, the reference on top, both flipped so that their
ports face the core.

- SREF and PB rise from the pair's exits on Metal4 and run over the logic's
  ntap strip to the reference.
- CMP_P and CMP_N leave the core's lower channel upwards on Metal4 and run down
  Metal5 columns beside the core. The VSS and VDD columns lie between them, and
  CMP_N reaches the comparator from above while CMP_P comes in at its own
  height. With the two inputs side by side over about 100 um the endpoint INL
  at tt 85 C was 3.90 LSB, and 1.12 LSB with them apart (``signoff sim
  signoff/vtc.toml transfer --corner tt_85`` on the layouts of commits 4450a8a
  and 7976e89), because CMP_P then fell by most of VDD at START and the
  coupling kicked the replica node. CMP_P now steps by no more than VIN at
  START, and CMP_P's Metal4 rise is kept to the left of CMP_N's, whose turn
  towards its column passes below CMP_P's.
- VIN leaves the lower channel downwards, passes above the capacitors and runs
  down between the pair and Cs. Nothing is routed under Cs.
- The logic's ptap strip takes VSS from the VSS column, and its ntap strip
  takes VDD from the core's VDD bus, because SREF and PB run over the strip.

.. list-table:: Outline, from ``python3 -m pulden build`` on commit 815765d (``build/vtc/layout.json``)
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Bounding box
     - 214.28 x 88.97 um
   * - Area
     - 19,063 um2, against 20,000 um2 (row area)
   * - Cs, 27 x 27 um
     - 729 um2
   * - rppd of the current-source pair with its dummies
     - 1,928 um2
   * - ``vtc_logic``
     - 1,265 um2

The replica chain added no outline, because it lies in the core below the
capacitors, where the core's outline was empty. The block grew by 290 um2
because the logic took one more column (the SW_PRE inverter) and the bridge an
eighth track.

``signoff run`` passes drc, lvs, pex and lef for ``vtc`` and each cell.

Benches
-------

The transfer bench converts 46 inputs from 50 to 500 mV in one transient (50
to 60 mV in 1 mV steps, then 35 steps of 12.57 mV), after one warm-up conversion
at 500 mV, and then checks an edge at 0 V and at 5 mV. Each slot tracks for
0.25 us, holds for 0.1 us, and leaves 1.15 x VIN / 0.5 V x 1 us + 0.15 us after
START. The deck is written by ``python3 -m pulden.bench.decks``. The post script
takes the endpoint INL of START to OUT against VIN at 9 bits, with the LSB of
time set by the endpoint line. It fails the run if any conversion has no START
or no OUT edge, or OUT is high before START. For each conversion the deck
also records when the voltage on Cs (TOP - BOT) crosses zero after START and
the gate node at that instant. The comparator's delay is OUT after that
crossing, and the own row cmp_delay_spread holds the delay at 50 mV minus the
delay at 500 mV, in LSB of time, within 0.25 LSB either way. A conversion
without the crossing fails the run. The deck runs with Gear integration
and trtol=1. With the default tolerance OUT switched between two 2 ns time
points and START to OUT came out in 2 ns steps (1.4 LSB), and with
trapezoidal integration and trtol=1 the run stopped on a too small time step
at ff 85 C.

``tests/test_transfer.py`` runs the same deck on a behavioural stand-in of
``vtc`` (an ideal capacitor, current and comparator with a fixed delay) in
ngspice. The test holds ramp_us within 1% of C x 0.5 V / I plus the delay, the
INL below 0.05 LSB, and with a current that rises 10% per volt of the capacitor
voltage the INL within 10% of the hand value of 2.523 LSB. Its run on commit
4450a8a gave 734.28 ns against 734.3 ns, 0.0065 LSB and 2.522 LSB.

The transfer bench starts in track with EN high, so SMP high holds every latch
cleared at its operating point. The supply bench starts from an operating point with EN low, SMP, START low and
VIN at 0.5 V. EN rises at 0.1 us, and three conversions follow at the
datasheet timing (SMP high from the cycle's start to 0.6 us, START at 0.7 us, a
2 us cycle). active_ua is the mean VDD current over the third cycle. The post
script fails when a logic node (LOGIC_*, the switch phases, CROSSED or OUT)
lies between 0.2 and 1.0 V at the operating point.

Figures per corner
------------------

``signoff run signoff/vtc.toml`` on commit 815765d, on the extracted netlist
(transfer and supply benches).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt 0 C
     - tt 85 C
     - ss 0 C
     - ss 85 C
     - ff 0 C
     - ff 85 C
   * - endpoint INL (LSB), row inl 1
     - 0.015
     - 0.012
     - 0.232
     - 0.066
     - 0.009
     - 0.024
   * - input of the largest INL error (mV)
     - 311
     - 59
     - 437
     - 399
     - 286
     - 223
   * - delay at 50 mV minus at 500 mV (LSB), row cmp_delay_spread 0.25
     - -0.011
     - -0.007
     - -0.002
     - -0.012
     - -0.010
     - -0.014
   * - comparator delay after the crossing at 50 / 500 mV (ns)
     - 36.51 / 36.52
     - 44.45 / 44.46
     - 41.79 / 41.79
     - 51.08 / 51.10
     - 31.66 / 31.67
     - 39.64 / 39.66
   * - gate node at the 50 mV crossing (mV)
     - 249.7
     - 189.1
     - 285.7
     - 223.9
     - 216.4
     - 157.2
   * - full-scale ramp, START to OUT at 500 mV (us), row ramp 0.5 to 1.0
     - 0.753
     - 0.772
     - 0.909
     - 0.932
     - 0.612
     - 0.629
   * - against the predicted ramp (%), row slope_prediction 25
     - 5.0
     - 6.1
     - 4.9
     - 5.9
     - 5.2
     - 6.6
   * - ramp from the endpoint slope (us)
     - 0.719
     - 0.729
     - 0.871
     - 0.883
     - 0.582
     - 0.590
   * - offset, the endpoint line at 0 V (ns)
     - 33.6
     - 43.0
     - 37.8
     - 48.6
     - 29.8
     - 39.1
   * - START to OUT at 0 V (ns)
     - 41.6
     - 52.6
     - 47.3
     - 59.1
     - 36.6
     - 47.5
   * - START to OUT at 5 mV (ns)
     - 46.0
     - 56.7
     - 52.6
     - 64.5
     - 40.1
     - 51.2
   * - mean VDD current (uA), row supply 50
     - 24.8
     - 21.8
     - 21.9
     - 19.3
     - 27.8
     - 24.4

With the replica boost and the precharge (design review, change K) the
comparator's delay no longer depends on the input: the spread is within 0.014
LSB at every corner, against +2.07 LSB at ff 85 C as first drawn (transfer
bench at ff 85 C on the tree of commit 908943e with the new prints). The INL
meets the design target of 0.5 LSB everywhere. At ss 0 C its error peaks near
full scale (437 mV) while the delay stays flat, so it comes from the ramp itself
near the top of the range, not from the comparator. The core's own capacitor
crossing gives 0.008 to 0.042 LSB in core_ramp, whose 13 conversions stop at
500 mV, and we have not followed the ss 0 C figure further.

The block draws 2.0 to 2.7 uA more than before, the chain's current, within
the 5 uA that the plan's budget sets aside for the fix.

The prediction error includes the comparator and logic delay, 30 to 49 ns,
because Pulden predicts the ramp alone. The ramp from the endpoint slope lies
within 0.52% of the prediction at every corner.

Wake and sleep
--------------

With EN low the reference amplifier, its divider, the current-source pair, the
replica chain and the comparator are off, the gate line PB is pulled to VDD,
and the logic holds the stop phase with OUT and its arming cleared. At EN rise
the reference slews PB down from VDD and settles the ramp current, while SMP
tracks. The datasheet timing from EN rise is:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time after EN rise
   * - SMP high (track)
     - from 0
   * - SMP falls, the sample is taken
     - 0.60 us
   * - START rises
     - 0.70 us
   * - first valid OUT edge, full-scale input
     - 1.31 to 1.63 us (startup bench, ``signoff run`` on commit 4051c13), at most 2.0 us (row startup)

The startup bench wakes the extracted ``vtc`` three times in one transient,
with VIN at 500 mV throughout. The first wake is from the operating point
with EN low, whose logic nodes must all lie outside 0.2 to 1.0 V. The second
follows a finished conversion (EN falls with OUT high), and the third a ramp
cut short (EN falls 0.3 us after START, well before the fastest crossing).
Each wake is followed by three conversions at the datasheet timing in cycles
of 1.85 us, and EN stays low for 0.4 us before the second and third wakes. A
conversion is valid when START to OUT lies within 0.5 LSB of time of the third
conversion of its case. A case fails when OUT rises while EN is low, before
the voltage on Cs crosses zero, or never. enable_to_edge_us is the latest of
the three first valid edges, and a failed case leaves it unprinted, which
fails the row.

The same deck then measures the reference. For settling_us the gate node and
MN1's drain are both held at the corner's Vota through 1 ohm, so the closed
diode switch between them carries nothing and the held gate node takes the
ramp current alone. Vota and the final current come from operating points
with EN high in track, and the transient starts from EN low with SMP high from
EN rise and no START. settling_us is the last instant at which the current
lies outside 0.1% of its final value, measured from EN rise.
startup_prediction holds it against Pulden's predicted reference settling
time (``ref_settling_s`` in ``build/vtc/prediction.json``). Four trials from
the operating point with EN low halve the interval from 0.15 to 0.70 us for
the earliest START whose first conversion is valid, with SMP falling 0.1 us
before START. That figure, earliest_start_us, is printed and judged by no row.
It includes the tracking time, which shrinks with START.

The powerdown bench takes an operating point with EN low and SMP, START and
VIN at 0 V, prints the VDD current and fails when a logic node lies between
0.2 and 1.0 V. The stretch row powerdown holds it at ff 85 C, and the own
stretch row sleep_current prints it at every corner.

Both decks are written by ``python3 -m pulden.bench.decks`` and read by
``pulden.bench.startup`` and ``pulden.bench.powerdown``.
``tests/test_startup.py`` runs the startup deck on a behavioural stand-in of
``vtc`` whose ramp current rises through one RC of 50 ns. It holds
settling_us within 1% of ln(1000) x 50 ns = 345.4 ns, every wake's edge
within 1% of 0.7005 + 0.7143 + 0.020 us = 1.4348 us, and the earliest START
within one halving above the hand value of 212 ns. A stand-in whose ramp
stays armed through power-down, as the logic was before review finding 10,
passes the first two wakes and fails the cut one with its edge 1.85 us late.

.. list-table:: Start-up and sleep on the extracted ``vtc``, ``signoff run signoff/vtc.toml`` on commit 4051c13 (startup, ref_settle and powerdown benches)
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt 0 C
     - tt 85 C
     - ss 0 C
     - ss 85 C
     - ff 0 C
     - ff 85 C
   * - EN rise to the first valid edge, each of the three wakes (us), row startup 2.0
     - 1.453
     - 1.473
     - 1.610
     - 1.633
     - 1.312
     - 1.330
   * - worst first conversion against the third, over the wakes (LSB)
     - +0.022
     - +0.011
     - +0.013
     - +0.010
     - +0.011
     - +0.011
   * - full-scale conversion, third of the first wake (us)
     - 0.753
     - 0.772
     - 0.909
     - 0.932
     - 0.612
     - 0.629
   * - settling_us (us)
     - 0.392
     - 0.406
     - 0.458
     - 0.471
     - 0.334
     - 0.349
   * - settling_us of ``vtc_ref`` and ``vtc_isrc`` alone, ref_settle (us)
     - 0.385
     - 0.399
     - 0.450
     - 0.462
     - 0.327
     - 0.345
   * - predicted settling (us)
     - 0.341
     - 0.362
     - 0.403
     - 0.423
     - 0.286
     - 0.309
   * - prediction short by (%), row startup_prediction 25
     - 15.0
     - 12.3
     - 13.7
     - 11.3
     - 16.6
     - 13.0
   * - earliest valid START (us)
     - 0.322
     - 0.322
     - 0.356
     - 0.288
     - 0.253
     - 0.253
   * - Vota, held gate node (mV)
     - 245.4
     - 184.2
     - 281.7
     - 219.4
     - 211.8
     - 151.9
   * - ramp current (uA)
     - 0.764
     - 0.754
     - 0.693
     - 0.684
     - 0.850
     - 0.839
   * - VDD current with EN low and every input low (nA), row powerdown 100 at ff 85 C
     - 0.98
     - 16.2
     - 0.23
     - 3.82
     - 4.65
     - 76.3

The three wakes give the same edge within 0.1 ns at every corner, because
every first conversion lies within 0.03 LSB of its third. Note that the later
wakes start warmer than the first. After the 0.4 us of sleep PB and SREF are
back at VDD within 0.4 mV, but the replica node CMP_N still holds 186 mV
(against 0.8 mV at the operating point with EN low) at ss 0 C. These levels
come from the ss 0 C deck of the bench with probes added, run once in ngspice
on commit 4051c13. The first wake covers the cold start.

settling_us of the whole block comes 1.3 to 1.9% after that of the reference
and the pair alone on the ref_settle bench of the same run, which holds both
drains at the Vota of a copy of MN1. The two benches share no deck and no
netlist, so this is the second simulation of the figure. Both read the time
with the same function of ``pulden.bench.common``, which the stand-in test
holds to ln(1000) time constants. The prediction, the same for both, is 11 to
17% short of the whole block.

The earliest valid START comes 0.25 to 0.36 us after EN rise, 0.07 to 0.18 us
before the current is within 0.1%, because the ramp averages the current
error. That leaves the datasheet's START at 0.70 us 0.34 to 0.45 us of margin.

The sleep current peaks at ff 85 C with 76.3 nA, 24% inside the stretch row.
Of it, 15.1 nA flow in ``vtc_ref`` with the pair and 12.9 nA in ``vtc_cmp``
(their own benches, ref_settle and cmp_delay, in the same run), and the
remaining 48.3 nA in the core, the replica chain and the logic, which we have
not split further. The review of change K found 59.7 nA at ff 85 C on its own
netlist, whose precharge switch was driven by an added inverter. We have not
traced the difference. At the other corners the block draws 0.23 to 16.2 nA.

The startup bench takes 44 to 56 s a corner and the powerdown bench about 1 s
on the two-core CI run of commit 4051c13, two runs at a time.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Budget
     - Plan
     - Drawn
   * - active supply, worst corner
     - 33.5 uA in the plan's table, of it 5 uA for the fix of the kick, against the 50 uA row
     - 27.8 uA at ff 0 C, of it 2.56 uA in the replica chain (supply bench and ``build/vtc/prediction.json`` on commit 815765d)
   * - comparator's share of the edge noise
     - 125 uV
     - 98.3 uV of the comparator at ff 85 C (cmp_noise row, commit 815765d) and 61.0 uV of the replica node at ff 85 C (``.noise`` of the extracted block with the boost, review of change K), 115.7 uV together
   * - area
     - 20,000 um2 (row area)
     - 19,063 um2 (commit 815765d)
