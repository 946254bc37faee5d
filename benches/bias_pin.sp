bias reference pin voltage

* supply ramp from 0, then 100 ns to settle
Vsup vdd 0 pwl(0 0 50n {vdd})

* 200 uA reference from vdd through a PMOS mirror
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u

Xdut vdd 0 iref vt bias

* input follower tap, 1 kohm into 20 emitters
XRtap_in vt tap_in 0 rppd w=0.5u l=1.65u
XCtap_in tap_in 0 cap_cmim w=25.8u l=25.8u
XQsink_in1 vdd tap_in 0 0 npn13G2 Nx=10
XQsink_in2 vdd tap_in 0 0 npn13G2 Nx=10

* core replica tap, 20 kohm into one emitter
XRtap_core vt tap_core 0 rppd w=0.5u l=38.2u
XCtap_core tap_core 0 cap_cmim w=11.6u l=11.6u
XQsink_core vdd tap_core 0 0 npn13G2 Nx=1

* output follower tap, 1.6 kohm into 12 emitters
XRtap_out vt tap_out 0 rppd w=0.5u l=2.8u
XCtap_out tap_out 0 cap_cmim w=25.8u l=25.8u
XQsink_out1 vdd tap_out 0 0 npn13G2 Nx=6
XQsink_out2 vdd tap_out 0 0 npn13G2 Nx=6

.options method=gear reltol=1e-4
.save v(iref) v(vt)
.tran 50p 150n

.control
set num_threads=1
run
meas tran iref_v avg v(iref) from=130n to=150n
meas tran vt_v avg v(vt) from=130n to=150n
* check that the pin has settled
meas tran iref_early avg v(iref) from=110n to=120n
let iref_drift_mv = (iref_v - iref_early) * 1e3
print iref_v vt_v iref_drift_mv
.endc
.end
