Current-source pair (vtc_isrc)
==============================

The pair sets the ramp current of the VTC. A reference PMOS with an rppd unit R
from VDD to its source is held by the reference amplifier at SREF = VDD/2, so it
carries VDD/(2R). The ramp PMOS and its own unit R are matched copies on the same
gate line PB, so the ramp current follows the reference and the full-scale ramp
time follows R times Cs alone. The amplifier, the divider and the ramp switch
are not part of this cell.

Sizing
------

``size_isrc(cs, ramp_time, vdd)`` takes the sampling capacitor and the nominal
full-scale ramp and returns the devices. The current is I = Cs x 0.5 V /
ramp_time and the unit is R = 0.6 V / I.

* Each unit is four equal rppd sections in series. A section has an even number
  of segments, so both of its ends face the routing channel, and its segment
  length is solved on the 5 nm grid from the kit's rppd model.
* Each branch is two PMOS fingers of 4 um length. The finger width follows the
  current at 48 nA per um, which keeps Vsg near 0.52 V at ss 0 C so that PB
  stays above ground, and is held between 2 and 10 um.

A larger capacitor from the noise bound gives a proportionally larger current,
shorter resistor sections and wider fingers without other changes.

Figures at the nominal Cs = 0.55 pF and 0.72 us, from ``python3 -m pulden
build`` (``build/vtc_isrc/sizing.json``):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Ramp current
     - 0.3819 uA
   * - Unit resistance, drawn (wanted)
     - 1.5709 Mohm (1.5709 Mohm)
   * - Resistor section
     - w = 0.5 um, l = 96 um, b = 7
   * - PMOS finger
     - w = 7.9 um, l = 4 um, two per branch
   * - rppd area with dummies
     - 4,965 um2

Operating point
---------------

``tests/test_isrc.py`` writes the netlist and runs ngspice ``.op`` at tt, 27 C
with an ideal loop holding SREF at 0.6 V and the drains at 0.2 to 0.4 V. The
unit resistance from that run is 1.5710 Mohm, within 2% of the hand value
(squares at 260 ohm plus two heads of 35e-6 ohm m / w). The ramp current equals
the reference current within 0.03% at a 0.2 V drain and within 0.05% at 0.4 V,
so both PMOS are saturated over the drain range of the ramp. No other corner and
no mismatch has been simulated for the pair on its own.

Layout
------

.. list-table::
   :header-rows: 1

   * - Row
     - Order
   * - PMOS
     - dummy, A, B, B, A, dummy
   * - rppd
     - dummy, A, B, B, A, A, B, B, A, dummy

A is the reference branch and B the ramp branch. Every dummy has all terminals
on VDD. The rppd row sits in the same N-well as the PMOS row, inside a closed
ntap ring of 1 um width, so the resistor bodies are on VDD and the cell needs no
substrate port. The sections are 0.85 um apart, which keeps the SalBlock, pSD
and EXTBlock of neighbouring PCells clear of each other. Sources, gates and
resistor ends meet in a channel of Metal2 tracks between the rows, reached in
Metal1 from the PMOS and in Metal3 from the resistors. The drains run in two
Metal2 tracks above the PMOS row. Every port is labelled on metal in the top
cell, and the well's lower left corner is the cell's origin, so the GDS and the
LEF share coordinates.

From ``signoff run signoff/vtc.toml``: the kit's DRC deck finds no violation,
LVS matches 16 devices and 5 ports, the cell measures 6,570 um2 and its
extracted wiring holds 505.9 fF.
