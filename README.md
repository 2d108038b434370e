# Pulden

Pulden sizes analog blocks for the IHP SG13G2 process and writes their views
from one description: frozen dataclasses of kit devices, a sizing function per
block, an ngspice netlist, a GDS drawn with the kit's SG13_dev PCells in
`klayout -zz -r`, and a LEF.

The first block is the start-voltage-controlled voltage-to-time converter (VTC)
of a wake-up receiver. The input is sampled on a MIM capacitor, the capacitor is
stacked on a one-transistor OTA, a degenerated PMOS current source discharges it
and a zero-crossing comparator fires the output edge. It must wake from
power-down and give a valid edge within 2 us.

Built so far is the current-source pair `vtc_isrc`: the reference and ramp PMOS
as A B B A in one row with a dummy at each end, their rppd degeneration units as
four interleaved sections each with dummy end segments, all in one N-well inside
an ntap guard ring. At the nominal Cs = 0.55 pF and a 0.72 us ramp,
`python3 -m pulden build` sizes it for 0.38 uA per branch through 1.57 Mohm
units.

| Port | Description |
|---|---|
| VDD | 1.2 V supply, N-well and resistor bodies |
| PB | shared gate line of both PMOS |
| SREF | source of the reference PMOS, held at VDD/2 by the reference amplifier |
| DREF | drain of the reference PMOS |
| DRAMP | drain of the ramp PMOS, the ramp current |

## Commands

    make          # sizes the cells and writes every view into build/
    make test     # unit tests and the whole sign-off; fails if either fails

`make test` needs `signoff`, the project's sign-off command on this machine. It
judges what `make` has built (DRC, LVS, extraction, LEF, the specification at
every corner, faults and committed views) against the locked specification
`signoff/vtc.limits.toml`. Its last line decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that fails stands on its own row of
`signoff/pending`, which `make test` prints first.

The tools come from the machine: Python 3.11, KLayout, ngspice, Magic and
netgen, and the kit in `$PDK_ROOT/ihp-sg13g2`. The package runs from the
checkout, or installs with `pip install -e ".[test]"`, which also brings the
KLayout module that the tests use.

## Layout of the repository

| Path | Contents |
|---|---|
| `pulden/devices.py` | kit devices with their PCell limits |
| `pulden/circuit.py` | ports, nets and instances of a cell |
| `pulden/vtc/isrc.py` | sizing, schematic and placement of `vtc_isrc` |
| `pulden/layout/` | placement records, routing channels, guard ring |
| `pulden/writers/` | ngspice netlist, GDS through KLayout, LEF |
| `views/` | committed netlist and LEF, written by `make views` and held equal to the build by the sign-off |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes and the design review |
| `tests/` | unit tests |
