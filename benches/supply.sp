* supply: mean supply current of vtc over a conversion cycle, and its logic levels with EN low
* Written by python3 -m pulden.bench.decks; edit the generator, not this file.

* TIMING
* EN rises at 100 ns, and 3 conversion cycles of 2 us follow from there, all at 500 mV.
* SMP is high for the first 600 ns of a cycle, and START rises at 700 ns for 50 ns.
* The supply current is averaged over the last cycle.

* DEVICE UNDER TEST
VVDD VDD 0 {vdd}
xdut VDD 0 vin en smp start out vtc
VIN vin 0 0.5
VEN en 0 dc 0 PWL(0 0 100n 0 101n {vdd})
VSMP smp 0 dc 0 PULSE(0 {vdd} 100n 1n 1n 599n 2000n)
VSTART start 0 dc 0 PULSE(0 {vdd} 800n 1n 1n 49n 2000n)

.control
* OPERATING POINT WITH EN LOW
* Every node goes to the file, so that the post script can find a logic node left
* between the levels, where a latch may have settled metastable.
op
echo "* supply operating point with EN low, written by benches/supply.sp" > supply_op.dat
print all >> supply_op.dat

* CONVERSIONS
tran 1n 6100n 0 2n
let half = v(vdd)[0] / 2
let drawn = -i(vvdd)
let drawn_a = -1
meas tran drawn_a avg drawn from=4.1e-06 to=6.1e-06 > /dev/null
echo "* supply cycles, written by benches/supply.sp" > supply.dat
print drawn_a >> supply.dat
let cycle = 0
while cycle < 3
  let begin = 1e-07 + cycle * 2e-06
  let close = begin + 2e-06
  let start_s = -1
  let out_s = -1
  meas tran start_s when v(start)=$&half rise=1 from=$&begin to=$&close > /dev/null
  meas tran out_s when v(out)=$&half rise=1 from=$&start_s to=$&close > /dev/null
  print cycle start_s out_s >> supply.dat
  let cycle = cycle + 1
end
.endc

.end
