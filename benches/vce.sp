anotau largest Vce under a -14 dBm tone

.include circuit/anotau.spice
.include benches/fixture.spice

* untrimmed code 3
.param bit0=1 bit1=1 bit2=0

Vsup vsup 0 {vdd}
* -14 dBm available from 50 ohm is 0.126 V open-circuit peak
Vsrc src 0 dc 0 sin(0 0.1262 28g)

.options method=gear reltol=1e-4
.save v(vdd) v(iref) v(out) v(xdut.drive) v(xdut.core) v(la) v(xdut.xcore.emit)
.save v(xdut.xcore.pgate) v(xdut.xcore.rep) v(xdut.xcore.repe)
.tran 1p 3n

.control
set num_threads=1
run

* collector to emitter at the terminals of every HBT in the macro
let reference = v(iref)
let input_follower = v(vdd) - v(xdut.drive)
let input_sink = v(xdut.drive)
let core = v(xdut.core) - v(xdut.xcore.emit)
let core_mirror = v(xdut.xcore.pgate)
let core_replica = v(xdut.xcore.rep) - v(xdut.xcore.repe)
let output_follower = v(vdd) - v(out)
let output_sink = v(out)

meas tran vce_reference max reference from=1n to=3n
meas tran vce_input_follower max input_follower from=1n to=3n
meas tran vce_input_sink max input_sink from=1n to=3n
meas tran vce_core max core from=1n to=3n
meas tran vce_core_mirror max core_mirror from=1n to=3n
meas tran vce_core_replica max core_replica from=1n to=3n
meas tran vce_output_follower max output_follower from=1n to=3n
meas tran vce_output_sink max output_sink from=1n to=3n
compose every values $&vce_reference $&vce_input_follower $&vce_input_sink $&vce_core $&vce_core_mirror $&vce_core_replica $&vce_output_follower $&vce_output_sink
let vce_max_v = vecmax(every)
print vce_max_v
.endc
.end
