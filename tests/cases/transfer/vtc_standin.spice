* Behavioural stand-in of the vtc cell for tests/test_transfer.py
* The including deck sets the global parameters standin_cs (F), standin_current (A),
* standin_bow (1/V, the ramp current's rise with the capacitor voltage), standin_delay
* (s, from the crossing to OUT), standin_gate (V on GATE at the crossing), standin_bias
* (A drawn from VDD with EN high) and standin_clear (1 clears the hold pair with EN low,
* 0 leaves it to find its own DC point).

.subckt vtc VDD VSS VIN EN SMP START OUT
* A control input counts as high from 0.55 VDD and as low below 0.45 VDD, linear between.
.func on(level) {min(max((level / V(VDD, VSS) - 0.5) * 10 + 0.5, 0), 1)}
* Set input of a latch, from 0.8 to 0.9 VDD
.func late(level) {min(max(level / V(VDD, VSS) * 10 - 8, 0), 1)}
.func clear() {max(on(V(SMP, VSS)), 1 - on(V(EN, VSS)))}

* SAMPLE
* 1 mS while SMP is high. The leak only gives TOP a DC path while it holds. BOT stays at VSS.
BSAMPLE VIN TOP I = 1m * (V(VIN) - V(TOP)) * on(V(SMP, VSS))
CS TOP BOT {standin_cs}
RLEAK TOP VSS 1e15
VBOT BOT VSS 0

* GATE
* GATE follows the voltage on Cs one to one, so that it equals standin_gate only at the crossing.
BGATE GATE VSS V = {standin_gate} + V(TOP, BOT)

* RAMP
* The ramp follows the START edge itself, linear in time, and a latch set near the top of
* that edge keeps it on until SMP or EN low clears it. Each latch draws its current from
* VSS, so that VDD carries the bias alone.
BRAMPLATCH VSS LOGIC_RAMP I = 1m * (V(VDD, VSS) - V(LOGIC_RAMP, VSS)) * late(V(START, VSS)) * (1 - clear())
+ - 1m * V(LOGIC_RAMP, VSS) * clear()
CRAMPLATCH LOGIC_RAMP VSS 1p
RRAMPLATCH LOGIC_RAMP VSS 1e15
BACTIVE LOGIC_ACTIVE VSS V = V(VDD, VSS) * on(V(EN, VSS))
+ * max(min(max(V(START, VSS) / V(VDD, VSS), 0), 1), on(V(LOGIC_RAMP, VSS)))
BRAMP TOP VSS I = {standin_current} * (1 + {standin_bow} * V(TOP, VSS)) * V(LOGIC_ACTIVE, VSS) / V(VDD, VSS)

* COMPARATOR AND DELAY
* The comparator passes half the supply where TOP crosses zero, linear over 10 mV so that
* the 2 ns steps of the deck interpolate it. The matched line delays it without reflection.
BCMP CROSSED VSS V = V(LOGIC_ACTIVE, VSS) * min(max(0.5 - V(TOP, VSS) / 10m, 0), 1)
TDELAY CROSSED VSS LOGIC_LATE VSS Z0=1k TD={standin_delay}
RTERM LOGIC_LATE VSS 1k

* OUT LATCH
* OUT follows the delayed comparator through half the supply, and the latch, set near its
* top, holds it until SMP or EN low clears it.
BOUTLATCH VSS LOGIC_DONE I = 1m * (V(VDD, VSS) - V(LOGIC_DONE, VSS)) * late(V(LOGIC_LATE, VSS)) * (1 - clear())
+ - 1m * V(LOGIC_DONE, VSS) * clear()
CDONE LOGIC_DONE VSS 1p
RDONE LOGIC_DONE VSS 1e15
BOUT OUT VSS V = max(V(LOGIC_LATE, VSS), V(LOGIC_DONE, VSS)) * (1 - clear())

* HOLD PAIR
* Two cross-coupled inverters. Without the clear their DC point is the metastable one.
.func invert(level) {V(VDD, VSS) / 2 * (1 - tanh(20 * (level / V(VDD, VSS) - 0.5)))}
BHOLD VSS LOGIC_HOLD I = 1m * (invert(V(LOGIC_HOLDB, VSS)) * (1 - {standin_clear} * clear()) - V(LOGIC_HOLD, VSS))
BHOLDB VSS LOGIC_HOLDB I = 1m * (invert(V(LOGIC_HOLD, VSS)) + {standin_clear} * clear()
+ * (V(VDD, VSS) - invert(V(LOGIC_HOLD, VSS))) - V(LOGIC_HOLDB, VSS))
CHOLD LOGIC_HOLD VSS 10f
CHOLDB LOGIC_HOLDB VSS 10f

* BIAS
BBIAS VDD VSS I = {standin_bias} * on(V(EN, VSS))
.ends
