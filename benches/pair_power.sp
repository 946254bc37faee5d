anotau pair: eqamp supply current

.include circuit/anotau.spice
.include circuit/eqamp.spice
.include circuit/coil.spice
.include circuit/eqcoil.spice
.include benches/pair_fixture.spice
.include benches/pair_direct.spice

* supply ramp from 0, then 100 ns settled, untrimmed code 3, gain code 0
Vsup vsup 0 pwl(0 0 50n {vdd})
Vsrc src 0 dc 0

.options method=gear reltol=1e-4
.save i(vprobe) v(eref)
.tran 50p 150n

.control
set num_threads=1
run
let eqamp = i(vprobe) * 1000
meas tran eqamp_ma avg eqamp from=130n to=150n
meas tran eref_v find v(eref) at=149n
.endc
.end
