anotau pair: stability after a supply ramp and an input spike

.include circuit/anotau.spice
.include circuit/eqamp.spice
.include circuit/coil.spice
.include circuit/eqcoil.spice
.include benches/pair_fixture.spice
.include benches/pair_direct.spice

* ramp from 0 in 10 ns
Vsup vsup 0 pwl(0 0 10n {vdd})
* spike the input by 0.3 V for 20 ps at 60 ns, once the slow corner's bias has settled
Vsrc src 0 pwl(0 0 60n 0 60.005n 0.3 60.015n 0.3 60.02n 0)

* trim code 0, top gain code 7, the highest gain
.param bit0=0 bit1=0 bit2=0 gbit0=1 gbit1=1 gbit2=1
.options method=gear reltol=1e-4
.save v(out) v(mid) v(vdd) v(eref)
.tran 5p 115n 0 5p

.control
set num_threads=1
run

* motion of the output in the 5 ns before the spike
meas tran before_spike pp v(out) from=55n to=60n
let settle_spike_out_mv = before_spike * 1e3
print settle_spike_out_mv

* window opens 15 ns after the spike and holds 40 ns
meas tran out_high max v(out) from=75n to=115n
meas tran out_low min v(out) from=75n to=115n
meas tran eref_high max v(eref) from=75n to=115n
meas tran eref_low min v(eref) from=75n to=115n
meas tran vdd_high max v(vdd) from=75n to=115n
meas tran vdd_low min v(vdd) from=75n to=115n
let ringing_mv = (out_high - out_low) * 1e3
let eref_ringing_mv = (eref_high - eref_low) * 1e3
let vdd_ringing_mv = (vdd_high - vdd_low) * 1e3
print ringing_mv
print eref_ringing_mv
print vdd_ringing_mv
.endc
.end
