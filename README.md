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

`python3 -m pulden build` first characterises single kit devices at every
corner of the specification (device tables in `build/tables/`), then sizes the
sample-and-ramp core with `size_vtc`: the sampling capacitor from the noise
bound with the `.noise` density of the current source, the ramp current and the
resistor unit from the capacitor, MN1, the Vota replica and the switches from
the tables. The current source's `.noise` is taken with the reference cell
`vtc_ref` holding SREF, sized for each trial pair, so the amplifier's and the
divider's noise enter Cs. The comparator `vtc_cmp` is sized from the tables and
each corner's Vota. It writes the design figures, each missed target and the predicted
full-scale ramp per corner to `build/vtc/prediction.json`. It then runs
`.noise` of the core at every corner, writes each corner's noise overlay for
the transient benches to `build/vtc/overlay/`, and adds the predicted sampled,
slope and total noise to `prediction.json`.

Built so far:

| Cell | Contents |
|---|---|
| `vtc_isrc` | reference and ramp PMOS as A B B A with a dummy at each end, their rppd units as four interleaved sections, all in one N-well inside an ntap ring |
| `vtc_core` | the sampling capacitor Cs, MN1, the Vota replica with its decoupling capacitor and three more fingers fed from VDD through an rppd chain, whose tap PRE holds CMP_P before START, the switches and `vtc_isrc`, the NMOS in a ptap ring and the chain below the capacitors |
| `vtc_ref` | the reference amplifier that holds SREF at 2/3 VDD by driving the gate line PB, the divider of three matched rppd legs, and EN gating |
| `vtc_cmp` | the comparator, a PMOS input pair for the low common mode of Vota, a second stage and an inverter to CROSSED, gated by EN |
| `vtc_logic` | the switch phases from SMP, START, EN and CROSSED and the OUT latch, from sg13_lv devices; EN low or SMP high clears it |
| `vtc` | the whole converter: the core with the logic above its switch row, the reference over the comparator beside it |

The ports of `vtc`:

| Port | Description |
|---|---|
| VDD, VSS | 1.2 V only, supply and ground |
| VIN | input, 0 to 0.5 V |
| EN | high for active, low turns every current off and resets the logic |
| SMP | high to track, the falling edge takes the sample; high also clears OUT |
| START | the rising edge starts the ramp |
| OUT | rises at the first comparator crossing after START |

The ports of `vtc_core`:

| Port | Description |
|---|---|
| VDD, VSS | 1.2 V only, supply and ground |
| VIN | input, 0 to 0.5 V |
| SW_SMP, SW_BOT, SW_LS, SW_DIO | sample, bottom-plate, level-shift and diode switches, NMOS, closed when high |
| SW_RAMP, SW_RAMPB | ramp switch (top plate to MN1's drain), a transmission gate |
| SW_CIN, SW_CINB | comparator input switch (MN1's drain to CMP_P), a transmission gate |
| SW_PRE | precharge switch (CMP_P to PRE), NMOS, closed when high |
| ENB | low lets the replica chain draw its current, high opens it (EN inverted) |
| PB | gate line of the current-source pair, driven by the reference amplifier |
| SREF | source of the reference PMOS, held at 2/3 VDD by the reference amplifier |
| CMP_P, CMP_N | comparator inputs: MN1's drain in the ramp, and the Vota replica |
| TOP, BOT, GATE, DRAIN, PRE | probes: the plates of Cs, the gate node, MN1's drain and the chain's tap |

## Commands

    make          # characterises, sizes the cells and writes every view into build/
    make test     # unit tests and the whole sign-off; fails if either fails

`make test` needs `signoff`, the project's sign-off command on this machine. It
judges what `make` has built (DRC, LVS, extraction, LEF, the specification at
every corner, faults and committed views) against the locked specification
`signoff/vtc.limits.toml`. Its last line decides: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that fails stands on its own row of
`signoff/pending`, which `make test` prints first.

Beside the kit's rules, `rules/guard_ring.drc` is a KLayout deck of the
project's own. It checks that the gates of the current-source pair lie inside a
closed ntap ring, with a dummy at each end of the row and the row symmetric
about its centre. `make guard-ring` runs it on the built `vtc_isrc`, and the
sign-off's fault `guard_ring_gap` (a gap opened in the ring generator) must make
it fail.

The LVS that `signoff` runs is Magic's extraction matched by netgen. This is
the LVS that catches the fault `ota_diode_open` (the OTA diode switch opened in
the layout generator), although the specification names KLayout LVS. The kit's
KLayout LVS deck is not run by the project.

The tools come from the machine: Python 3.11, KLayout, ngspice, Magic and
netgen, and the kit in `$PDK_ROOT/ihp-sg13g2`. The package runs from the
checkout, or installs with `pip install -e ".[test]"`, which also brings the
KLayout module that the tests use.

## The output folder

A build first checks the kit under `$PDK_ROOT` (its ngspice models, OSDI
models and KLayout folder) and that `ngspice` and `klayout` are on PATH, and
stops with a message before it writes anything when one is missing. The device
tables (`tables/`) and each cell's views (`vtc_isrc/` to `vtc/`) are then
written into hidden folders beside their place in the output. Only when every
view of every cell is written do these folders replace the earlier ones, each
set aside and deleted once its successor stands. A build that fails leaves the
earlier tables and views as they were and adds none of its own, so a cell's
netlist, GDS and LEF come from one build. The folders move one after the
other by renaming; a build killed in that last step can leave cells of two
builds, or a cell's folder set aside under a hidden name. The ngspice runs of a build go
to `work/` (tables, the source's and the replica's `.noise` in sizing, the
noise prediction), written as the build goes and kept after a failure for
reading. Files get the mode that the umask gives, 0644 under umask 022.

## Layout of the repository

| Path | Contents |
|---|---|
| `pulden/devices.py` | kit devices with their PCell limits |
| `pulden/circuit.py` | ports, nets and instances of a cell, and its flat form |
| `pulden/corners.py` | the specification's corners and their model lines |
| `pulden/ngspice.py` | one ngspice run in a folder of its own |
| `pulden/characterise.py` | device tables per corner |
| `pulden/noise.py` | kT/C, LSB/sqrt(12), the thesis bound, the source's `.noise`, the overlay's fits and trnoise sources |
| `pulden/vtc/isrc.py` | sizing, schematic and placement of `vtc_isrc` |
| `pulden/vtc/core.py` | schematic and placement of `vtc_core` |
| `pulden/vtc/ref.py` | sizing, schematic, placement and settling prediction of `vtc_ref` |
| `pulden/vtc/cmp.py` | sizing, schematic and placement of `vtc_cmp` |
| `pulden/vtc/logic.py` | schematic and placement of `vtc_logic` |
| `pulden/vtc/top.py` | the flat schematic and the placement and routing of the whole block `vtc` |
| `pulden/vtc/size.py` | `size_vtc` and the prediction |
| `pulden/vtc/noise_prediction.py` | `.noise` of the core's overlay sources, their fits and the predicted noise terms |
| `pulden/bench/` | one module for each bench of the sign-off, named after it, with its post script or command bench |
| `pulden/bench/common.py` | what several benches share (data files, line fits, the prediction, logic levels, settling, models) |
| `pulden/bench/core_ramp.py` | ramp, INL and stored voltage of core_ramp |
| `pulden/bench/transfer.py`, `pulden/bench/supply.py` | the transfer and supply decks of the whole converter and their post scripts (INL, comparator delay, logic levels with EN low) |
| `pulden/bench/startup.py`, `pulden/bench/powerdown.py` | the startup deck (three wakes from power-down, the ramp current settling into a held node, the earliest valid START) and the powerdown deck, with their post scripts |
| `pulden/bench/decks.py` | writes the generated decks into `benches/` (`python3 -m pulden.bench.decks`) |
| `pulden/bench/noise_hold.py` | the overlay's hold cases of vtc_core |
| `pulden/bench/ref_settle.py` | settling time, phase margin and output floor of ref_settle |
| `pulden/bench/cmp_delay.py`, `pulden/bench/cmp_noise_hold.py` | delay and offset of cmp_delay, and the comparator's overlay with its hold check |
| `pulden/layout/` | placement records, routing channels, guard rings, transistor pins, rows of logic columns |
| `pulden/writers/` | ngspice netlist, GDS through KLayout, LEF |
| `benches/` | ngspice decks of the sign-off's own rows |
| `views/` | committed netlists and LEFs, written by `make views` and held equal to the build by the sign-off |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes and the design review |
| `tests/` | unit tests; own inputs in `tests/cases/`, fault patches in `tests/faults/` |
