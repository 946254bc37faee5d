outbuf gain at 28 GHz

.include circuit/bias.spice
.include circuit/infol.spice

Vsup vdd 0 {vdd}

* core collector load R2 as the source
Vsrc src 0 dc 0 ac 1
Rsrc src in 56

* 200 uA reference through a PMOS mirror from vdd
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xbias vdd 0 iref vt bias

* device, its supply through a probe
* The follower's collector and base bias are its only loads on vdd, and no DC
* leaves out but through the sinks, so the probe reads the sinks' current.
Vprobe vdd vdut 0
Xdut vdut 0 in out vt outbuf

* load copy on its own supply
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol

.options method=gear reltol=1e-4
.save v(in) v(out) i(vprobe)

.control
set num_threads=1

* gain at the pins
ac lin 5 26g 30g
let gain = db(v(out)/v(in))
meas ac gain_db find gain at=28g
print gain_db

* idle current from a transient
tran 10p 5n
let sink = i(vprobe) * 1000
meas tran sink_ma avg sink from=3n to=5n
print sink_ma
.endc
.end
