Sample-and-ramp core (vtc_core)
===============================

The core holds the part of the VTC that stores and discharges the sample. VIN
is sampled on the MIM capacitor Cs with its bottom plate on VSS. The bottom
plate then moves to the gate node of MN1 (level shift), and at START Cs is
placed between MN1's gate and drain. The ramp current of ``vtc_isrc`` flows into
the gate node, MN1 holds that node at Vota, and the capacitor voltage falls
linearly from VIN to zero. The comparator, the reference amplifier and the
logic are not part of this cell. Its ramp bench drives the switch gates and
holds SREF with bench sources, and its noise bench puts ``vtc_ref`` on SREF.

The reference branch of the pair feeds the Vota replica, a copy of MN1 on
CMP_N, so both pair drains sit at Vota (design review, change A). Three more
fingers of MN1's size sit on CMP_N, fed from VDD through an rppd chain, so the
replica node settles four times faster without a load on PB. A tap near the
chain's bottom end, PRE, lies 44 to 50 mV above CMP_N. The precharge switch
holds CMP_P at PRE in track, hold and stop, and CMP_P joins MN1's drain through
the comparator input switch in the ramp (design review, change K). No
comparator input touches the floating top plate or the gate node.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port
     - Description
   * - VDD, VSS
     - 1.2 V supply and ground; VSS also ties the ptap ring
   * - VIN
     - input, 0 to 0.5 V
   * - SW_SMP
     - sample switch, VIN to TOP, NMOS, closed when high
   * - SW_BOT
     - bottom-plate switch, BOT to VSS, NMOS, closed when high
   * - SW_LS
     - level-shift switch, BOT to GATE, NMOS, closed when high
   * - SW_DIO
     - diode switch, GATE to DRAIN, NMOS, closed when high
   * - SW_RAMP, SW_RAMPB
     - ramp switch, TOP to DRAIN, transmission gate
   * - SW_CIN, SW_CINB
     - comparator input switch, DRAIN to CMP_P, transmission gate
   * - SW_PRE
     - precharge switch, CMP_P to PRE, NMOS, closed when high
   * - ENB
     - low lets the replica chain conduct (EN inverted by the logic)
   * - PB, SREF
     - gate line and reference source of the pair
   * - CMP_P, CMP_N
     - comparator inputs
   * - TOP, BOT, GATE, DRAIN, PRE
     - probes: the plates of Cs, the gate node, MN1's drain and the chain's tap

Sizing
------

``size_vtc`` sizes the core from the corners of the specification, the device
tables of ``pulden.characterise`` and the ``.noise`` of the degenerated source.
Every figure in this section comes from ``python3 -m pulden build`` on the
commit that added this note (``build/vtc/prediction.json``).

The capacitor follows the thesis bound (Design and implementation of an
Analog-to-Time-to-Digital converter, section 4.2.1, equation 7),
sigma^2 = kT/C (1 + 2 Vin/Vcur), with Vin = 0.5 V and Vcur = I 4kT / Si. Si is
the output density of the ramp source, with its gate node held at the corner's
Vota and SREF held by the schematic of ``vtc_ref``, averaged from 1 kHz to
3/T_ramp = 4.17 MHz. The amplifier's and the divider's noise therefore enter
Cs. ``size_ref`` sizes the reference for every trial pair. Above that
band the rppd body capacitance bypasses the degeneration and the density rises.
Cs is the smallest square cap_cmim on a 0.2 um grid for which the bound meets
190 uV at every corner, each with its own MIM value. A larger Cs shortens R and
lifts Vcur, so the pair, its reference and their ``.noise`` are redone for every
trial and Cs is found by bisection.

The bound at the worst corner, ff 85 C, with the drawn Cs:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cs drawn, 27 x 27 um at typical MIM
     - 1.0978 pF
   * - Cs at ff 85 C (MIM ratio 0.9007 from the tables)
     - 0.9888 pF
   * - kT/C at 358.15 K
     - 70.7 uV
   * - Vcur, band 1 kHz to 4.17 MHz
     - 0.161 V
   * - 1 + 2 Vin / Vcur
     - 7.20
   * - bound
     - 189.7 uV against 190 uV

The comparator keeps its share of 125 uV, so the edge target is
sqrt(190^2 + 125^2) = 227.4 uV against LSB/sqrt(12) = 281.9 uV. The plan expected
Vcur near 0.35 V and 0.55 pF. The density is already above the resistor's own
below 4 MHz, so with an ideal amplifier holding SREF Vcur came to 0.20 to
0.22 V and Cs to 0.8535 pF (design review, change D). The noise of ``vtc_ref``
lowers Vcur to 0.148 to 0.165 V and raises Cs to 1.0978 pF (change F).

.. list-table:: Per corner, from ``build/vtc/prediction.json``
   :header-rows: 1

   * - Corner
     - I (uA)
     - Cs (pF)
     - Vota (V)
     - Vcur (V)
     - Bound (uV)
     - Ramp C x 0.5 V / I (us)
     - Replica node (uV)
   * - tt_0
     - 0.766
     - 1.098
     - 0.245
     - 0.157
     - 159.0
     - 0.717
     - 60.0
   * - tt_85
     - 0.754
     - 1.098
     - 0.183
     - 0.154
     - 183.5
     - 0.728
     - 69.5
   * - ss_0
     - 0.696
     - 1.207
     - 0.281
     - 0.151
     - 154.4
     - 0.867
     - 56.5
   * - ss_85
     - 0.686
     - 1.207
     - 0.219
     - 0.148
     - 178.3
     - 0.880
     - 65.6
   * - ff_0
     - 0.850
     - 0.989
     - 0.211
     - 0.165
     - 164.3
     - 0.581
     - 64.2
   * - ff_85
     - 0.838
     - 0.989
     - 0.151
     - 0.161
     - 189.7
     - 0.590
     - 74.3

The current and Cs of a corner take the rppd and cap_cmim values of its
passive models at its temperature, read from the device tables against Pulden's
nominal model of the same test device. The rppd is 1.1% higher at 85 C than at
0 C, so the predicted ramp differs between the two temperatures of a corner.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - Size (um)
     - Rule
   * - Cs
     - 23.8 x 23.8
     - noise bound above
   * - MN1
     - 4.1 / 2
     - widest of length 2 um whose Vota stays at 0.15 V or more at every
       corner; Vota is 0.151 V at ff 85 C and 0.281 V at ss 0 C
   * - replica
     - 4.1 / 2
     - copy of MN1 at the reference current
   * - replica decoupling
     - 29.6 x 29.6
     - the replica node's ``.noise``, 1 kHz to 1 GHz, within 80 uV of the
       comparator's share at every corner; 74.3 uV at ff 85 C
   * - sample, bottom
     - 0.3 / 0.13
     - 10 time constants within the 0.6 us track at ss 0 C and 0.5 V
   * - level shift, diode
     - 0.3 / 0.13
     - smallest, checked below
   * - ramp switch
     - 0.8 / 0.13 each
     - ramp current drop within 10 mV from Vota to Vota + 0.5 V at ss 0 C
   * - comparator input, hold
     - 0.3 / 0.13
     - smallest; they carry no DC current
   * - pair finger
     - 10 / 4, two a branch
     - 48 nA per um, held at 10 um; 80 um2 of gate a branch

The replica node carries more than the diode's own noise. The reference branch
that feeds it carries the reference PMOS's channel noise and, with ``vtc_ref``
holding SREF in the ``.noise`` run, the amplifier's and the divider's noise as
v/R, so the node comes to more than the 0.75 kT/C of a diode in weak inversion
that the first estimate takes.

Headroom at ss 0 C and 0.5 V, from the device tables:

.. list-table::
   :header-rows: 1

   * - Check
     - Value
     - Limit
   * - sample and bottom switch, (Ron + Ron) x Cs
     - 37.9 ns
     - 60 ns
   * - level shift settling to 0.1%, 7 Ron Cs
     - 50.8 ns
     - 100 ns
   * - diode switch drop at the ramp current
     - 4.2 mV
     - 10 mV
   * - ramp switch drop, worst of Vota, Vota + 0.25 V, Vota + 0.5 V
     - 9.2 mV
     - 10 mV
   * - gate line PB
     - 0.305 V
     - 0.2 V or more
   * - ramp PMOS source-drain voltage at Vota
     - 0.519 V
     - vdsat 0.108 V + 0.05 V

Replica boost and precharge
---------------------------

At START CMP_P moved from VDD to Vota + Vin. The comparator's pair coupled a
kick onto CMP_N, which recovered with the replica node's time constant C / gm
(56 to 106 ns), and CMP_P's charge was dumped on MN1's drain. Both were still
there when a 50 mV input crossed, 58 to 88 ns after START, so the comparator's
delay after the capacitor crossing was about 2 LSB of time longer at 50 mV than
at 500 mV (design review, findings 20 and 21).

``size_boost`` (in ``pulden/vtc/size.py``) sizes two parts by rule:

- Fingers. The kick must have decayed by three time constants when the
  earliest input of the INL range (50 mV) crosses. With one finger at the ramp
  current the ratio tau / t50 reaches 1.23 at tt 85 C, so three more fingers of
  MN1's size (4.1 / 2 um) are added on CMP_N, fed with three times the ramp
  current. Nothing is added on PB.
- Chain. That current comes from VDD through an EN-gated PMOS (1 / 0.13 um,
  gate ENB) and a chain of rppd sections, the same poly as the pair's units, so
  that the chain current follows the ramp current over the resistor corners.
  The chain's resistance is 3 (VDD - Vota) / (m VDD) times the pair's unit,
  averaged over the corners. Its tap PRE lies a fixed fraction of VDD - Vota
  above CMP_N, 50 mV where that difference is greatest, so that the earliest
  conversion sees almost no step of CMP_P at START. The sizing fails if PRE
  comes within 30 mV of CMP_N, which must stay clear of the comparator's
  offset.

The build draws the chain as one serpentine of 0.5 um rppd with 59 bends of
12.745 um (410 kohm), and the tap as 0.5 / 9.495 um with three bends
(20.5 kohm). A chain beyond one serpentine of 99 bends would take several in
series. As first drawn (commit fce4986), fifteen sections of three bends
brought 14 joints with 108 extracted coupling capacitors into the transient
benches. The current deck of noise_hold at tt 85 C then took 281 s, against
206 s with that netlist edited to merge the sections into one serpentine and
drop the joints' capacitors, and 161 s before the fix (each run on a core of
its own). The precharge switch is the
smallest NMOS, driven by SW_PRE of the logic, which opens 0.38 to 0.43 ns
before the comparator input switch closes and closes 0.51 to 0.73 ns after it
opens (``tests/cases/logic/timing.sp`` on the schematic of commit fce4986, whose logic commit 815765d keeps).

.. list-table:: Predicted per corner, ``python3 -m pulden build`` on commit 815765d (``build/vtc/prediction.json``), against an AC run of the extracted vtc_core
   :header-rows: 1

   * - Corner
     - Chain current (uA)
     - PRE above CMP_N (mV)
     - Replica tau alone (ns)
     - Replica tau, predicted (ns)
     - Replica tau, extracted (ns)
     - 50 mV crossing (ns)
   * - tt 0 C
     - 2.23
     - 45.5
     - 67.5
     - 17.3
     - 18.7
     - 71.7
   * - tt 85 C
     - 2.33
     - 48.5
     - 89.2
     - 21.8
     - 23.5
     - 72.8
   * - ss 0 C
     - 1.95
     - 43.8
     - 80.3
     - 21.1
     - 22.4
     - 86.7
   * - ss 85 C
     - 2.05
     - 46.8
     - 106.1
     - 26.6
     - 28.1
     - 88.0
   * - ff 0 C
     - 2.56
     - 47.1
     - 55.6
     - 13.9
     - 15.3
     - 58.1
   * - ff 85 C
     - 2.68
     - 50.0
     - 73.6
     - 17.5
     - 19.2
     - 59.0

The extracted time constant comes from the 3 dB corner of CMP_N's impedance in
an AC run of ``vtc_core`` as extracted by ``signoff run signoff/vtc.toml`` on
commit 815765d, in track with an ideal amplifier holding SREF
(``tests/cases/replica_tau/replica_tau.py``). It lies 6 to 11% above the
prediction, which leaves out the wiring on CMP_N. The same runs put PRE 43.6 to
49.7 mV above CMP_N, and CMP_N 2.0 to 4.7 mV above MN1's drain in track,
because the chain carries 2.8 to 3.2 times the ramp current into three
fingers. That offset is the same for every input, so the endpoint INL does not
see it.

The decoupling capacitor is still sized from the replica node's noise without
the boost, in ``.noise`` of the schematics. The extra fingers lower that noise
(48 to 61 uV against 57 to 75 uV, in the review of the fix, integrated from
1 kHz to 1 GHz on the extracted block), so the figures in
``build/vtc/prediction.json`` stay on the safe side.

Layout
------

``vtc_isrc`` sits on the left, placed whole, and its ports leave its ring on
Metal2 to the right. The switch row holds MRB1 to MRB3, MREP, MN1, MDIO, MLS,
MBOT, MSMP, MRN, MCN and MPRE inside a ptap ring, then MRP, MCP and MCHAIN in
an N-well of their own with an ntap. The replica chain lies below the two
capacitors, heads up. The rppd PCell puts the far head of a long serpentine up
to 0.35 um further out than its first, so a Metal1 bridge as tall as that joins
it to the tap. A channel
above the heads brings CHAIN, PRE and CMP_N to three Metal3 rises, which pass
under the decoupling capacitor, whose lower plate is VSS, and never under
Cs. Sources and drains meet in a channel of Metal2 tracks below the
row and the gates in one above it. Three Metal3 columns between the pair and the
ring join VDD, GATE and CMP_N across the channels and the pair's exits. Cs and
the replica's capacitor sit below the ring, and each plate reaches its track
through a tab (TopMetal1 or Metal5), a via stack and a Metal3 column, so nothing
is routed under Cs. Every port is labelled on metal in the top cell.

From ``signoff run signoff/vtc.toml`` on commit 815765d: the kit's DRC deck
finds no violation, LVS matches the cell, and the cell still measures 9,212 um2,
because the chain fills room that lay empty below the capacitors.

Ramp on the extraction
----------------------

The bench ``core_ramp`` runs 13 conversions from 50 to 500 mV in 37.5 mV steps
in one transient on the extracted netlist. The switch gates come from bench
sources in the plan's order (bottom plate first, diode open before the ramp
switch closes), with the comparator input switch on the ramp switch's phases.
An ideal bench amplifier drives PB to hold SREF at 0.8 V. The crossing is the
capacitor voltage TOP - BOT through zero, with no comparator. The figures below
come from ``signoff run signoff/vtc.toml`` (``build/signoff/vtc/spec/core_ramp``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp at 500 mV (us)
     - Error against C x 0.5 V / I (%)
     - Ramp from the slope (us)
     - Offset at START (ns)
     - INL (LSB)
     - Stored at 50 / 275 / 500 mV (mV)
     - Stored, off the line (LSB)
   * - tt_0
     - 0.7039
     - -1.82
     - 0.7181
     - -14.2
     - 0.015
     - 45.69 / 270.66 / 495.64
     - -0.011
   * - tt_85
     - 0.7163
     - -1.60
     - 0.7293
     - -13.0
     - 0.008
     - 46.64 / 271.61 / 496.59
     - -0.005
   * - ss_0
     - 0.8528
     - -1.59
     - 0.8684
     - -15.5
     - 0.016
     - 45.61 / 270.57 / 495.57
     - -0.016
   * - ss_85
     - 0.8677
     - -1.39
     - 0.8819
     - -14.1
     - 0.006
     - 46.49 / 271.45 / 496.45
     - -0.011
   * - ff_0
     - 0.5690
     - -2.13
     - 0.5821
     - -13.0
     - 0.012
     - 45.75 / 270.71 / 495.68
     - -0.002
   * - ff_85
     - 0.5792
     - -1.88
     - 0.5913
     - -12.0
     - 0.008
     - 46.77 / 271.74 / 496.70
     - 0.004

The rows core_ramp (0.5 to 1.0 us), core_slope_prediction (25%) and core_inl
(1 LSB) hold at every corner. The shortest ramp, 0.569 us at ff 0 C, leaves 14%
to the lower limit. The INL of 0.006 to 0.016 LSB is close to that of the
topology with ideal switches and an ideal source (0.013 to 0.018 LSB at
tt 27 C, ss 0 C and ff 85 C), so the drawn switches and the pair add little.

The ramp at 500 mV is 1.4 to 2.1% shorter than C x 0.5 V / I, while the
full-scale ramp from the slope of the endpoint line lies 0.11 to 0.21% above it.
The difference is an offset of -12 to -16 ns at START. The diode switch opens
10 ns before the ramp switch closes, and in that gap the ramp current already
charges the gate node, which counts towards the ramp, so about 10 ns of the
offset is expected. The rest has not been traced. The offset is the same for
every input, so it leaves the INL alone.

The stored voltage lies 3.3 to 4.4 mV below VIN at every input. The level shift
lifts BOT from VSS to Vota while TOP floats, and the top plate's parasitic takes
its share of the step. The offset is the same for every input (at most
0.016 LSB off the line). By charge conservation the crossing follows the charge
on the bottom plate and the gate node, which the top plate's parasitic does not
change, so the offset does not reach the ramp.

Noise overlay
-------------

ngspice adds no device noise to a transient, so the noise benches add Pulden's
overlay: one ``trnoise`` source for each noise source that the sizing names,
written afresh at every corner from ``.noise`` of the netlist under test.
``pulden.vtc.noise_prediction.densities`` runs ``.noise`` at one operating
point, with ``vtc_ref`` holding SREF. The core tracks a full-scale input, the
gate node is held at the corner's Vota (from an operating point in track with
the diode closed) and MN1's drain at Vota + 0.25 V. Each density is fitted with
a white and a 1/f term from 1 kHz to 3/T_ramp (``pulden.noise.fit_density``,
least squares in relative error).

The two current sources keep their fitted 1/f term, and their white term is then
set so that the full-scale window, with 200 realisations 2 us apart as in the
noise bench, passes what the whole ``.noise`` density passes
(``pulden.noise.window_matched``). The ramp source's density keeps rising above
the fit band, where the rppd body capacitance bypasses the degeneration, and the
window still passes part of that rise. The white term carries it (design
review, change E).

.. list-table::
   :header-rows: 1
   :widths: 18 30 26 26

   * - Source
     - Density
     - Overlay
     - trnoise step
   * - sampling network
     - input-referred at VIN, of the Cs voltage in track
     - voltage source in series with VIN
     - a tenth of R Cs, with R from the white term as 4kT R
   * - ramp source with ``vtc_ref``
     - current into the gate node held at Vota
     - current from ``xdut.GATE`` to ground
     - T_ramp / 25
   * - MN1
     - current into its drain held at mid-scale
     - current from ``xdut.DRAIN`` to ground
     - T_ramp / 25

A current source is a ``trnoise`` voltage driving a 1 S transconductor, because
ngspice's ``trnoise`` current source can stop drawing new values when another
source's breakpoint moves its time point. The white term becomes
NA = sqrt(S / 2 NT) and the 1/f term K / f becomes NAMP = sqrt(pi K). The
linear interpolation between ``trnoise`` points costs about 2% of the sampled
variance at a tenth of R Cs and 1% of a window's variance at T_ramp / 25.

The hold bench ``noise_hold`` checks each source alone against its ``.noise``
density at every corner, on the extracted ``vtc_core`` and ``vtc_ref``. It is a
deck that instantiates both cells, so that signoff extracts both, and its post
script ``python3 -m pulden.bench.noise_hold`` runs ``.noise`` and the transients
on them.
The Cs voltage is read at 1000 instants three time constants apart in track.
Each current is integrated on a capacitor equal to Cs over the full-scale ramp,
after a reset, in 2500 windows back to back. The expected spread is the
``.noise`` density (10 Hz to 1 GHz) weighted by the same window and by what the
mean of the realisations removes (``pulden.noise.window_variance``). The
standard error of a spread is 2.2% at 1000 independent realisations. The
windows of the currents are not independent, because 1/f noise carries over
from one window to the next. At 1000 windows, five runs of the bench gave MN1
hold errors with a mean of -2.6% and a scatter of 2.9%, and one of them read
-9.8% at tt 0 C, so the currents now take 2500 windows (a scatter near 1.8%).
The figures below come from the run of noise_hold in
``signoff run signoff/vtc.toml`` on commit fc90197
(``build/signoff/vtc/spec/noise_hold``), which still took 1000 windows.

.. list-table:: Hold errors, measured spread against the window-weighted ``.noise``
   :header-rows: 1

   * - Corner
     - Sampling network, 1000 (uV)
     - Error (%)
     - Ramp source, 1000 (uV)
     - Error (%)
     - MN1, 1000 (uV)
     - Error (%)
   * - tt_0
     - 58.7 / 59.0
     - -0.5
     - 145.0 / 141.3
     - +2.6
     - 308.6 / 317.6
     - -2.8
   * - tt_85
     - 65.6 / 67.8
     - -3.2
     - 160.9 / 163.5
     - -1.6
     - 309.2 / 311.6
     - -0.8
   * - ss_0
     - 54.7 / 56.3
     - -2.8
     - 136.3 / 135.9
     - +0.3
     - 313.2 / 313.0
     - +0.1
   * - ss_85
     - 63.7 / 64.7
     - -1.5
     - 151.4 / 157.5
     - -3.8
     - 303.4 / 306.1
     - -0.9
   * - ff_0
     - 62.1 / 62.1
     - -0.0
     - 140.5 / 148.3
     - -5.3
     - 315.1 / 324.1
     - -2.8
   * - ff_85
     - 68.2 / 71.3
     - -4.5
     - 162.2 / 171.3
     - -5.3
     - 308.2 / 319.7
     - -3.6

Every source holds within its 10% row at every corner. The white term of the
ramp source is raised by 10 to 19% over the band's fit, while the fit itself
deviates from the density by up to 66% inside the band, because the amplifier's
1/f noise and the rise above 1 MHz do not follow a white and 1/f shape. MN1's
white term is raised by less than 0.1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp white term raised
     - Ramp fit deviation in band (%)
     - MN1 white term raised
   * - tt_0
     - 1.153
     - 58
     - 1.0004
   * - tt_85
     - 1.119
     - 57
     - 1.0006
   * - ss_0
     - 1.131
     - 49
     - 1.0004
   * - ss_85
     - 1.102
     - 49
     - 1.0005
   * - ff_0
     - 1.185
     - 66
     - 1.0005
   * - ff_85
     - 1.144
     - 64
     - 1.0006

Note that ngspice 45 ignores every seed of ``trnoise``, so each run of the
bench gives other figures. Before the window matching, the same bench gave
ramp-source errors of -2.7 to -7.6% with ``vtc_ref`` in place, and -11.5 to
-19.6% with the ideal amplifier of the earlier bench. One of those runs read
-11.3% for the sampling network at ss 85 C with 500 instants, about three and a
half standard errors from the mean, and a second run of that corner gave -3.9%,
so the hold cases now take 1000 realisations each.

The run time of noise_hold is set by its counts. The sampling case steps
1000 instants of three time constants, plus twenty time constants of settling,
at a tenth of R Cs, which is 30,230 ``trnoise`` points at ss 0 C. The current
case steps 2500 windows of the full-scale ramp and their resets at T_ramp / 25,
which is 67,527 points. ngspice takes about five time points for each of them
(133,000 to 136,000 rows in the sampling waveform and 354,000 to 358,000 in the
currents).

The two transients hold PB with a source at the level that ``vtc_ref`` gives in
the operating point, while the ``.noise`` runs keep ``vtc_ref`` in place. The
overlay sources drive held nodes, so the cells in the transients only set the
operating currents, and PB alone sets those. With ``vtc_ref`` in the
transients one corner took 623 to 665 s on one core, 176 to 198 s of it in the
sampling case and 427 to 465 s in the currents (``taskset -c 2-7 signoff sim
signoff/vtc.toml noise_hold -j 6`` on commit dd75337). Without it one corner
takes 239 to 278 s, 66 to 80 s in the sampling case and 165 to 192 s in the
currents (``taskset -c 3-7 signoff sim signoff/vtc.toml noise_hold -j 5`` on
the tree of commit cf5e059, six corners on five cores). Every hold error of
that run lay within the scatter of the earlier runs: 0.4 to 3.8% for the
sampling network, 0.6 to 4.2% for the ramp source and 0.2 to 7.8% for MN1. The
post script puts no limit in seconds on its ngspice runs. The bench's ``minutes
= 45`` in the sign-off configuration bounds the deck and the post script alike.

Predicted noise
---------------

``python3 -m pulden build`` runs the same ``.noise`` on the schematic netlist at
every corner and writes the predicted terms at the end of a full-scale slope to
``build/vtc/prediction.json``, beside the bound, with each corner's overlay in
``build/vtc/overlay``. The sampled term is the sampling fit through the
network's own transfer to the Cs voltage. The slope term is the ramp fit
integrated on Cs over the full-scale ramp. Both take 200 realisations 2 us apart,
as the noise bench will. MN1 moves the Cs voltage only through the gate node's
capacitance and is left out.

.. list-table:: Predicted terms, from ``python3 -m pulden build`` on commit fc90197
   :header-rows: 1

   * - Corner
     - Sampled (uV)
     - Slope (uV)
     - Total (uV)
   * - tt_0
     - 59.3
     - 140.0
     - 152.0
   * - tt_85
     - 68.1
     - 161.8
     - 175.6
   * - ss_0
     - 56.5
     - 134.1
     - 145.5
   * - ss_85
     - 64.9
     - 155.3
     - 168.3
   * - ff_0
     - 62.4
     - 147.4
     - 160.1
   * - ff_85
     - 71.7
     - 170.1
     - 184.6

The worst corner is ff 85 C with 184.6 uV, against the bound of 189.7 uV that
sized Cs. With the window-matched white term the slope term follows the whole
``.noise`` density, and the extracted netlist gives the same terms within
1 uV (noise_hold prints them).

Fault
-----

``tests/faults/ota_diode_open.patch`` drops the stub from the diode switch's
drain to the DRAIN track in the layout generator only. The sign-off's LVS
(Magic and netgen) catches it: in the run above it reported 22 nets in the
layout against 21 in the schematic, with DRAIN short of one source/drain.

Open points
-----------

* MN1's drain follows its gate, so MN1's input-referred noise reaches CMP_P
  directly in the ramp. It lies outside the noise row (the voltage across Cs)
  and outside the comparator's share, and the edge_noise row will carry it. It
  is not estimated here.
* The replica's noise comes from a ``.noise`` run of the schematics with
  ``vtc_ref`` on SREF. No bench judges it on the extraction yet; the comparator's
  hold check (``vtc_cmp``) covers the comparator alone.
