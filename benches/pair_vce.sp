anotau pair: largest eqamp Vce under a -14 dBm tone

.include circuit/anotau.spice
.include circuit/eqamp.spice
.include circuit/coil.spice
.include circuit/eqcoil.spice
.include benches/pair_fixture.spice
.include benches/pair_direct.spice

* untrimmed code 3, top gain code 7 for the largest swing
.param bit0=1 bit1=1 bit2=0 gbit0=1 gbit1=1 gbit2=1

Vsup vsup 0 {vdd}
* -14 dBm available from 50 ohm is 0.126 V open-circuit peak
Vsrc src 0 dc 0 sin(0 0.1262 28g)

.options method=gear reltol=1e-4
.save v(vdd_eq) v(out) v(eref) v(xeq.emit) v(xeq.remit)
.tran 1p 3n

.control
set num_threads=1
run

* collector to emitter at the terminals of both eqamp HBTs
let amplifier = v(out) - v(xeq.emit)
let replica = v(eref) - v(xeq.remit)
meas tran vce_amplifier max amplifier from=1n to=3n
meas tran vce_replica max replica from=1n to=3n
compose every values $&vce_amplifier $&vce_replica
let vce_max_v = vecmax(every)
print vce_max_v
.endc
.end
