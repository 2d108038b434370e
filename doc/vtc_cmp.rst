Comparator (vtc_cmp)
====================

The comparator reports the zero crossing of the capacitor voltage. Its positive
input CMP_P joins MN1's drain during the ramp and falls from Vota + Vin towards
Vota. Its negative input CMP_N is the core's Vota replica, decoupled by about
1.1 pF inside ``vtc_core``. Before START the core holds CMP_P at VDD, so the
comparator reads "not crossed" until the ramp reaches Vota.

The first stage is a PMOS pair on a tail source with an NMOS mirror load. Its
output FIRST drives a common-source NMOS with a PMOS current-source load
(SECOND), and an inverter gives CROSSED. A bias diode sets the tail and the
second-stage load. Its current comes from two long NMOS in series whose gates
are on EN, so EN low removes the bias without a separate switch. Both inputs
reach gates only.

CROSSED is low while CMP_P is above CMP_N. The pair side on CMP_P (A) feeds
FIRST, so FIRST rises as CMP_P falls below CMP_N, SECOND falls and CROSSED rises.

With EN low the bias line and SECOND are pulled to VDD and FIRST to VSS. No
current flows and CROSSED is low. An inverter of its own gives ENB for the
FIRST pull-down.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Description
   * - VDD, VSS
     - 1.2 V supply and ground
   * - EN
     - high for active, low turns every current off
   * - CMP_P
     - positive input, MN1's drain in the ramp, VDD before START
   * - CMP_N
     - negative input, the Vota replica (0.15 to 0.28 V over the corners)
   * - CROSSED
     - high once CMP_P is below CMP_N, low with EN low

The layout also labels FIRST, MIRROR, TAIL, SECOND, BIAS, ENB and STACK on
their Metal2 tracks. The noise overlay injects into FIRST, MIRROR and TAIL.

Sizing
------

``size_cmp(tables, votas)`` takes the device tables and the core's Vota at each
corner. The pair's finger width puts it at a gm/I of 23.5 /V at tt 0 C for a
13 uA tail. The density is read from the pair table at 4 um and scaled to the
pair's 0.5 um length. The mirror is the narrowest 4 um long NMOS whose Vgs at
half the tail current leaves the pair's source-drain voltage 30 mV beyond its
vdsat at every corner. The table's PMOS has its bulk 0.4 V above its source
where the pair has about 0.65 V, so the table puts Vsg some 40 mV low and the
margin is small on purpose. The second-stage NMOS runs at the mirror's current
density, so the second stage trips with the first stage balanced.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Device
     - W/L (um)
     - Rule
   * - pair, A (MA1 to MA4) and B (MB1 to MB4)
     - 4 x 6.065/0.5 a side
     - gm/I of 23.5 /V at tt 0 C, row D ABBAABBA D with dummies
   * - tail MTAIL
     - 6.5/1
     - 13 times the bias diode
   * - bias diode MBIASP, second-stage load MLOAD
     - 0.5/1
     -
   * - bias NMOS MBIASN, MBIASS
     - 0.15/10, two in series
     - about 1.1 uA at ff 0 C
   * - mirror MMIR, MCOPY
     - 5/4
     - pair headroom at ff 85 C
   * - second stage MGAIN
     - 0.77/4
     - mirror density
   * - inverter MOUTN, MOUTP
     - 0.3/0.13, 0.6/0.13
     -
   * - enable switches
     - 0.3/0.13
     -

The sizes are those that ``write_cmp_views`` wrote from the device tables and
``prediction.json`` of the build on commit fc90197. The gate capacitance of the A
side on CMP_P is 51 to 57 fF at balance, 25 fF while CMP_P is held at VDD and
21 fF with 500 mV of overdrive (PSP operating point of the schematic at tt 0 C,
ss 0 C and ff 85 C). The extraction adds about 3 fF of wiring.

Layout
------

The NMOS sit in one row inside a ptap ring and the PMOS continue the row in an
N-well inside an ntap ring. The input pair leads the PMOS part, next to the
mirror, so that FIRST and MIRROR stay short. Sources and drains reach a Metal2
channel below the row and the gates a channel above it. A net in both channels
is joined by a Metal3 column over the row at its first gate. The cell measures
1849 um2, above the 1500 um2 of the area budget.

Bias current and dummies use single-finger PCells. The 0.15 um bias fingers
have their gate pad moved up, because the PCell widens their source and drain
to the contact size (Gat.d).

Benches
-------

Both benches run on the extracted netlist at every corner. The cmp_delay figures
below are from ``signoff run signoff/vtc.toml`` on commit fce4986 (815765d gives the same) and the
cmp_noise_hold figures from the run on commit fc90197
(``build/signoff/vtc/spec/cmp_delay`` and ``cmp_noise_hold``).

cmp_delay
~~~~~~~~~

The deck ``benches/cmp_delay.sp`` feeds CMP_N from a bench copy of the replica
(3.3/2 um at 0.6 uA with 1.1 pF), so that the comparator's kickback on CMP_N
shows. A second copy, left alone, gives the true Vota. A deck cannot read the
build's figures, so the post script compares that Vota with the corner's
``vota_v`` in ``build/vtc/prediction.json`` and fails beyond 20 mV. The copy
runs at 0.18 uA per um of width, inside the drawn replica's 0.17 to 0.21 uA
per um (4.1/2 um at 0.69 to 0.85 uA), and its Vota lies 1.3 to 8.6 mV from the
build's. CMP_P waits 50 mV above the bench's Vota, as the core's precharge
holds it, is released to Vota + Vin within 2 ns at START and then falls at the slope
through Vota and 150 ns past it. The slopes are 0.5 and 1 mV/ns, the ends of the
ramp row (1.0 and 0.5 us full scale), for Vin of 50 and 500 mV. EN is low for
the first 100 ns and again at the end. A DC sweep of CMP_P gives the offset. The
post script ``python3 -m pulden.bench.cmp_delay`` reads the waveforms.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns (worst)
     - delay at 50 / 500 mV, slow (ns)
     - difference slow / fast (ns)
     - offset (mV)
     - current_ua
     - off_na
     - Vota, bench diode / build (mV)
   * - tt_0
     - 31.9
     - 31.7 / 31.9
     - -0.22 / -0.33
     - 0.76
     - 15.3
     - 3.7
     - 247.8 / 244.7
   * - tt_85
     - 41.8
     - 41.4 / 41.8
     - -0.39 / -0.50
     - 0.75
     - 11.4
     - 7.0
     - 186.9 / 183.3
   * - ss_0
     - 34.5
     - 34.3 / 34.5
     - -0.20 / -0.30
     - 0.79
     - 13.4
     - 3.3
     - 288.2 / 281.1
   * - ss_85
     - 44.4
     - 44.0 / 44.4
     - -0.36 / -0.46
     - 0.77
     - 10.1
     - 5.3
     - 227.4 / 218.8
   * - ff_0
     - 30.2
     - 29.9 / 30.2
     - -0.24 / -0.37
     - 0.79
     - 17.0
     - 3.6
     - 209.6 / 210.9
   * - ff_85
     - 40.8
     - 40.4 / 40.8
     - -0.42 / -0.54
     - 0.82
     - 12.6
     - 12.9
     - 148.9 / 150.9

No corner shows an early rise (early_ns is 0 at all six). CROSSED stays below
1 uV with EN low. The six corners take 12 s in all.

The delay measurement was compared with a hand value. A CROSSED that charges
through an RC of 10 ns after the crossing gives 6.93 ns (tau ln 2) in
the unit tests.

cmp_noise_hold
~~~~~~~~~~~~~~

The command bench ``python3 -m pulden.bench.cmp_noise_hold`` runs at each corner:

- Vota of the corner from ``build/vtc/prediction.json``, and the trip point
  from a DC sweep of CMP_P;
- ``.noise`` at FIRST with both inputs at Vota, and the gain from CMP_P to
  FIRST, so the whole comparator's noise is referred to its input through the
  first stage's gain;
- the transfer of a test current between FIRST and TAIL, and between MIRROR and
  TAIL, into FIRST. The ratio of the input's transfer to that of a side's
  current is that side's gm, found without the device names that the
  extraction renumbers;
- a white and 1/f fit of the input-referred density from 1 kHz to three times
  the first stage's corner, and an overlay source per side from drain to
  source with half that density times the side's gm squared;
- a transient with the overlay alone, FIRST read at 1000 instants three time
  constants apart after 20 time constants, against the ``.noise`` density at
  FIRST weighted for the same count and spacing.

FIRST must sit at least four spreads away from its trip level, or the second
stage would leave its rail and the first stage would not be linear. The bench
fails otherwise (margin_sigmas).

noise_uv is the input-referred rms weighted for 200 conversions 2 us apart, as
the noise bench sees them. It is taken at balance rather than at the trip,
where the Miller effect of the second stage would lower the bandwidth and the
figure. The second stage's own noise reaches FIRST only through its gate-drain
capacitance, so it is left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_uv
     - tau_ns
     - gain
     - gm a side (uS)
     - hold_signed_pct
     - fit deviation (%)
   * - tt_0
     - 75.1
     - 13.4
     - 44.4
     - 149
     - -4.5
     - 19
   * - tt_85
     - 92.5
     - 14.5
     - 40.4
     - 97
     - -2.3
     - 27
   * - ss_0
     - 71.4
     - 21.8
     - 48.4
     - 137
     - -0.5
     - 12
   * - ss_85
     - 87.5
     - 23.9
     - 44.2
     - 88
     - -3.9
     - 20
   * - ff_0
     - 79.0
     - 9.4
     - 40.4
     - 159
     - -3.3
     - 24
   * - ff_85
     - 98.3
     - 12.1
     - 35.9
     - 103
     - -0.8
     - 28

The worst corner is ff 85 C, where the pair has the least headroom and the first
stage the least gain. Every hold error is negative (-0.5 to -4.5%), which fits
the variance that the trnoise interpolation loses between its points. With the
replica's 74.3 uV there, the comparator and the replica together come to
123.4 uV against the 125 uV share. Each corner takes about 80 s. The fit deviates most above the pole, where the pair's induced
gate noise rises, but the hold check holds there because the first stage
filters that part.

The overlay scaling was compared with a hand value. 20 nV/sqrt(Hz) at the input
with 100 uS a side gives 2e-24 A2/Hz per side in the unit tests.

Open points
-----------

- The first stage's time constant meets 10 ns at ff 0 C (9.3 ns) with little
  to spare. The input-referred noise of a single pole is near 2kT(1 +
  gm_mirror/gm_pair)/(gm tau), so a shorter time constant at the same noise
  needs more pair current, and ff 0 C already draws 17.0 uA of the 20 uA.
- Released from VDD, as first drawn, CMP_P kicked CMP_N by 1.9 to 2.4 mV at a
  50 mV input against 1.1 to 1.3 mV at 500 mV, and the delay at 50 mV was 0.73
  to 1.41 ns longer. Released from 50 mV above Vota, the kick is 0.7 to 0.9 mV
  at 50 mV and 1.1 to 1.3 mV at 500 mV, and the delay at 50 mV is 0.20 to
  0.54 ns shorter, in this bench whose CMP_N is a single replica diode without
  the core's extra fingers. On the whole block, with the core's faster replica
  node, the difference is within 0.022 LSB (row cmp_delay_spread, notes of
  ``vtc``).
- The extraction roughly doubles the first stage's time constant against the
  schematic, from coupling between the long tracks of the shared channels.
- The area is 1849 um2 against 1500 um2.
- The row cmp_delay_spread of the transfer bench holds the delay difference on
  the whole block. The offset is printed but has no row, because it only shifts
  every conversion by the same time.
