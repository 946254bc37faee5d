anotau stability after supply ramp, dip, reference step and input spike

.include circuit/anotau.spice
.include benches/fixture.spice

* ramp from 0 in 50 ns, 10% dip at 100 ns with 1 ns edges
Vsup vsup 0 pwl(0 0 50n {vdd} 100n {vdd} 101n {0.9*vdd} 106n {0.9*vdd} 107n {vdd})
* reference steps by 10% at 150 ns
Istep rdiode 0 pwl(0 0 150n 0 151n 20u)
* 0.3 V spike of 20 ps at 200 ns
Vsrc src 0 pwl(0 0 200n 0 200.005n 0.3 200.015n 0.3 200.02n 0)

.param bit0=0 bit1=0 bit2=0
.options method=gear reltol=1e-4
.save v(out) v(xdut.vt) v(vdd)
.tran 5p 255n 0 5p

.control
set num_threads=1
run

* window opens 15 ns after the spike and holds 40 ns, several periods of the bias loop
meas tran out_high max v(out) from=215n to=255n
meas tran out_low min v(out) from=215n to=255n
meas tran vt_high max v(xdut.vt) from=215n to=255n
meas tran vt_low min v(xdut.vt) from=215n to=255n
meas tran vdd_high max v(vdd) from=215n to=255n
meas tran vdd_low min v(vdd) from=215n to=255n
let ringing_mv = (out_high - out_low) * 1e3
let bias_ringing_mv = (vt_high - vt_low) * 1e3
let vdd_ringing_mv = (vdd_high - vdd_low) * 1e3
print ringing_mv
print bias_ringing_mv
print vdd_ringing_mv
.endc
.end
