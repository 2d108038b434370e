VTC design rules
================

These rules apply to the control logic, the noise overlay and the startup bench
of the VTC. They come from findings 10 to 13 and 16 to 18 of the design review.
The control logic ``vtc_logic``, the overlay's hold checks and the startup
bench are built (notes of ``vtc``, sections Control logic and Wake and sleep,
and of ``vtc_core``). The noise bench is not built yet and must meet them when
it is.

Control logic
-------------

The logic keeps two states, the arming of OUT and OUT itself. A rising edge of
START arms OUT, and the first "crossed" level of the comparator while armed sets
it. EN low and SMP high both disarm, and SMP high also clears OUT, whatever the
level of EN. Both are level conditions and override the START edge, so a START
edge during sleep or track arms nothing. EN low also clears OUT and resets the
phase state to stop (ramp switch open, diode closed), so every latch has a
defined state at first power-up, and the logic draws no static current.

.. list-table::
   :header-rows: 1
   :widths: 12 12 36 20 20

   * - EN
     - SMP
     - Event
     - Arming
     - OUT
   * - low
     - low
     - none
     - cleared
     - cleared
   * - any
     - high
     - none
     - cleared
     - cleared
   * - high
     - low
     - START rises
     - set
     - held
   * - high
     - low
     - comparator reads "crossed" while armed
     - held
     - set

We use levels rather than edges because the comparator output means nothing
without its bias. With EN low it can rest at either level, and in track it
compares VIN with Vota and reads "crossed" for every input below Vota. An arming
left over from an interrupted ramp would otherwise set OUT in sleep, or before
START after the next wake (START at VIN = 0.5 V, EN low 0.3 us later, wake with
VIN = 50 mV against Vota near 250 mV, figures from the review's arithmetic).

The startup bench wakes the block from two states besides the first power-up:

- after a finished conversion, with OUT high when EN falls;
- after an interrupted ramp, with START at VIN = 0.5 V and EN falling 0.3 us
  later, before any crossing at every corner.

In every case OUT must stay low from SMP rise until the first crossing after
START, and must not rise while EN is low. An OUT rise before that crossing makes
the conversion invalid. The bench prints enable_to_edge_us as the worst of its
cases, so an early or missing edge fails the startup row.

Noise overlay
-------------

The overlay injects the comparator with its whole input-referred noise. The
density is taken from ``.noise`` with the comparator balanced at the crossing,
its loads and later stages included, and is fitted to a white and a 1/f term
like the other sources. The input pair alone is not enough. Loads with the same
gm as the pair double the noise power, which moves the comparator from 125 uV to
177 uV and lets edge_noise pass a converter with 298 uV of true jitter (the
review's arithmetic).

An overlay cannot open a net for a series source at a comparator input, so the
noise stays at the drain-to-source of the two input devices. Each carries half
of the input-referred density times the square of the pair's gm at balance.

The comparator overlay is checked against its ``.noise`` total on a static hold
case, like the track network and the ramp source. With the comparator held at
balance, the rms over a long transient with the comparator overlay alone,
referred to the input through the small-signal gain at balance, must agree with
the integrated input-referred ``.noise`` total within 10%. The observed node
must lie after the last stage that contributes, and the hold point must keep it
in its linear range over the noise swing.

.. list-table::
   :header-rows: 1
   :widths: 24 26 22 28

   * - Source
     - Injected at
     - Operating point for ``.noise``
     - Hold check against ``.noise``
   * - sampling network
     - in series with VIN
     - track
     - Cs voltage with the switches in track
   * - ramp current source with its reference and gate line
     - gate node of MN1
     - ramp, gate node held at that corner's Vota
     - ramp current integrated on a capacitor equal to Cs over the full-scale
       ramp, against the window-weighted ``.noise`` density
   * - MN1
     - drain to source of MN1
     - ramp, mid-scale
     - MN1 alone at the ramp operating point, its current integrated on a
       capacitor equal to Cs
   * - comparator, whole
     - drain to source of each input device, scaled to the whole density
     - balanced at the crossing, loads and later stages included
     - input-referred rms at balance

Startup bench
-------------

settling_us is the time from EN rise until the ramp current, fed into a held
node, stays within 0.1% of its final value. The node is held by a bench source
at that corner's gate-node voltage (Vota), as for the ramp source's ``.noise``,
with the switches set so that only the ramp current flows into that source. On
the whole block the diode switch stays closed from EN low through track, so
MN1's drain is held at the same Vota as the gate node and the switch carries
no current. The final value comes from an operating point with EN high, so the
length of the run does not bias the figure. settling_us is the last instant at
which the current lies outside the band, measured from EN rise.
startup_prediction compares it with Pulden's predicted reference settling time
(divider RC, gate-line slew and loop settling to 0.1%).

The earliest START with a valid first conversion is still searched for, but it
is printed as a separate figure and is not compared with the prediction. The
ramp integrates the current error, so a conversion is already valid while the
current is about 1.4% low. By the plan's budget that START comes near 0.47 us,
while 0.1% is reached at 0.60 us (the review's arithmetic).

.. list-table::
   :header-rows: 1
   :widths: 26 48 26

   * - Figure
     - Meaning
     - Judged by
   * - enable_to_edge_us
     - EN rise to the first valid OUT edge at the datasheet timing, worst of
       the wake cases
     - startup row, 2.0 us
   * - settling_us
     - EN rise until the ramp current stays within 0.1%
     - startup_prediction
   * - prediction_error_pct
     - settling_us against Pulden's prediction
     - startup_prediction, 25%
   * - earliest_start_us
     - earliest START with a valid first conversion
     - no row, printed only
