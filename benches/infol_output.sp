infol output impedance at 28 GHz

.include circuit/bias.spice
.include circuit/infol.spice

Vsup vdd 0 {vdd}

* 200 uA reference through a PMOS mirror from vdd
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xbias vdd 0 iref vt bias

* 50 ohm source, quiet during the impedance run
Vsrc src 0 dc 0
Rsrc src in 50

* device, its supply through a probe
* Only the follower's collector and the base bias draw from vdd, and no DC
* leaves out but through the sinks, so the probe reads the sinks' current.
Vprobe vdd vdut 0
Xdut vdut 0 in out vt infol

* test current into out, no DC
Iout 0 out dc 0 ac 1

.options method=gear reltol=1e-4
.save v(out) i(vprobe)

.control
set num_threads=1

* output impedance at the pin
ac lin 5 26g 30g
let rout = real(v(out))
let xout = imag(v(out))
meas ac rout_ohm find rout at=28g
meas ac xout_ohm find xout at=28g
print rout_ohm xout_ohm

* idle current from a transient
tran 10p 5n
let sink = i(vprobe) * 1000
meas tran sink_ma avg sink from=3n to=5n
print sink_ma
.endc
.end
