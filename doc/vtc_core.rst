Sample-and-ramp core (vtc_core)
===============================

The core holds the part of the VTC that stores and discharges the sample. VIN
is sampled on the MIM capacitor Cs with its bottom plate on VSS. The bottom
plate then moves to the gate node of MN1 (level shift), and at START Cs is
placed between MN1's gate and drain. The ramp current of ``vtc_isrc`` flows into
the gate node, MN1 holds that node at Vota, and the capacitor voltage falls
linearly from VIN to zero. The comparator, the reference amplifier and the
logic are not part of this cell. Its bench drives the switch gates and holds
SREF with bench sources.

The reference branch of the pair feeds the Vota replica, a copy of MN1 on
CMP_N, so both pair drains sit at Vota (design review, change A). CMP_P is held
at VDD by the hold switch in track, hold and stop, and joins MN1's drain through
the comparator input switch in the ramp. No comparator input touches the
floating top plate or the gate node.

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
   * - SW_HOLDB
     - comparator hold switch, CMP_P to VDD, PMOS, closed when low
   * - PB, SREF
     - gate line and reference source of the pair
   * - CMP_P, CMP_N
     - comparator inputs
   * - TOP, BOT, GATE, DRAIN
     - probes: the plates of Cs, the gate node and MN1's drain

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
Vota and SREF at 0.8 V, averaged from 1 kHz to 3/T_ramp = 4.17 MHz. Above that
band the rppd body capacitance bypasses the degeneration and the density rises.
Cs is the smallest square cap_cmim on a 0.2 um grid for which the bound meets
190 uV at every corner, each with its own MIM value. A larger Cs shortens R and
lifts Vcur, so the pair and its ``.noise`` are redone for every trial and Cs is
found by bisection.

The bound at the worst corner, ff 85 C, with the drawn Cs:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Cs drawn, 23.8 x 23.8 um at typical MIM
     - 0.8535 pF
   * - Cs at ff 85 C (MIM ratio 0.9005 from the tables)
     - 0.7686 pF
   * - kT/C at 358.15 K
     - 80.2 uV
   * - Vcur, band 1 kHz to 4.17 MHz
     - 0.217 V
   * - 1 + 2 Vin / Vcur
     - 5.60
   * - bound
     - 189.9 uV against 190 uV

The comparator keeps its share of 125 uV, so the edge target is
sqrt(190^2 + 125^2) = 227.4 uV against LSB/sqrt(12) = 281.9 uV. The plan expected
Vcur near 0.35 V and 0.55 pF. The density is already above the resistor's own
below 4 MHz, so Vcur comes to 0.20 to 0.22 V and Cs is larger (design review,
change D).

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
     - 0.595
     - 0.853
     - 0.246
     - 0.202
     - 162.2
     - 0.717
     - 61.6
   * - tt_85
     - 0.586
     - 0.854
     - 0.185
     - 0.209
     - 182.9
     - 0.728
     - 70.4
   * - ss_0
     - 0.541
     - 0.938
     - 0.283
     - 0.196
     - 156.7
     - 0.867
     - 57.9
   * - ss_85
     - 0.533
     - 0.939
     - 0.221
     - 0.203
     - 176.8
     - 0.880
     - 66.3
   * - ff_0
     - 0.661
     - 0.769
     - 0.212
     - 0.209
     - 168.5
     - 0.581
     - 66.1
   * - ff_85
     - 0.651
     - 0.769
     - 0.152
     - 0.217
     - 189.8
     - 0.590
     - 75.5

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
     - 3.3 / 2
     - widest of length 2 um whose Vota stays at 0.15 V or more at every
       corner; Vota is 0.152 V at ff 85 C and 0.283 V at ss 0 C
   * - replica
     - 3.3 / 2
     - copy of MN1 at the reference current
   * - replica decoupling
     - 27.4 x 27.4
     - the replica node's ``.noise``, 1 kHz to 1 GHz, within 80 uV of the
       comparator's share at every corner; 75.5 uV at ff 85 C
   * - sample, bottom
     - 0.3 / 0.13
     - 10 time constants within the 0.6 us track at ss 0 C and 0.5 V
   * - level shift, diode
     - 0.3 / 0.13
     - smallest, checked below
   * - ramp switch
     - 0.7 / 0.13 each
     - ramp current drop within 10 mV from Vota to Vota + 0.5 V at ss 0 C
   * - comparator input, hold
     - 0.3 / 0.13
     - smallest; they carry no DC current
   * - pair finger
     - 10 / 4, two a branch
     - 48 nA per um, held at 10 um; 80 um2 of gate a branch

The replica node carries more than the diode's own noise. The bench amplifier
that holds SREF in the ``.noise`` run is ideal, so the reference PMOS passes its
channel noise undegenerated, and the node's noise comes to 1.2 to 1.4 kT/C
rather than the 0.75 kT/C of a diode in weak inversion that the first estimate
takes. A real amplifier holds SREF only within its loop bandwidth, so this is
on the safe side.

Headroom at ss 0 C and 0.5 V, from the device tables:

.. list-table::
   :header-rows: 1

   * - Check
     - Value
     - Limit
   * - sample and bottom switch, (Ron + Ron) x Cs
     - 29.4 ns
     - 60 ns
   * - level shift settling to 0.1%, 7 Ron Cs
     - 39.9 ns
     - 100 ns
   * - diode switch drop at the ramp current
     - 3.3 mV
     - 10 mV
   * - ramp switch drop, worst of Vota, Vota + 0.25 V, Vota + 0.5 V
     - 8.8 mV
     - 10 mV
   * - gate line PB
     - 0.316 V
     - 0.2 V or more
   * - ramp PMOS source-drain voltage at Vota
     - 0.517 V
     - vdsat 0.105 V + 0.05 V

Layout
------

``vtc_isrc`` sits on the left, placed whole, and its ports leave its ring on
Metal2 to the right. The switch row holds MREP, MN1, MDIO, MLS, MBOT, MSMP, MRN
and MCN inside a ptap ring, then MRP, MCP and MHOLD in an N-well of their own
with an ntap. Sources and drains meet in a channel of Metal2 tracks below the
row and the gates in one above it. Three Metal3 columns between the pair and the
ring join VDD, GATE and CMP_N across the channels and the pair's exits. Cs and
the replica's capacitor sit below the ring, and each plate reaches its track
through a tab (TopMetal1 or Metal5), a via stack and a Metal3 column, so nothing
is routed under Cs. Every port is labelled on metal in the top cell.

From ``signoff run signoff/vtc.toml`` on the same build: the kit's DRC deck
finds no violation, LVS matches 29 devices and 20 ports, the cell measures
10,596 um2 and its extracted wiring holds 348 fF.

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
     - 0.7030
     - -1.95
     - 0.7180
     - -15.0
     - 0.019
     - 44.77 / 269.72 / 494.70
     - -0.014
   * - tt_85
     - 0.7156
     - -1.70
     - 0.7292
     - -13.6
     - 0.012
     - 45.94 / 270.90 / 495.87
     - -0.005
   * - ss_0
     - 0.8516
     - -1.74
     - 0.8682
     - -16.6
     - 0.024
     - 44.64 / 269.60 / 494.59
     - -0.021
   * - ss_85
     - 0.8667
     - -1.51
     - 0.8817
     - -15.0
     - 0.019
     - 45.73 / 270.69 / 495.68
     - -0.014
   * - ff_0
     - 0.5684
     - -2.25
     - 0.5820
     - -13.7
     - 0.016
     - 44.86 / 269.81 / 494.76
     - 0.000
   * - ff_85
     - 0.5788
     - -1.95
     - 0.5912
     - -12.4
     - 0.008
     - 46.12 / 271.08 / 496.03
     - 0.007

The rows core_ramp (0.5 to 1.0 us), core_slope_prediction (25%) and core_inl
(1 LSB) hold at every corner. The shortest ramp, 0.568 us at ff 0 C, leaves 14%
to the lower limit. The INL of 0.008 to 0.024 LSB is close to that of the
topology with ideal switches and an ideal source (0.013 to 0.018 LSB at
tt 27 C, ss 0 C and ff 85 C), so the drawn switches and the pair add little.

The ramp at 500 mV is 1.5 to 2.3% shorter than C x 0.5 V / I, while the
full-scale ramp from the slope of the endpoint line lies 0.14 to 0.18% above it.
The difference is an offset of -12 to -17 ns at START. The diode switch opens
10 ns before the ramp switch closes, and in that gap the ramp current already
charges the gate node, which counts towards the ramp, so about 10 ns of the
offset is expected. The rest has not been traced. The offset is the same for
every input, so it leaves the INL alone.

The stored voltage lies 3.9 to 5.4 mV below VIN at every input. The level shift
lifts BOT from VSS to Vota while TOP floats, and the top plate's parasitic takes
its share of the step. The offset is the same for every input (at most
0.021 LSB off the line). By charge conservation the crossing follows the charge
on the bottom plate and the gate node, which the top plate's parasitic does not
change, so the offset does not reach the ramp.

Noise overlay
-------------

ngspice adds no device noise to a transient, so the noise benches add Pulden's
overlay: one ``trnoise`` source for each noise source that the sizing names,
written afresh at every corner from ``.noise`` of the netlist under test.
``pulden.hold.densities`` runs ``.noise`` at one operating point. The core
tracks a full-scale input, the gate node is held at the corner's Vota (from an
operating point in track with the diode closed) and MN1's drain at Vota +
0.25 V. Each density is fitted with a white and a 1/f term from 1 kHz to
3/T_ramp (``pulden.noise.fit_density``, least squares in relative error).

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
   * - ramp source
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
density at every corner, on the extracted netlist. The Cs voltage is read at
500 instants three time constants apart in track. Each current is integrated on
a capacitor equal to Cs over the full-scale ramp, after a reset, in 1000 windows
back to back, because MN1's 1/f noise adds its own scatter to the spread. The
expected spread is the ``.noise`` density (10 Hz to 1 GHz) weighted by the same
window and by what the mean of the realisations removes
(``pulden.noise.window_variance``). The standard error of a spread is 3.2% at
500 realisations and 2.2% at 1000. The figures below come from the run of
noise_hold in ``signoff run signoff/vtc.toml`` on the commit that added this
section (``build/signoff/vtc/spec/noise_hold``).

.. list-table:: Hold errors, measured spread against the window-weighted ``.noise``
   :header-rows: 1

   * - Corner
     - Sampling network, 500 (uV)
     - Error (%)
     - Ramp source, 1000 (uV)
     - Error (%)
     - MN1, 1000 (uV)
     - Error (%)
   * - tt_0
     - 64.2 / 66.8
     - -3.9
     - 112.3 / 128.5
     - -12.6
     - 344.0 / 359.7
     - -4.4
   * - tt_85
     - 75.3 / 76.8
     - -1.9
     - 124.4 / 144.7
     - -14.1
     - 345.9 / 353.0
     - -2.0
   * - ss_0
     - 61.1 / 63.7
     - -4.2
     - 106.1 / 119.9
     - -11.5
     - 337.9 / 354.6
     - -4.7
   * - ss_85
     - 70.7 / 73.2
     - -3.4
     - 118.4 / 135.4
     - -12.5
     - 338.1 / 346.8
     - -2.5
   * - ff_0
     - 70.3 / 70.3
     - 0.0
     - 114.9 / 139.0
     - -17.4
     - 375.1 / 367.0
     - +2.2
   * - ff_85
     - 77.3 / 80.7
     - -4.2
     - 128.9 / 156.2
     - -17.5
     - 354.8 / 362.1
     - -2.0

The sampling network and MN1 hold within the 10% rows at every corner. The
ramp source misses. Its density keeps rising above the fit band, where the rppd
body capacitance bypasses the degeneration, and the full-scale window still
passes that rise as 1/f^2. A fifth to a third of the window-weighted variance
lies above 3/T_ramp, which the white and 1/f overlay does not carry (design
review, change E). The row hold_ramp stands open in the pending list with these
figures.

Note that ngspice 45 ignores every seed of ``trnoise``, so each run of the
bench gives other figures. A run of ``signoff sim signoff/vtc.toml noise_hold``
with 500 windows for the currents gave ramp-source errors of -12 to -23% and MN1
errors of +2.4 to -7.5%.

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

.. list-table:: Predicted terms, from the build on the commit that added this section
   :header-rows: 1

   * - Corner
     - Sampled (uV)
     - Slope (uV)
     - Total (uV)
   * - tt_0
     - 67.2
     - 110.1
     - 129.0
   * - tt_85
     - 77.2
     - 126.0
     - 147.8
   * - ss_0
     - 64.1
     - 104.6
     - 122.7
   * - ss_85
     - 73.6
     - 119.7
     - 140.5
   * - ff_0
     - 70.7
     - 116.4
     - 136.2
   * - ff_85
     - 81.2
     - 133.3
     - 156.1

The worst corner is ff 85 C with 156.1 uV, against the bound of 189.8 uV that
sized Cs. The two differ because the bound takes the density averaged over
linear frequency up to 3/T_ramp, which the rise above 1 MHz lifts, while the
fit follows the flat part. The extracted netlist gives the same terms within
1 uV (noise_hold prints them). Since the overlay misses the rise above the
band, the true slope term is larger than predicted. At ff 85 C the
window-weighted ``.noise`` gives 156.2 uV for the slope term alone.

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
* The replica's noise comes from a ``.noise`` run with an ideal amplifier on
  SREF. The comparator's hold check will judge it with the real amplifier.
