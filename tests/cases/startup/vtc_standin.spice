* Behavioural stand-in of the vtc cell for tests/test_startup.py
* The including deck sets the global parameters standin_cs (F), standin_current (A),
* standin_tau (s, first-order rise of the ramp current after EN rises), standin_delay
* (s, from the crossing to OUT), standin_vota (V on GATE with the current settled),
* standin_bias (A drawn from VDD with EN high), standin_leak (A drawn with EN low) and
* standin_disarm (1 lets EN low or
* SMP high disarm the ramp, 0 leaves it armed until OUT, as the logic was before
* review finding 10).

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

* REFERENCE
* The ramp current follows EN through one RC, so it settles to 0.1% in ln(1000) tau.
BREF REF_DRIVE VSS V = on(V(EN, VSS))
RREF REF_DRIVE REF_LEVEL 1k
CREF REF_LEVEL VSS {standin_tau / 1k}

* GATE AND DRAIN
* The ramp current also enters GATE, MN1 (square law in GATE) draws from DRAIN, and the
* diode switch joins them, so GATE sits at standin_vota once the current has settled.
BSOURCE VDD GATE I = {standin_current} * V(REF_LEVEL, VSS)
RDIODE GATE DRAIN 10k
BMN1 DRAIN VSS I = {standin_current} * (V(GATE, VSS) / {standin_vota}) ** 2
RGATE GATE VSS 1e12

* RAMP
* A latch set near the top of the START edge keeps the ramp on until OUT, and until SMP
* or EN low when standin_disarm is 1. Each latch draws its current from VSS.
BRAMPLATCH VSS LOGIC_RAMP I = 1m * (V(VDD, VSS) - V(LOGIC_RAMP, VSS)) * late(V(START, VSS)) * (1 - clear())
+ - 1m * V(LOGIC_RAMP, VSS) * max({standin_disarm} * clear(), on(V(LOGIC_DONE, VSS)))
CRAMPLATCH LOGIC_RAMP VSS 1p
RRAMPLATCH LOGIC_RAMP VSS 1e15
BACTIVE LOGIC_ACTIVE VSS V = V(VDD, VSS) * on(V(EN, VSS)) * on(V(LOGIC_RAMP, VSS))
BRAMP TOP VSS I = {standin_current} * V(REF_LEVEL, VSS) * V(LOGIC_ACTIVE, VSS) / V(VDD, VSS)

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

* BIAS
BBIAS VDD VSS I = {standin_bias} * on(V(EN, VSS)) + {standin_leak} * (1 - on(V(EN, VSS)))
.ends
