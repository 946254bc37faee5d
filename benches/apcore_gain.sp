apcore flat gain

* blocks around the core, plain subcircuits here
.include circuit/bias.spice
.include circuit/infol.spice
.include circuit/coil.spice
.include circuit/outbuf.spice

* supply feed as in the fixture
Vsup vsup 0 dc {vdd}
Rfeed vsup vfeed 0.5
Lfeed vfeed vdd 1n

* 200 uA reference from vdd through a PMOS mirror
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xbias vdd 0 iref vt bias

* 50 ohm source into the input follower
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xinput vdd 0 in drive vt infol

* the core alone with its coil
* The trim bank is left out, so only C1 tunes the tank. At 5 GHz the tank branch
* is far from resonance either way. R2's top is fed straight from vdd here.
Xcore vdd 0 drive core la lb vt vdd apcore
Xcoil la lb coil

* output follower and its load copy on a supply of its own
Xoutput vdd 0 core out vt outbuf
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol

.options method=gear reltol=1e-4
.save v(core) v(la)

.control
set num_threads=1

* idle current of Q1
op
let q1_current_ma = @q.xcore.xq1.qnpn13g2[ic] * 1e3
print q1_current_ma

* flat gain from la to the collector
ac lin 1 5g 5g
let k_core = mag(v(core) / v(la))
print k_core
.endc
.end
