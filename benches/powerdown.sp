* powerdown: supply current of vtc with EN low and every input at its sleep level
* Written by python3 -m pulden.bench.decks; edit the generator, not this file.

* DEVICE UNDER TEST
VVDD VDD 0 {vdd}
xdut VDD 0 vin en smp start out vtc
VIN vin 0 0
VEN en 0 0
VSMP smp 0 0
VSTART start 0 0

.control
* Every node goes to the file, so that the post script can find a logic node left
* between the levels, where a latch may have settled metastable and draw current.
op
let off_na = -i(vvdd) * 1e9
echo "* powerdown operating point, written by benches/powerdown.sp" > powerdown_op.dat
print all >> powerdown_op.dat
print off_na
.endc

.end
