* startup: vtc waking from power-down three times, the ramp current settling into a held node, and the earliest valid START
* Written by python3 -m pulden.bench.decks; edit the generator, not this file.

* TIMING
* VIN stays at 500 mV. EN rises at 100 ns from its operating point with EN low,
* then at 6000 ns after a finished conversion (EN falls at 5600 ns with OUT high)
* and at 12950 ns after a ramp cut short (START at 12250 ns, EN low 300 ns later).
* Each wake is followed by 3 cycles of 1.85 us at the datasheet timing: SMP high from the cycle's start to 600 ns,
* START at 700 ns for 50 ns. SMP rises with EN.

* DEVICE UNDER TEST
VVDD VDD 0 {vdd}
xdut VDD 0 vin en smp start out vtc
VIN vin 0 0.5
VEN en 0 dc 0 PWL(0 0 100n 0 101n {vdd} 5600n {vdd} 5601n 0 6000n 0 6001n {vdd} 12550n {vdd} 12551n 0 12950n 0 12951n {vdd})
VSMP smp 0 dc 0 PWL(0 0 100n 0 101n {vdd} 700n {vdd} 701n 0 1950n 0 1951n {vdd} 2550n {vdd} 2551n 0 3800n 0 3801n {vdd} 4400n {vdd} 4401n 0 6000n 0 6001n {vdd} 6600n {vdd} 6601n 0 7850n 0 7851n {vdd} 8450n {vdd} 8451n 0 9700n 0 9701n {vdd} 10300n {vdd} 10301n 0 11550n 0 11551n {vdd} 12150n {vdd} 12151n 0 12950n 0 12951n {vdd} 13550n {vdd} 13551n 0 14800n 0 14801n {vdd} 15400n {vdd} 15401n 0 16650n 0 16651n {vdd} 17250n {vdd} 17251n 0)
VSTART start 0 dc 0 PWL(0 0 800n 0 801n {vdd} 850n {vdd} 851n 0 2650n 0 2651n {vdd} 2700n {vdd} 2701n 0 4500n 0 4501n {vdd} 4550n {vdd} 4551n 0 6700n 0 6701n {vdd} 6750n {vdd} 6751n 0 8550n 0 8551n {vdd} 8600n {vdd} 8601n 0 10400n 0 10401n {vdd} 10450n {vdd} 10451n 0 12250n 0 12251n {vdd} 12300n {vdd} 12301n 0 13650n 0 13651n {vdd} 13700n {vdd} 13701n 0 15500n 0 15501n {vdd} 15550n {vdd} 15551n 0 17350n 0 17351n {vdd} 17400n {vdd} 17401n 0)

* HELD NODE
* For the settling run the gate node and MN1's drain are both held at Vota, so the
* diode switch between them carries nothing and VHOLDG takes the ramp current alone.
* The resistors keep the holds off during the conversions.
RHOLDG xdut.gate holdg 1e+15
VHOLDG holdg 0 0
RHOLDD xdut.drain holdd 1e+15
VHOLDD holdd 0 0

* OUT switches within one 2 ns step, so trtol=1 and Gear integration are taken
* from the transfer bench to put points on the edge.
.option trtol=1 method=gear

.control
* OPERATING POINT WITH EN LOW
op
echo "* startup operating point with EN low, written by benches/startup.sp" > startup_op.dat
print all >> startup_op.dat
* Figures that later analyses read are kept in the constant plot, which every plot
* sees, and are carried there as text.
let supply = v(vdd)
set carried = "$&supply"
setplot const
let supply = $carried
let half = supply / 2

* WAKE CASES
tran 1n 18500n 0 2n
let held = v(xdut.top) - v(xdut.bot)
echo "* startup wake cases, written by benches/startup.sp" > startup.dat
let supply_v = supply
let fall_out_v = -1
let cut_held_v = -1
meas tran fall_out_v find v(out) at=5.599e-06 > /dev/null
meas tran cut_held_v find held at=1.255e-05 > /dev/null
print supply_v fall_out_v cut_held_v >> startup.dat
* Each figure starts at -1, which stays where its measure fails. OUT must be low
* from 20 ns after each EN fall until the next wake (sleep_v), and in the cut
* ramp until EN falls (before_v). A conversion's early_v is the highest OUT from its
* SMP rise (20 ns later where SMP clears the OUT of the cycle before) until the
* voltage on Cs crosses zero, and out_s is OUT's first rise from the same instant, so
* an edge before the crossing shows in both.
let case = 0
let wake_s = 1e-07
let sleep_v = -1
let before_v = 0
meas tran sleep_v max v(out) from=0 to=1e-07 > /dev/null
print case wake_s sleep_v before_v >> startup.dat
let conversion = 0
let begin_s = 1e-07
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=1e-07 to=1.95e-06 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=1.95e-06 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=1.95e-06 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 1.949e-06
end
meas tran early_v max v(out) from=1e-07 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=1e-07 to=1.949e-06 > /dev/null
meas tran out_most max v(out) from=1e-07 to=1.949e-06 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=1e-07 to=1.949e-06 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_0_start = start_s
let startup_0_out = out_s
let conversion = 1
let begin_s = 1.95e-06
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=1.95e-06 to=3.8e-06 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=3.8e-06 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=3.8e-06 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 3.799e-06
end
meas tran early_v max v(out) from=1.97e-06 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=1.97e-06 to=3.799e-06 > /dev/null
meas tran out_most max v(out) from=1.97e-06 to=3.799e-06 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=1.97e-06 to=3.799e-06 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_1_start = start_s
let startup_1_out = out_s
let conversion = 2
let begin_s = 3.8e-06
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=3.8e-06 to=5.65e-06 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=5.65e-06 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=5.65e-06 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 5.649e-06
end
meas tran early_v max v(out) from=3.82e-06 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=3.82e-06 to=5.649e-06 > /dev/null
meas tran out_most max v(out) from=3.82e-06 to=5.649e-06 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=3.82e-06 to=5.649e-06 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_2_start = start_s
let startup_2_out = out_s
let case = 1
let wake_s = 6e-06
let sleep_v = -1
let before_v = 0
meas tran sleep_v max v(out) from=5.62e-06 to=6e-06 > /dev/null
print case wake_s sleep_v before_v >> startup.dat
let conversion = 0
let begin_s = 6e-06
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=6e-06 to=7.85e-06 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=7.85e-06 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=7.85e-06 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 7.849e-06
end
meas tran early_v max v(out) from=6e-06 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=6e-06 to=7.849e-06 > /dev/null
meas tran out_most max v(out) from=6e-06 to=7.849e-06 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=6e-06 to=7.849e-06 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_3_start = start_s
let startup_3_out = out_s
let conversion = 1
let begin_s = 7.85e-06
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=7.85e-06 to=9.7e-06 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=9.7e-06 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=9.7e-06 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 9.699e-06
end
meas tran early_v max v(out) from=7.87e-06 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=7.87e-06 to=9.699e-06 > /dev/null
meas tran out_most max v(out) from=7.87e-06 to=9.699e-06 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=7.87e-06 to=9.699e-06 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_4_start = start_s
let startup_4_out = out_s
let conversion = 2
let begin_s = 9.7e-06
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=9.7e-06 to=1.155e-05 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=1.155e-05 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=1.155e-05 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 1.1549e-05
end
meas tran early_v max v(out) from=9.72e-06 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=9.72e-06 to=1.1549e-05 > /dev/null
meas tran out_most max v(out) from=9.72e-06 to=1.1549e-05 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=9.72e-06 to=1.1549e-05 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_5_start = start_s
let startup_5_out = out_s
let case = 2
let wake_s = 1.295e-05
let sleep_v = -1
let before_v = 0
meas tran sleep_v max v(out) from=1.257e-05 to=1.295e-05 > /dev/null
let before_v = -1
meas tran before_v max v(out) from=1.157e-05 to=1.255e-05 > /dev/null
print case wake_s sleep_v before_v >> startup.dat
let conversion = 0
let begin_s = 1.295e-05
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=1.295e-05 to=1.48e-05 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=1.48e-05 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=1.48e-05 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 1.4799e-05
end
meas tran early_v max v(out) from=1.295e-05 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=1.295e-05 to=1.4799e-05 > /dev/null
meas tran out_most max v(out) from=1.295e-05 to=1.4799e-05 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=1.295e-05 to=1.4799e-05 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_6_start = start_s
let startup_6_out = out_s
let conversion = 1
let begin_s = 1.48e-05
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=1.48e-05 to=1.665e-05 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=1.665e-05 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=1.665e-05 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 1.6649e-05
end
meas tran early_v max v(out) from=1.482e-05 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=1.482e-05 to=1.6649e-05 > /dev/null
meas tran out_most max v(out) from=1.482e-05 to=1.6649e-05 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=1.482e-05 to=1.6649e-05 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_7_start = start_s
let startup_7_out = out_s
let conversion = 2
let begin_s = 1.665e-05
let start_s = -1
let cross_s = -1
let out_s = -1
let early_v = -1
meas tran start_s when v(start)=$&half rise=1 from=1.665e-05 to=1.85e-05 > /dev/null
let held_start = 0
let held_least = 0
meas tran held_start find held at=$&start_s > /dev/null
meas tran held_least min held from=$&start_s to=1.85e-05 > /dev/null
if held_start > 0 & held_least < 0
  meas tran cross_s when held=0 fall=1 from=$&start_s to=1.85e-05 > /dev/null
end
let until = cross_s
if until < start_s
  let until = 1.8499e-05
end
meas tran early_v max v(out) from=1.667e-05 to=$&until > /dev/null
let out_least = 0
let out_most = 0
meas tran out_least min v(out) from=1.667e-05 to=1.8499e-05 > /dev/null
meas tran out_most max v(out) from=1.667e-05 to=1.8499e-05 > /dev/null
if out_least < half & out_most > half
  meas tran out_s when v(out)=$&half rise=1 from=1.667e-05 to=1.8499e-05 > /dev/null
end
print conversion begin_s start_s cross_s out_s early_v >> startup.dat
let startup_8_start = start_s
let startup_8_out = out_s

* EARLIEST START
* Bisection over START from 150 to 700 ns after EN rise, 4 trials, each from the
* operating point with EN low. SMP falls 100 ns before START. A trial is valid when START to OUT
* lies within 0.5 LSB of time of the first case's third conversion and OUT rises after the crossing.
let reference_s = startup_2_out - startup_2_start
let tolerance_s = 0.5 * reference_s * 0.001953125
echo "* startup START search, written by benches/startup.sp" > startup_search.dat
print reference_s tolerance_s >> startup_search.dat
set carried = "$&reference_s"
setplot const
let reference = $carried
let tolerance = 0.5 * reference * 0.001953125
let low = 1.5e-07
let high = 7e-07
let search_trial = 0
while search_trial < 4
  let search_start = (low + high) / 2
  let launch = 5e-08 + search_start
  let release = launch - 1e-07
  let finish = launch + reference + 1.5e-07
  let points = vector(6) * 0
  let points[2] = 5e-08
  let points[4] = 5.1e-08
  let points[5] = supply
  alter @ven[pwl] = points
  let points = vector(10) * 0
  let points[2] = 5e-08
  let points[4] = 5.1e-08
  let points[5] = supply
  let points[6] = release
  let points[7] = supply
  let points[8] = release + 1e-09
  alter @vsmp[pwl] = points
  let points = vector(10) * 0
  let points[2] = launch
  let points[4] = launch + 1e-09
  let points[5] = supply
  let points[6] = launch + 5e-08
  let points[7] = supply
  let points[8] = launch + 5.1e-08
  alter @vstart[pwl] = points
  tran 1n $&finish 0 2n
  * copies in the trial's own plot, which print names without a prefix
  let trial = search_trial
  let start_after_s = search_start
  let held = v(xdut.top) - v(xdut.bot)
  let start_s = -1
  let cross_s = -1
  let out_s = -1
  let early_v = -1
  meas tran start_s when v(start)=$&half rise=1 > /dev/null
  let held_start = 0
  let held_least = 0
  meas tran held_start find held at=$&start_s > /dev/null
  meas tran held_least min held from=$&start_s > /dev/null
  if held_start > 0 & held_least < 0
    meas tran cross_s when held=0 fall=1 from=$&start_s > /dev/null
  end
  let until = cross_s
  if until < start_s
    let until = finish
  end
  meas tran early_v max v(out) from=5e-08 to=$&until > /dev/null
  let out_least = 0
  let out_most = 0
  meas tran out_least min v(out) from=5e-08 > /dev/null
  meas tran out_most max v(out) from=5e-08 > /dev/null
  if out_least < half & out_most > half
    meas tran out_s when v(out)=$&half rise=1 from=5e-08 > /dev/null
  end
  let valid = 0
  if cross_s > start_s & out_s > cross_s & early_v < half
    if abs(out_s - start_s - reference) <= tolerance
      let valid = 1
    end
  end
  print trial start_after_s start_s cross_s out_s early_v >> startup_search.dat
  set carried = "$&valid"
  setplot const
  if $carried
    let high = (low + high) / 2
  else
    let low = (low + high) / 2
  end
  let search_trial = search_trial + 1
end

* VOTA AND THE FINAL RAMP CURRENT
* Both taken in track with EN high, where SMP clears every latch, so that no latch
* is left to find its own DC point. The default relative tolerance of 1e-3 is as
* wide as the 0.1% band, so the final value and the settling run take 1e-5.
option reltol=1e-5
alter ven dc = $&supply
alter vsmp dc = $&supply
op
let vota_v = v(xdut.gate)
alter vholdg dc = $&vota_v
alter vholdd dc = $&vota_v
alter rholdg = 1
alter rholdd = 1
op
let vota_v = v(holdg)
let final_a = i(vholdg)
echo "* startup settling operating point, written by benches/startup.sp" > startup_settle_op.dat
print vota_v final_a >> startup_settle_op.dat
alter ven dc = 0
alter vsmp dc = 0

* SETTLING
* EN rises at 50 ns and SMP with it; START stays low, so the
* track phase keeps Cs off the held gate node.
let points = vector(6) * 0
let points[2] = 5e-08
let points[4] = 5.1e-08
let points[5] = supply
alter @ven[pwl] = points
let points = vector(6) * 0
let points[2] = 5e-08
let points[4] = 5.1e-08
let points[5] = supply
alter @vsmp[pwl] = points
let points = vector(4) * 0
let points[2] = 1.5e-06
alter @vstart[pwl] = points
tran 0.5n 1500n 0 2n
wrdata startup_settle.dat i(vholdg)
.endc

.end
