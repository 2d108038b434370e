* transfer: START to OUT of vtc against the input, 46 conversions from 50 to 500 mV and two edge checks
* Written by python3 -m pulden.bench.decks; edit the generator, not this file.

* TIMING
* One slot for each input level. SMP rises at the slot's start and clears OUT,
* VIN steps 10 ns later, SMP falls at 250 ns, and START rises at 350 ns for 50 ns.
* The slot ends 1.15 x level / 0.5 V x 1 us + 150 ns after START, which leaves room for the slowest
* full-scale ramp allowed. The first slot (500 mV) warms the converter up and is
* not counted, and the last two (0 and 5 mV) check that an edge still comes at the
* bottom of the range.

* DEVICE UNDER TEST
VVDD VDD 0 {vdd}
VEN en 0 {vdd}
xdut VDD 0 vin en smp start out vtc

* INPUT
VIN vin 0 dc 0.5 PWL(0 0.5
+ 1660n 0.5 1661n 0.05
+ 2275n 0.05 2276n 0.051
+ 2892.3n 0.051 2893.3n 0.052
+ 3511.9n 0.052 3512.9n 0.053
+ 4133.8n 0.053 4134.8n 0.054
+ 4758n 0.054 4759n 0.055
+ 5384.5n 0.055 5385.5n 0.056
+ 6013.3n 0.056 6014.3n 0.057
+ 6644.4n 0.057 6645.4n 0.058
+ 7277.8n 0.058 7278.8n 0.059
+ 7913.5n 0.059 7914.5n 0.06
+ 8551.5n 0.06 8552.5n 0.0725714285714
+ 9218.4143n 0.0725714285714 9219.4143n 0.0851428571429
+ 9914.2429n 0.0851428571429 9915.2429n 0.0977142857143
+ 10638.9857n 0.0977142857143 10639.9857n 0.110285714286
+ 11392.6429n 0.110285714286 11393.6429n 0.122857142857
+ 12175.2143n 0.122857142857 12176.2143n 0.135428571429
+ 12986.7n 0.135428571429 12987.7n 0.148
+ 13827.1n 0.148 13828.1n 0.160571428571
+ 14696.4143n 0.160571428571 14697.4143n 0.173142857143
+ 15594.6429n 0.173142857143 15595.6429n 0.185714285714
+ 16521.7857n 0.185714285714 16522.7857n 0.198285714286
+ 17477.8429n 0.198285714286 17478.8429n 0.210857142857
+ 18462.8143n 0.210857142857 18463.8143n 0.223428571429
+ 19476.7n 0.223428571429 19477.7n 0.236
+ 20519.5n 0.236 20520.5n 0.248571428571
+ 21591.2143n 0.248571428571 21592.2143n 0.261142857143
+ 22691.8429n 0.261142857143 22692.8429n 0.273714285714
+ 23821.3857n 0.273714285714 23822.3857n 0.286285714286
+ 24979.8429n 0.286285714286 24980.8429n 0.298857142857
+ 26167.2143n 0.298857142857 26168.2143n 0.311428571429
+ 27383.5n 0.311428571429 27384.5n 0.324
+ 28628.7n 0.324 28629.7n 0.336571428571
+ 29902.8143n 0.336571428571 29903.8143n 0.349142857143
+ 31205.8429n 0.349142857143 31206.8429n 0.361714285714
+ 32537.7857n 0.361714285714 32538.7857n 0.374285714286
+ 33898.6429n 0.374285714286 33899.6429n 0.386857142857
+ 35288.4143n 0.386857142857 35289.4143n 0.399428571429
+ 36707.1n 0.399428571429 36708.1n 0.412
+ 38154.7n 0.412 38155.7n 0.424571428571
+ 39631.2143n 0.424571428571 39632.2143n 0.437142857143
+ 41136.6429n 0.437142857143 41137.6429n 0.449714285714
+ 42670.9857n 0.449714285714 42671.9857n 0.462285714286
+ 44234.2429n 0.462285714286 44235.2429n 0.474857142857
+ 45826.4143n 0.474857142857 45827.4143n 0.487428571429
+ 47447.5n 0.487428571429 47448.5n 0.5
+ 49097.5n 0.5 49098.5n 0
+ 49597.5n 0 49598.5n 0.005)

* SAMPLE AND START
* The operating point is taken in track, so that no plate floats.
VSMP smp 0 dc {vdd} PWL(0 {vdd}
+ 250n {vdd} 251n 0
+ 1650n 0 1651n {vdd} 1900n {vdd} 1901n 0
+ 2265n 0 2266n {vdd} 2515n {vdd} 2516n 0
+ 2882.3n 0 2883.3n {vdd} 3132.3n {vdd} 3133.3n 0
+ 3501.9n 0 3502.9n {vdd} 3751.9n {vdd} 3752.9n 0
+ 4123.8n 0 4124.8n {vdd} 4373.8n {vdd} 4374.8n 0
+ 4748n 0 4749n {vdd} 4998n {vdd} 4999n 0
+ 5374.5n 0 5375.5n {vdd} 5624.5n {vdd} 5625.5n 0
+ 6003.3n 0 6004.3n {vdd} 6253.3n {vdd} 6254.3n 0
+ 6634.4n 0 6635.4n {vdd} 6884.4n {vdd} 6885.4n 0
+ 7267.8n 0 7268.8n {vdd} 7517.8n {vdd} 7518.8n 0
+ 7903.5n 0 7904.5n {vdd} 8153.5n {vdd} 8154.5n 0
+ 8541.5n 0 8542.5n {vdd} 8791.5n {vdd} 8792.5n 0
+ 9208.4143n 0 9209.4143n {vdd} 9458.4143n {vdd} 9459.4143n 0
+ 9904.2429n 0 9905.2429n {vdd} 10154.2429n {vdd} 10155.2429n 0
+ 10628.9857n 0 10629.9857n {vdd} 10878.9857n {vdd} 10879.9857n 0
+ 11382.6429n 0 11383.6429n {vdd} 11632.6429n {vdd} 11633.6429n 0
+ 12165.2143n 0 12166.2143n {vdd} 12415.2143n {vdd} 12416.2143n 0
+ 12976.7n 0 12977.7n {vdd} 13226.7n {vdd} 13227.7n 0
+ 13817.1n 0 13818.1n {vdd} 14067.1n {vdd} 14068.1n 0
+ 14686.4143n 0 14687.4143n {vdd} 14936.4143n {vdd} 14937.4143n 0
+ 15584.6429n 0 15585.6429n {vdd} 15834.6429n {vdd} 15835.6429n 0
+ 16511.7857n 0 16512.7857n {vdd} 16761.7857n {vdd} 16762.7857n 0
+ 17467.8429n 0 17468.8429n {vdd} 17717.8429n {vdd} 17718.8429n 0
+ 18452.8143n 0 18453.8143n {vdd} 18702.8143n {vdd} 18703.8143n 0
+ 19466.7n 0 19467.7n {vdd} 19716.7n {vdd} 19717.7n 0
+ 20509.5n 0 20510.5n {vdd} 20759.5n {vdd} 20760.5n 0
+ 21581.2143n 0 21582.2143n {vdd} 21831.2143n {vdd} 21832.2143n 0
+ 22681.8429n 0 22682.8429n {vdd} 22931.8429n {vdd} 22932.8429n 0
+ 23811.3857n 0 23812.3857n {vdd} 24061.3857n {vdd} 24062.3857n 0
+ 24969.8429n 0 24970.8429n {vdd} 25219.8429n {vdd} 25220.8429n 0
+ 26157.2143n 0 26158.2143n {vdd} 26407.2143n {vdd} 26408.2143n 0
+ 27373.5n 0 27374.5n {vdd} 27623.5n {vdd} 27624.5n 0
+ 28618.7n 0 28619.7n {vdd} 28868.7n {vdd} 28869.7n 0
+ 29892.8143n 0 29893.8143n {vdd} 30142.8143n {vdd} 30143.8143n 0
+ 31195.8429n 0 31196.8429n {vdd} 31445.8429n {vdd} 31446.8429n 0
+ 32527.7857n 0 32528.7857n {vdd} 32777.7857n {vdd} 32778.7857n 0
+ 33888.6429n 0 33889.6429n {vdd} 34138.6429n {vdd} 34139.6429n 0
+ 35278.4143n 0 35279.4143n {vdd} 35528.4143n {vdd} 35529.4143n 0
+ 36697.1n 0 36698.1n {vdd} 36947.1n {vdd} 36948.1n 0
+ 38144.7n 0 38145.7n {vdd} 38394.7n {vdd} 38395.7n 0
+ 39621.2143n 0 39622.2143n {vdd} 39871.2143n {vdd} 39872.2143n 0
+ 41126.6429n 0 41127.6429n {vdd} 41376.6429n {vdd} 41377.6429n 0
+ 42660.9857n 0 42661.9857n {vdd} 42910.9857n {vdd} 42911.9857n 0
+ 44224.2429n 0 44225.2429n {vdd} 44474.2429n {vdd} 44475.2429n 0
+ 45816.4143n 0 45817.4143n {vdd} 46066.4143n {vdd} 46067.4143n 0
+ 47437.5n 0 47438.5n {vdd} 47687.5n {vdd} 47688.5n 0
+ 49087.5n 0 49088.5n {vdd} 49337.5n {vdd} 49338.5n 0
+ 49587.5n 0 49588.5n {vdd} 49837.5n {vdd} 49838.5n 0)
VSTART start 0 dc 0 PWL(0 0
+ 350n 0 351n {vdd} 400n {vdd} 401n 0
+ 2000n 0 2001n {vdd} 2050n {vdd} 2051n 0
+ 2615n 0 2616n {vdd} 2665n {vdd} 2666n 0
+ 3232.3n 0 3233.3n {vdd} 3282.3n {vdd} 3283.3n 0
+ 3851.9n 0 3852.9n {vdd} 3901.9n {vdd} 3902.9n 0
+ 4473.8n 0 4474.8n {vdd} 4523.8n {vdd} 4524.8n 0
+ 5098n 0 5099n {vdd} 5148n {vdd} 5149n 0
+ 5724.5n 0 5725.5n {vdd} 5774.5n {vdd} 5775.5n 0
+ 6353.3n 0 6354.3n {vdd} 6403.3n {vdd} 6404.3n 0
+ 6984.4n 0 6985.4n {vdd} 7034.4n {vdd} 7035.4n 0
+ 7617.8n 0 7618.8n {vdd} 7667.8n {vdd} 7668.8n 0
+ 8253.5n 0 8254.5n {vdd} 8303.5n {vdd} 8304.5n 0
+ 8891.5n 0 8892.5n {vdd} 8941.5n {vdd} 8942.5n 0
+ 9558.4143n 0 9559.4143n {vdd} 9608.4143n {vdd} 9609.4143n 0
+ 10254.2429n 0 10255.2429n {vdd} 10304.2429n {vdd} 10305.2429n 0
+ 10978.9857n 0 10979.9857n {vdd} 11028.9857n {vdd} 11029.9857n 0
+ 11732.6429n 0 11733.6429n {vdd} 11782.6429n {vdd} 11783.6429n 0
+ 12515.2143n 0 12516.2143n {vdd} 12565.2143n {vdd} 12566.2143n 0
+ 13326.7n 0 13327.7n {vdd} 13376.7n {vdd} 13377.7n 0
+ 14167.1n 0 14168.1n {vdd} 14217.1n {vdd} 14218.1n 0
+ 15036.4143n 0 15037.4143n {vdd} 15086.4143n {vdd} 15087.4143n 0
+ 15934.6429n 0 15935.6429n {vdd} 15984.6429n {vdd} 15985.6429n 0
+ 16861.7857n 0 16862.7857n {vdd} 16911.7857n {vdd} 16912.7857n 0
+ 17817.8429n 0 17818.8429n {vdd} 17867.8429n {vdd} 17868.8429n 0
+ 18802.8143n 0 18803.8143n {vdd} 18852.8143n {vdd} 18853.8143n 0
+ 19816.7n 0 19817.7n {vdd} 19866.7n {vdd} 19867.7n 0
+ 20859.5n 0 20860.5n {vdd} 20909.5n {vdd} 20910.5n 0
+ 21931.2143n 0 21932.2143n {vdd} 21981.2143n {vdd} 21982.2143n 0
+ 23031.8429n 0 23032.8429n {vdd} 23081.8429n {vdd} 23082.8429n 0
+ 24161.3857n 0 24162.3857n {vdd} 24211.3857n {vdd} 24212.3857n 0
+ 25319.8429n 0 25320.8429n {vdd} 25369.8429n {vdd} 25370.8429n 0
+ 26507.2143n 0 26508.2143n {vdd} 26557.2143n {vdd} 26558.2143n 0
+ 27723.5n 0 27724.5n {vdd} 27773.5n {vdd} 27774.5n 0
+ 28968.7n 0 28969.7n {vdd} 29018.7n {vdd} 29019.7n 0
+ 30242.8143n 0 30243.8143n {vdd} 30292.8143n {vdd} 30293.8143n 0
+ 31545.8429n 0 31546.8429n {vdd} 31595.8429n {vdd} 31596.8429n 0
+ 32877.7857n 0 32878.7857n {vdd} 32927.7857n {vdd} 32928.7857n 0
+ 34238.6429n 0 34239.6429n {vdd} 34288.6429n {vdd} 34289.6429n 0
+ 35628.4143n 0 35629.4143n {vdd} 35678.4143n {vdd} 35679.4143n 0
+ 37047.1n 0 37048.1n {vdd} 37097.1n {vdd} 37098.1n 0
+ 38494.7n 0 38495.7n {vdd} 38544.7n {vdd} 38545.7n 0
+ 39971.2143n 0 39972.2143n {vdd} 40021.2143n {vdd} 40022.2143n 0
+ 41476.6429n 0 41477.6429n {vdd} 41526.6429n {vdd} 41527.6429n 0
+ 43010.9857n 0 43011.9857n {vdd} 43060.9857n {vdd} 43061.9857n 0
+ 44574.2429n 0 44575.2429n {vdd} 44624.2429n {vdd} 44625.2429n 0
+ 46166.4143n 0 46167.4143n {vdd} 46216.4143n {vdd} 46217.4143n 0
+ 47787.5n 0 47788.5n {vdd} 47837.5n {vdd} 47838.5n 0
+ 49437.5n 0 49438.5n {vdd} 49487.5n {vdd} 49488.5n 0
+ 49937.5n 0 49938.5n {vdd} 49987.5n {vdd} 49988.5n 0)

* OUT switches within one 2 ns step, and with the default truncation tolerance
* ngspice took no point on the edge, so START to OUT came out in 2 ns steps
* (1.4 LSB). trtol=1 puts points on the edge. With trapezoidal integration it
* stopped on a too small time step at ff 85 C after an OUT edge, so Gear is used.
.option trtol=1 method=gear
.tran 1n 50099n 0 2n

.control
run
let half = v(vdd)[0] / 2
let supply_v = v(vdd)[0]
let finish = time[length(time) - 1]
let held = v(xdut.top) - v(xdut.bot)
echo "* transfer slots, written by benches/transfer.sp" > transfer.dat
print supply_v >> transfer.dat
* Each figure starts at -1, which stays where its measure fails, so that the post
* script refuses the slot rather than reading the previous one. A slot runs from
* its SMP rise to the next one, and every edge is sought inside it. Note that meas
* keeps seven digits, 10 ps at the end of the run or 1/100 of a time LSB.
* The crossing is where the voltage held on Cs falls through zero after START,
* and GATE is read there. The warm-up and the edge checks may have none, because
* at 0 V the capacitor starts at or below zero, and the post script accepts that
* for them only. The crossing is sought only when the voltage starts above zero
* and goes below it, because a failed meas prints an error.
let slot = 0
let begin = 0
while slot < 49
  let next = slot + 1
  let close = finish
  if slot < 48
    meas tran close when v(smp)=$&half rise=$&next > /dev/null
  end
  let input = -1
  let start_s = -1
  let out_s = -1
  let early_v = -1
  let cross_s = -1
  let gate_v = -1
  let settled = begin + 2e-07
  let after = begin + 2e-08
  meas tran input find v(vin) at=$&settled > /dev/null
  meas tran start_s when v(start)=$&half rise=1 from=$&begin to=$&close > /dev/null
  meas tran early_v max v(out) from=$&after to=$&start_s > /dev/null
  meas tran out_s when v(out)=$&half rise=1 from=$&start_s to=$&close > /dev/null
  let held_start = 0
  let held_least = 0
  meas tran held_start find held at=$&start_s > /dev/null
  meas tran held_least min held from=$&start_s to=$&close > /dev/null
  if held_start > 0 & held_least < 0
    meas tran cross_s when held=0 fall=1 from=$&start_s to=$&close > /dev/null
    meas tran gate_v find v(xdut.gate) at=$&cross_s > /dev/null
  end
  print slot input start_s out_s early_v cross_s gate_v >> transfer.dat
  let begin = close
  let slot = slot + 1
end
.endc

.end
