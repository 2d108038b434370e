Reference amplifier (vtc_ref)
=============================

The cell holds SREF of ``vtc_isrc`` at 2/3 VDD, so that the reference branch
carries VDD/(3R). A divider of three matched rppd legs sets the target at the
tap. An amplifier compares SREF with the tap and drives the gate line PB. A
higher PB gives less current and a higher SREF, so PB must rise while SREF is
below the tap. The pair's reference PMOS acts as a source follower from PB to
SREF inside the loop.

The amplifier is a current-mirror OTA with one high-impedance node, the gate
line itself:

* an NMOS input pair (SREF on side A, the tap on side B), two 10/1 um fingers a
  side, ABBA with a dummy at each end;
* PMOS diode loads of two 6/0.5 um fingers a side, ABBA with dummies;
* two output PMOS fingers of 6/0.5 um on each side, so the mirror ratio is 1.
  Side B sources into PB. Side A feeds an NMOS mirror of 1/4 um that sinks
  from PB;
* a tail resistor to VSS through an EN switch. While SREF starts at VDD the
  common source rises, so the tail current grows by about 60% and the gate line
  slews faster.

The input common mode is 0.8 V and the gate line sits at 0.31 to 0.44 V, so a
stage with its output on the input pair's drains cannot reach it. The short
loads and the 1 um input keep the mirror poles and the SREF pole near 1.3 times
the crossing, which gives 53 to 55 degrees on the extraction.

With EN low the tail and divider switches open, the loads and the gate line are
pulled to VDD, and an inverter's ENB pulls the NMOS mirror to VSS. The pair
then has PB at VDD and carries no current. Every node is held by a device, and
the inverter draws no static current.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground, also the body of every rppd
   * - EN
     - input
     - high enables the amplifier, its tail and the divider
   * - PB
     - output
     - gate line of ``vtc_isrc``, at VDD with EN low
   * - SREF
     - input
     - source of the reference PMOS, a gate of the input pair

Sizing
------

``size_ref(pair, tables, tail_current, divider_current)`` takes the pair's
sizing and the device tables and uses no simulation.

* Each divider leg is VDD / (3 x 3 uA) = 133.3 kohm as two equal sections of
  four segments, placed 123321 with a dummy at each end. The legs do not follow
  the pair's R, so the divider draws 3 uA at the typical sheet resistance for
  every pair that ``size_vtc`` tries.
* The tail resistor gives 1.6 uA at the corner with the least current, from
  (0.8 V - Vgs of the input finger) / (1.6 uA x the corner's rppd scale).
  The amplifier then draws twice its tail, 3.2 to 4.7 uA over the corners.
* The divider switch lifts the tap by Ron / (6 Rleg). Its width is the smallest
  in 0.5 um steps that keeps this below 1e-3 at every corner (1.5 um at
  0.13 um).
* The MOS sizes are fixed. The input pair keeps about 0.25 V across it at
  ss 0 C.

``size_vtc`` calls ``size_ref`` for every trial pair, because the ramp source's
``.noise`` that sizes Cs is taken with this cell's schematic on SREF. The build
writes the views of the drawn pair's reference to ``build/vtc_ref`` with its
``sizing.json``, and ``ref.prediction(devices, tables, corners, votas)`` adds
``ref_settling_s`` and its terms to each corner of ``build/vtc/prediction.json``.

Layout
------

One row holds the NMOS devices inside a ptap ring, then the PMOS devices in an
N-well with an ntap at each end (the middle PMOS would otherwise lie more than
20 um from a tie, LU.a). Sources and drains meet in a Metal2 channel below the
row, gates in a channel above. The rppd row hangs below the lower channel inside
the same ring. Five Metal3 columns left of the ring join the nets that appear in
both channels (N1, N2, N3, ENB, TAP), 2 um apart to limit their coupling. The
ports and TAP, which the bench probes, are labelled on their tracks, and the
cell covers 5,170 um2.

Measured figures
----------------

The bench ``benches/ref_settle.sp`` puts ``vtc_ref`` on ``vtc_isrc`` and holds
both drains at the corner's Vota. A copy of the ramp current into MN1 of
``vtc_core`` (4.1/2 um) gives Vota at the operating point, which then holds the
drains through the transient. The post script reads the bench's XMN1 and fails
unless it equals ``devices.mn1`` of the prediction, and a unit test holds it
equal to the committed netlist of ``vtc_core``. A deck bench receives the
extracted netlists of every cell it instantiates, so both cells are simulated
as extracted. A command bench receives only the cell it names. The deck runs, in one ngspice session:

* an operating point with EN high, for the final ramp current, the supply and
  the reference current against the same pair whose SREF is held at 2/3 VDD by
  an ideal amplifier;
* the loop gain, broken at SREF with Middlebrook's voltage and current
  injections;
* a sweep of a level shift between the amplifier's output and the gate line.
  The floor is the lowest amplifier output at which SREF still lies within
  1 mV of its unshifted value;
* the start-up, EN rising at 50 ns from an operating point with EN low;
* an operating point with EN low, for the current of both cells.

``python3 -m pulden.bench.ref_settle`` reads the bench's files and prints
settling_us, phase_margin_deg, floor_margin_v and prediction_error_pct. Six
corners take 8 s on two cores.

Figures from ``signoff run signoff/vtc.toml`` on commit fc90197
(``build/signoff/vtc/spec/ref_settle``), on the extracted cells of the drawn
pair (Cs 1.0978 pF). In the same run DRC, LVS (35 devices, 5 ports), PEX
(295 fF of wiring) and LEF pass for ``vtc_ref``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Predicted (us)
     - Phase margin (deg)
     - Unity gain (MHz)
     - Gate line (V)
     - Floor margin (V)
     - Current error (%)
     - Supply (uA)
     - EN low (nA)
   * - tt_0
     - 0.385
     - 0.341
     - 52.7
     - 7.11
     - 0.349
     - 0.079
     - 0.160
     - 6.51
     - 0.11
   * - tt_85
     - 0.399
     - 0.362
     - 54.2
     - 5.81
     - 0.398
     - 0.077
     - 0.032
     - 6.81
     - 4.4
   * - ss_0
     - 0.450
     - 0.403
     - 53.0
     - 6.30
     - 0.307
     - 0.073
     - 0.380
     - 5.70
     - 0.023
   * - ss_85
     - 0.462
     - 0.423
     - 54.4
     - 5.17
     - 0.357
     - 0.071
     - 0.184
     - 5.99
     - 1.3
   * - ff_0
     - 0.327
     - 0.286
     - 52.4
     - 8.10
     - 0.393
     - 0.085
     - 0.037
     - 7.47
     - 0.5
   * - ff_85
     - 0.345
     - 0.309
     - 53.9
     - 6.57
     - 0.441
     - 0.081
     - 0.209
     - 7.81
     - 15

The prediction is 9 to 15% short at every corner. The start-up settles in about
40 ns of start, 130 to 180 ns of slew and 180 to 240 ns of recovery after an
overshoot of 12 to 18% of the current.

Prediction
----------

``ref.settling_parts`` adds three terms, each from the device tables and the
sizes:

* start. Side A's diodes fall from VDD by their Vsg and the output branch
  charges the NMOS mirror's gates to their Vgs, with the boosted tail and the
  kit's oxide capacitance (15.4 fF/um2) over the gate areas on N1 and N3;
* slew. The gate line's charge falls at the mirror ratio times the tail. The
  tail stays boosted until PB is within the source's drop (VDD - 0.8 V) of its
  level, and it then falls linearly to its steady value as SREF follows PB;
* recovery. The loop is an integrator (B gm of the input pair times the
  follower's gain over the gate line's capacitance) with one lumped higher
  pole at 53 degrees of phase margin. The gate line overshoots by the slew rate
  over that pole, and the current's error then decays at half the pole.

Noise
-----

A ``.noise`` of the ramp current with the schematics of both cells, against the
same pair with an ideal, noiseless SREF, gives the amplifier and divider as a
voltage at SREF (the square root of the excess density, times the corner's
unit R), with ``pulden.noise.source_noise_deck`` and ngspice's per-device
output. These runs were scripts of their own, outside the project's benches,
on the pair of Cs 1.147 pF, before (mirror ratio 0.5, legs of R/6) and after
the change; they were not repeated on the drawn pair of 1.0978 pF:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt_0
     - After, tt_0
     - After, ff_85
   * - 1 kHz (nV/sqrt(Hz))
     - 452
     - 518
     - 581
   * - 100 kHz to 1 MHz, rms density (nV/sqrt(Hz))
     - 75
     - 74
     - 84
   * - divider alone in that band
     - 29
     - 36
     - 40

In the band the largest terms after the change are the output PMOS (40), the
divider (36), the loads (28 and 27 a side) and the NMOS mirror (19), against
18 for each side of the input pair. At 1 kHz the PMOS flicker dominates (output
PMOS 347, loads 244 and 237). The mirror ratio of 1 roughly halved the output
devices' share, but the divider at 3 uA and the shorter PMOS took it back. With this cell,
``python3 -m pulden build`` gives Cs = 1.098 pF (1.147 pF before).

Open points
-----------

* The noise stays near 75 nV/sqrt(Hz) white with a 1/f corner above 100 kHz,
  against the 45 nV/sqrt(Hz) and 30 kHz aimed for. Within 5 uA the
  current-mirror OTA cannot reach it: the divider alone takes 36 nV/sqrt(Hz) at
  3 uA, and every PMOS in the signal path adds about as much as an input
  device. Larger PMOS areas lower the flicker noise but bring the mirror poles
  below the crossing. A first stage with rppd loads is the remaining option.
* The supply reaches 7.81 uA at ff 85 C against the 8 uA row.
* The settling prediction takes the loop's phase margin as a constant of
  53 degrees, the margin measured on the extraction, rather than computing the
  higher pole from the device capacitances. A change of the amplifier that
  moves the margin will not move the prediction until that constant follows.
