* core_ramp: ramp and stored voltage of vtc_core over 13 conversions, ideal reference amplifier

* TIMING
* One conversion per period. Track starts 20 ns into it, START (mid SW_RAMP edge)
* lies 650.5 ns into it, and the ramp lasts level/0.5 V x 1.0 us + 0.15 us.
.param period=1.9u
.func level(k) {50m + 37.5m*k}
.func tstart(k) {k*period + 650n}
.func tstop(k) {tstart(k) + level(k)/0.5*1u + 0.15u}

* DEVICE UNDER TEST
* The comparator input switch (SW_CIN, SW_CINB) shares the ramp switch's phases.
VVDD VDD 0 {vdd}
* The replica chain runs (ENB low), and SW_PRE holds CMP_P at PRE outside the ramp.
xdut VDD 0 vin sw_smp sw_bot sw_ls sw_dio sw_ramp sw_rampb sw_ramp sw_rampb sw_pre enb pb sref
+ cmp_p cmp_n top bot gate drain pre vtc_core
VENB enb 0 0

* REFERENCE AMPLIFIER
* A higher PB gives less current and a higher SREF, so PB must rise while SREF is
* below its target. COUT puts the loop's unity gain near 1 MHz, below the SREF pole.
VTARGET target 0 {2*vdd/3}
GAMP 0 pb target sref 100u
ROUT pb 0 100Meg
COUT pb 0 16p

* INPUT
VIN vin 0 PWL(0 {level(0)}
+ {1*period} {level(0)} {1*period+1n} {level(1)}
+ {2*period} {level(1)} {2*period+1n} {level(2)}
+ {3*period} {level(2)} {3*period+1n} {level(3)}
+ {4*period} {level(3)} {4*period+1n} {level(4)}
+ {5*period} {level(4)} {5*period+1n} {level(5)}
+ {6*period} {level(5)} {6*period+1n} {level(6)}
+ {7*period} {level(6)} {7*period+1n} {level(7)}
+ {8*period} {level(7)} {8*period+1n} {level(8)}
+ {9*period} {level(8)} {9*period+1n} {level(9)}
+ {10*period} {level(9)} {10*period+1n} {level(10)}
+ {11*period} {level(10)} {11*period+1n} {level(11)}
+ {12*period} {level(11)} {12*period+1n} {level(12)})

* PHASES
* The first period starts in track, so the operating point has no floating plate.
VLS sw_ls 0 PULSE(0 {vdd} 539n 1n 1n {period-531n} {period})
VBOT sw_bot 0 PULSE({vdd} 0 519n 1n 1n {period-501n} {period})
VSMP sw_smp 0 PULSE({vdd} 0 529n 1n 1n {period-511n} {period})
VDIO sw_dio 0 PWL(0 {vdd}
+ {tstart(0)-10n} {vdd} {tstart(0)-9n} 0 {tstop(0)+5n} 0 {tstop(0)+6n} {vdd}
+ {tstart(1)-10n} {vdd} {tstart(1)-9n} 0 {tstop(1)+5n} 0 {tstop(1)+6n} {vdd}
+ {tstart(2)-10n} {vdd} {tstart(2)-9n} 0 {tstop(2)+5n} 0 {tstop(2)+6n} {vdd}
+ {tstart(3)-10n} {vdd} {tstart(3)-9n} 0 {tstop(3)+5n} 0 {tstop(3)+6n} {vdd}
+ {tstart(4)-10n} {vdd} {tstart(4)-9n} 0 {tstop(4)+5n} 0 {tstop(4)+6n} {vdd}
+ {tstart(5)-10n} {vdd} {tstart(5)-9n} 0 {tstop(5)+5n} 0 {tstop(5)+6n} {vdd}
+ {tstart(6)-10n} {vdd} {tstart(6)-9n} 0 {tstop(6)+5n} 0 {tstop(6)+6n} {vdd}
+ {tstart(7)-10n} {vdd} {tstart(7)-9n} 0 {tstop(7)+5n} 0 {tstop(7)+6n} {vdd}
+ {tstart(8)-10n} {vdd} {tstart(8)-9n} 0 {tstop(8)+5n} 0 {tstop(8)+6n} {vdd}
+ {tstart(9)-10n} {vdd} {tstart(9)-9n} 0 {tstop(9)+5n} 0 {tstop(9)+6n} {vdd}
+ {tstart(10)-10n} {vdd} {tstart(10)-9n} 0 {tstop(10)+5n} 0 {tstop(10)+6n} {vdd}
+ {tstart(11)-10n} {vdd} {tstart(11)-9n} 0 {tstop(11)+5n} 0 {tstop(11)+6n} {vdd}
+ {tstart(12)-10n} {vdd} {tstart(12)-9n} 0 {tstop(12)+5n} 0 {tstop(12)+6n} {vdd})
VPRE sw_pre 0 PWL(0 {vdd}
+ {tstart(0)-5n} {vdd} {tstart(0)-4n} 0 {tstop(0)+5n} 0 {tstop(0)+6n} {vdd}
+ {tstart(1)-5n} {vdd} {tstart(1)-4n} 0 {tstop(1)+5n} 0 {tstop(1)+6n} {vdd}
+ {tstart(2)-5n} {vdd} {tstart(2)-4n} 0 {tstop(2)+5n} 0 {tstop(2)+6n} {vdd}
+ {tstart(3)-5n} {vdd} {tstart(3)-4n} 0 {tstop(3)+5n} 0 {tstop(3)+6n} {vdd}
+ {tstart(4)-5n} {vdd} {tstart(4)-4n} 0 {tstop(4)+5n} 0 {tstop(4)+6n} {vdd}
+ {tstart(5)-5n} {vdd} {tstart(5)-4n} 0 {tstop(5)+5n} 0 {tstop(5)+6n} {vdd}
+ {tstart(6)-5n} {vdd} {tstart(6)-4n} 0 {tstop(6)+5n} 0 {tstop(6)+6n} {vdd}
+ {tstart(7)-5n} {vdd} {tstart(7)-4n} 0 {tstop(7)+5n} 0 {tstop(7)+6n} {vdd}
+ {tstart(8)-5n} {vdd} {tstart(8)-4n} 0 {tstop(8)+5n} 0 {tstop(8)+6n} {vdd}
+ {tstart(9)-5n} {vdd} {tstart(9)-4n} 0 {tstop(9)+5n} 0 {tstop(9)+6n} {vdd}
+ {tstart(10)-5n} {vdd} {tstart(10)-4n} 0 {tstop(10)+5n} 0 {tstop(10)+6n} {vdd}
+ {tstart(11)-5n} {vdd} {tstart(11)-4n} 0 {tstop(11)+5n} 0 {tstop(11)+6n} {vdd}
+ {tstart(12)-5n} {vdd} {tstart(12)-4n} 0 {tstop(12)+5n} 0 {tstop(12)+6n} {vdd})
VRAMP sw_ramp 0 PWL(0 0
+ {tstart(0)} 0 {tstart(0)+1n} {vdd} {tstop(0)} {vdd} {tstop(0)+1n} 0
+ {tstart(1)} 0 {tstart(1)+1n} {vdd} {tstop(1)} {vdd} {tstop(1)+1n} 0
+ {tstart(2)} 0 {tstart(2)+1n} {vdd} {tstop(2)} {vdd} {tstop(2)+1n} 0
+ {tstart(3)} 0 {tstart(3)+1n} {vdd} {tstop(3)} {vdd} {tstop(3)+1n} 0
+ {tstart(4)} 0 {tstart(4)+1n} {vdd} {tstop(4)} {vdd} {tstop(4)+1n} 0
+ {tstart(5)} 0 {tstart(5)+1n} {vdd} {tstop(5)} {vdd} {tstop(5)+1n} 0
+ {tstart(6)} 0 {tstart(6)+1n} {vdd} {tstop(6)} {vdd} {tstop(6)+1n} 0
+ {tstart(7)} 0 {tstart(7)+1n} {vdd} {tstop(7)} {vdd} {tstop(7)+1n} 0
+ {tstart(8)} 0 {tstart(8)+1n} {vdd} {tstop(8)} {vdd} {tstop(8)+1n} 0
+ {tstart(9)} 0 {tstart(9)+1n} {vdd} {tstop(9)} {vdd} {tstop(9)+1n} 0
+ {tstart(10)} 0 {tstart(10)+1n} {vdd} {tstop(10)} {vdd} {tstop(10)+1n} 0
+ {tstart(11)} 0 {tstart(11)+1n} {vdd} {tstop(11)} {vdd} {tstop(11)+1n} 0
+ {tstart(12)} 0 {tstart(12)+1n} {vdd} {tstop(12)} {vdd} {tstop(12)+1n} 0)
VRAMPB sw_rampb 0 PWL(0 {vdd}
+ {tstart(0)} {vdd} {tstart(0)+1n} 0 {tstop(0)} 0 {tstop(0)+1n} {vdd}
+ {tstart(1)} {vdd} {tstart(1)+1n} 0 {tstop(1)} 0 {tstop(1)+1n} {vdd}
+ {tstart(2)} {vdd} {tstart(2)+1n} 0 {tstop(2)} 0 {tstop(2)+1n} {vdd}
+ {tstart(3)} {vdd} {tstart(3)+1n} 0 {tstop(3)} 0 {tstop(3)+1n} {vdd}
+ {tstart(4)} {vdd} {tstart(4)+1n} 0 {tstop(4)} 0 {tstop(4)+1n} {vdd}
+ {tstart(5)} {vdd} {tstart(5)+1n} 0 {tstop(5)} 0 {tstop(5)+1n} {vdd}
+ {tstart(6)} {vdd} {tstart(6)+1n} 0 {tstop(6)} 0 {tstop(6)+1n} {vdd}
+ {tstart(7)} {vdd} {tstart(7)+1n} 0 {tstop(7)} 0 {tstop(7)+1n} {vdd}
+ {tstart(8)} {vdd} {tstart(8)+1n} 0 {tstop(8)} 0 {tstop(8)+1n} {vdd}
+ {tstart(9)} {vdd} {tstart(9)+1n} 0 {tstop(9)} 0 {tstop(9)+1n} {vdd}
+ {tstart(10)} {vdd} {tstart(10)+1n} 0 {tstop(10)} 0 {tstop(10)+1n} {vdd}
+ {tstart(11)} {vdd} {tstart(11)+1n} 0 {tstop(11)} 0 {tstop(11)+1n} {vdd}
+ {tstart(12)} {vdd} {tstart(12)+1n} 0 {tstop(12)} 0 {tstop(12)+1n} {vdd})

.tran 1n {13*period} 0 2n

.control
run
let vc = v(top) - v(bot)
let half = v(vdd)[0] / 2
echo "* core_ramp conversions, written by benches/core_ramp.sp" > core_ramp.dat
* Each figure starts at -1, which stays where its measure fails, so that the post
* script refuses the conversion rather than reading the previous one. The crossing
* is sought within the conversion's own ramp, because a later ramp would also cross.
let k = 0
while k < 13
  let input = 0.05 + 0.0375*k
  let edge = k + 1
  let start = -1
  let stored = -1
  let stop = -1
  let cross = -1
  meas tran start when v(sw_ramp)=$&half rise=$&edge > /dev/null
  let before = start - 1e-9
  meas tran stored find vc at=$&before > /dev/null
  meas tran stop when v(sw_ramp)=$&half fall=$&edge > /dev/null
  meas tran cross when vc=0 fall=1 from=$&start to=$&stop > /dev/null
  print k input start cross stored >> core_ramp.dat
  let k = k + 1
end
.endc

.end
