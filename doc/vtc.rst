Converter (vtc)
===============

The block ``vtc`` is one channel of the start-voltage-controlled converter. It
places the sample-and-ramp core ``vtc_core`` (with the current-source pair
``vtc_isrc`` inside), the reference ``vtc_ref``, the comparator ``vtc_cmp`` and
the control logic ``vtc_logic``. SMP high tracks VIN on Cs. The falling edge of
SMP takes the sample, and the level shift stacks Cs on MN1. The rising edge of
START opens MN1's diode and starts the ramp, and OUT rises at the first
comparator crossing after it. The time from START to OUT is proportional to
VIN, 1.45 ns per millivolt at tt 85 C (the endpoint slope of the transfer
bench on commit 233b8ac). OUT stays high until SMP rises again or EN falls.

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
     - 1.2 V and ground, both on Metal5 at the bottom edge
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
line PB of the plan are not ports yet. PB and SREF are labelled inside for the
benches.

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
logic draws leakage only (0.8 nA at tt 27 C on the schematic, from
``tests/test_logic.py``).

.. list-table:: Switch phases (switch closed = X)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Phase
     - SW_SMP
     - SW_BOT
     - SW_LS
     - SW_DIO
     - SW_RAMP
     - SW_HOLDB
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
SW_CINB of the core). SW_HOLDB is low when the hold switch is closed.

Every order of the plan is set by a gate that waits for the switch before it:

- At SMP fall SW_BOT opens first, a stage of 1.5 um long devices later SW_SMP,
  and a second slow stage later SW_LS closes.
- At SMP rise SW_LS opens before SW_BOT closes.
- At START SW_DIO opens and SW_HOLDB rises before the ramp switch closes.
- At OUT, or EN low during the ramp, both halves of the ramp switch open before
  SW_DIO closes and SW_HOLDB falls.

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
     - 0.68
     - 0.61
     - 0.79
   * - SW_HOLDB rise to the ramp switch closing
     - 0.54
     - 0.49
     - 0.61
   * - ramp switch open to SW_DIO rise
     - 0.34
     - 0.30
     - 0.40
   * - START to the ramp switch closing
     - 1.16
     - 1.01
     - 1.38
   * - CROSSED to OUT
     - 0.47
     - 0.38
     - 0.58

The gaps come from ngspice with ``tests/cases/logic/timing.sp`` on the
schematic of commit 233b8ac. ``tests/test_logic.py`` holds every gap to 0.2 ns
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
channel. Seven Metal2 tracks between the logic and the core's ring carry them
to the core's switch tracks, which they reach on Metal3. The reference and the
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
  and 7976e89), because CMP_P falls by most of VDD at START and the coupling
  kicks the replica node.
- VIN leaves the lower channel downwards, passes above the capacitors and runs
  down between the pair and Cs. Nothing is routed under Cs.
- The logic's ptap strip takes VSS from the VSS column, and its ntap strip
  takes VDD from the core's VDD bus, because SREF and PB run over the strip.

.. list-table:: Outline, from ``python3 -m pulden build`` on commit 233b8ac (``build/vtc/layout.json``)
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Bounding box
     - 212.44 x 88.36 um
   * - Area
     - 18,773 um2, against 20,000 um2 (row area)
   * - Cs, 27 x 27 um
     - 729 um2
   * - rppd of the current-source pair with its dummies
     - 1,928 um2
   * - ``vtc_logic``
     - 1,237 um2

``signoff run`` passes drc, lvs, pex and lef for ``vtc`` and each cell.

Benches
-------

The transfer bench converts 46 inputs from 50 to 500 mV in one transient (50
to 60 mV in 1 mV steps, then 35 steps of 12.57 mV), after one warm-up conversion
at 500 mV, and then checks an edge at 0 V and at 5 mV. Each slot tracks for
0.25 us, holds for 0.1 us, and leaves 1.15 x VIN / 0.5 V x 1 us + 0.15 us after
START. The deck is written by ``python3 -m pulden.decks``. The post script
takes the endpoint INL of START to OUT against VIN at 9 bits, with the LSB of
time set by the endpoint line. It fails the run if any conversion has no START
or no OUT edge, or OUT is high before START. The deck runs with Gear integration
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

Transfer: ``signoff sim signoff/vtc.toml transfer -j 6`` on commit 233b8ac, on
the extracted netlist. Supply: ``signoff sim signoff/vtc.toml supply -j 6`` on
the same commit.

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
     - 0.86
     - 1.08
     - 0.69
     - 0.90
     - 1.01
     - 1.31
   * - full-scale ramp, START to OUT at 500 mV (us), row ramp 0.5 to 1.0
     - 0.753
     - 0.775
     - 0.907
     - 0.933
     - 0.613
     - 0.633
   * - against the predicted ramp (%), row slope_prediction 25
     - 5.0
     - 6.4
     - 4.7
     - 6.0
     - 5.4
     - 7.2
   * - ramp from the endpoint slope (us)
     - 0.717
     - 0.726
     - 0.869
     - 0.881
     - 0.580
     - 0.587
   * - offset, the endpoint line at 0 V (ns)
     - 35.5
     - 48.4
     - 37.9
     - 52.4
     - 32.8
     - 45.6
   * - START to OUT at 0 V (ns)
     - 48.9
     - 63.6
     - 54.7
     - 70.3
     - 43.8
     - 58.4
   * - START to OUT at 5 mV (ns)
     - 52.8
     - 67.5
     - 59.2
     - 74.9
     - 46.9
     - 61.5
   * - mean VDD current (uA), row supply 50
     - 22.6
     - 19.4
     - 19.9
     - 17.2
     - 25.3
     - 21.7

Every conversion lies below the endpoint line, and the error peaks at 148 to
161 mV, as the review found with the extracted cells and ideal phases (Design
review of the VTC plan, third round). The INL misses the row at tt 85 C, ff 0 C
and ff 85 C and stands in the pending list. The cause is the comparator's kick
at START, which the plan's next step removes.

The prediction error includes the comparator and logic delay, 33 to 52 ns,
because Pulden predicts the ramp alone. The ramp from the endpoint slope lies
within 0.51% of the prediction at every corner.
