* anotau bench fixture

* supply feed, bond wire and package
Rfeed vsup vfeed 0.5
.param lfeed=1n
Lfeed vfeed vdd {lfeed}

* 200 uA reference from vdd through a PMOS mirror, as a host would give it
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u

* trim drivers from the 1.2 V domain, code set by the bench (bit0 to bit2)
Vt0 d0 0 dc {vdig*bit0} pwl(0 0 100p {vdig*bit0})
Vt1 d1 0 dc {vdig*bit1} pwl(0 0 100p {vdig*bit1})
Vt2 d2 0 dc {vdig*bit2} pwl(0 0 100p {vdig*bit2})
Rt0 d0 trim0 1k
Rt1 d1 trim1 1k
Rt2 d2 trim2 1k

* source impedance
Rsrc src in 50

* device
Xdut vdd 0 in out iref trim0 trim1 trim2 la lb anotau

* tank coil on the coil pads, outside the macro
Xcoil la lb coil
* coil leads, 30 um of TopMetal2 each from the pads at the macro edge to the coil
Cw_la la 0 3f
Cw_lb lb 0 3f

* load copy on its own supply, so supply power leaves it out
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol
