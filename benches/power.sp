anotau supply power

.include circuit/anotau.spice
.include circuit/coil.spice
.include benches/fixture.spice

* supply ramp from 0, then 100 ns settled
* untrimmed code 3
.param bit0=1 bit1=1 bit2=0

Vsup vsup 0 pwl(0 0 50n {vdd})
Vsrc src 0 dc 0

.options method=gear reltol=1e-4
.save i(vsup) v(vsup) v(iref)
.tran 50p 150n

.control
set num_threads=1
run
let supply_mw = -i(vsup) * v(vsup) * 1e3
meas tran power_mw avg supply_mw from=130n to=150n
meas tran iref_v find v(iref) at=149n
.endc
.end
