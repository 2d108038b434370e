* noise_hold: overlay hold cases of vtc_core with vtc_ref holding SREF, run by the post script on these cells

* DEVICES UNDER TEST
* Track with the diode switch closed, so the gate node sits at Vota. The post
* script, python3 -m pulden.bench.noise_hold, runs .noise and the hold
* transients on the same extracted cells.
VVDD vdd 0 {vdd}
VHI hi 0 {vdd}
VLO lo 0 0
VIN vin 0 0.5
xref vdd 0 vdd pb sref vtc_ref
xdut vdd 0 vin hi hi lo hi lo hi lo hi hi lo pb sref cmp_p cmp_n top bot gate drain pre vtc_core

.control
op
let gate_line = v(pb)
let sref_v = v(sref)
let vota_track = v(gate)
print gate_line sref_v vota_track
.endc
.end
