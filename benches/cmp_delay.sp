* cmp_delay: crossing delay, offset and supply current of vtc_cmp, fed as vtc_core feeds it

* TIMING
* Four conversions at the two ends of the ramp row, 0.5 and 1.0 us full scale:
* 50 and 500 mV at the slow slope, then at the fast one. Before each START
* CMP_P waits 50 mV above Vota, as the core's precharge holds it, then it is
* released to Vota + Vin within 2 ns and falls through Vota and 150 ns past it.
* EN is low for the first 100 ns and again from 200 ns after the last conversion.
.param slow=0.5e6 fast=1.0e6
.param small=50m large=500m
.param past=150n hold=300n edge=2n
.param precharge=50m
.param t0=600n
.param w0={small/slow+past} w1={large/slow+past} w2={small/fast+past} w3={large/fast+past}
.param t1={t0+w0+hold} t2={t1+w1+hold} t3={t2+w2+hold}
.param toff={t3+w3+200n} tend={toff+300n}

* DEVICE UNDER TEST
VVDD vdd 0 {vdd}
VEN en 0 dc {vdd} PWL(0 0 100n 0 {100n+edge} {vdd} {toff} {vdd} {toff+edge} 0)
xdut vdd 0 en cmp_p cmp_n crossed vtc_cmp

* VOTA
* Two copies of the core's replica diode (MN1's size) at a ramp current of 0.6 uA.
* CMP_N is one, with the replica's 1.1 pF, so that the comparator's kickback
* shows. The other is left alone and gives the true crossing.
VBENCH bench 0 {vdd}
IREP bench cmp_n 0.6u
XMREP cmp_n cmp_n 0 0 sg13_lv_nmos w=3.3u l=2u ng=1 m=1
CREP cmp_n 0 1.1p
IREF bench vota_ref 0.6u
XMREF vota_ref vota_ref 0 0 sg13_lv_nmos w=3.3u l=2u ng=1 m=1

* CMP_P
* HOLD is 1 while CMP_P waits at the precharge level. RAMP is the capacitor
* voltage, Vin at START falling at the conversion's slope. SWEEP moves CMP_P in
* the offset sweep only.
VHOLD hold 0 dc 0 PWL(0 1
+ {t0} 1 {t0+edge} 0 {t0+w0} 0 {t0+w0+edge} 1
+ {t1} 1 {t1+edge} 0 {t1+w1} 0 {t1+w1+edge} 1
+ {t2} 1 {t2+edge} 0 {t2+w2} 0 {t2+w2+edge} 1
+ {t3} 1 {t3+edge} 0 {t3+w3} 0 {t3+w3+edge} 1)
VRAMP ramp 0 dc 0 PWL(0 {small}
+ {t0} {small} {t0+w0} {small-slow*w0} {t0+w0+hold/2} {large}
+ {t1} {large} {t1+w1} {large-slow*w1} {t1+w1+hold/2} {small}
+ {t2} {small} {t2+w2} {small-fast*w2} {t2+w2+hold/2} {large}
+ {t3} {large} {t3+w3} {large-fast*w3})
VSWEEP sweep 0 dc 0
BCMPP cmp_p 0 V = v(hold)*(v(vota_ref) + {precharge}) + (1 - v(hold))*(v(vota_ref) + v(ramp)) + v(sweep)

.tran 0.1n {tend} 0 0.5n

.control
run
wrdata cmp_delay.tran v(cmp_p) v(vota_ref) v(crossed) v(hold) i(vvdd) v(en) v(cmp_n)
* The offset sweep runs with EN high and CMP_P released (the sources' dc values).
dc VSWEEP -20m 20m 0.02m
wrdata cmp_offset.dc v(cmp_p) v(cmp_n) v(crossed)
.endc

.end
