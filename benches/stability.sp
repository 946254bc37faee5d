anotau stability after supply ramp, dip, reference step and input spike

.include circuit/anotau.spice
.include benches/fixture.spice

* ramp from 0 in 10 ns, dip 10% at 90 ns with 1 ns edges
Vsup vsup 0 pwl(0 0 10n {vdd} 90n {vdd} 91n {0.9*vdd} 96n {0.9*vdd} 97n {vdd})
* step the reference by 10% at 145 ns
Istep rdiode 0 pwl(0 0 145n 0 146n 20u)
* spike the input by 0.3 V for 20 ps at 195 ns
Vsrc src 0 pwl(0 0 195n 0 195.005n 0.3 195.015n 0.3 195.02n 0)

.param bit0=0 bit1=0 bit2=0
.options method=gear reltol=1e-4
.save v(out) v(xdut.vt) v(vdd)
.tran 5p 250n 0 5p

.control
set num_threads=1
run

* Keep the gaps at least this long. The slow tail of out needs about 80 ns after the ramp
* (slow_cold) and 55 ns after the dip (typical, fast) to move less than 0.2 mV in 5 ns, and
* a shorter gap before the spike lets the tail of the step into the ringing window.

* measure the motion in the 5 ns before each event
meas tran before_dip_out pp v(out) from=85n to=90n
meas tran before_dip_vt pp v(xdut.vt) from=85n to=90n
meas tran before_step_out pp v(out) from=140n to=145n
meas tran before_step_vt pp v(xdut.vt) from=140n to=145n
meas tran before_spike_out pp v(out) from=190n to=195n
meas tran before_spike_vt pp v(xdut.vt) from=190n to=195n
let settle_dip_out_mv = before_dip_out * 1e3
let settle_dip_vt_mv = before_dip_vt * 1e3
let settle_step_out_mv = before_step_out * 1e3
let settle_step_vt_mv = before_step_vt * 1e3
let settle_spike_out_mv = before_spike_out * 1e3
let settle_spike_vt_mv = before_spike_vt * 1e3
print settle_dip_out_mv
print settle_dip_vt_mv
print settle_step_out_mv
print settle_step_vt_mv
print settle_spike_out_mv
print settle_spike_vt_mv

* window opens 15 ns after the spike and holds 40 ns, several periods of the bias loop
meas tran out_high max v(out) from=210n to=250n
meas tran out_low min v(out) from=210n to=250n
meas tran vt_high max v(xdut.vt) from=210n to=250n
meas tran vt_low min v(xdut.vt) from=210n to=250n
meas tran vdd_high max v(vdd) from=210n to=250n
meas tran vdd_low min v(vdd) from=210n to=250n
let ringing_mv = (out_high - out_low) * 1e3
let bias_ringing_mv = (vt_high - vt_low) * 1e3
let vdd_ringing_mv = (vdd_high - vdd_low) * 1e3
print ringing_mv
print bias_ringing_mv
print vdd_ringing_mv
.endc
.end
