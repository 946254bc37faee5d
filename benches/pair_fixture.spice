* pair fixture: one section, its eqamp and a load copy on the 1 nH feed, the section's input on sin

* supply feed, bond wire and package
Rfeed vsup vfeed 0.5
.param lfeed=1n
Lfeed vfeed vdd {lfeed}

* 200 uA references from vdd through PMOS mirrors, the macro's as the host gives it
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
* the eqamp's from a wider mirror, which stays saturated with its pin near 1.1 V
Ieref ediode 0 200u
XMe1 ediode ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMe2 eref ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u

* trim and gain drivers from the 1.2 V domain, codes set by the bench
.param bit0=1 bit1=1 bit2=0 gbit0=0 gbit1=0 gbit2=0
Vt0 d0 0 dc {vdig*bit0} pwl(0 0 100p {vdig*bit0})
Vt1 d1 0 dc {vdig*bit1} pwl(0 0 100p {vdig*bit1})
Vt2 d2 0 dc {vdig*bit2} pwl(0 0 100p {vdig*bit2})
Rt0 d0 trim0 1k
Rt1 d1 trim1 1k
Rt2 d2 trim2 1k
Vg0 e0 0 dc {vdig*gbit0} pwl(0 0 100p {vdig*gbit0})
Vg1 e1 0 dc {vdig*gbit1} pwl(0 0 100p {vdig*gbit1})
Vg2 e2 0 dc {vdig*gbit2} pwl(0 0 100p {vdig*gbit2})
Rg0 e0 g0 1k
Rg1 e1 g1 1k
Rg2 e2 g2 1k

* source impedance, into the drive of pair_drive.spice or pair_direct.spice
Rsrc src in 50

* section, its coil and leads
Xdut vdd 0 sin mid iref trim0 trim1 trim2 la lb anotau
Xcoil la lb coil
Cw_la la 0 3f
Cw_lb lb 0 3f

* eqamp, abutting the section, its supply through a probe
* Rjoin ties it to the shared rail. The rail sweep opens Rjoin and closes
* Rapart to feed it from a stiff source of its own.
Vprobe veq vdd_eq 0
Rjoin vdd veq 1u
Rapart vapart veq 1e12
Vapart vapart 0 {vdd}
Xeq vdd_eq 0 mid out eref g0 g1 g2 elc elt eqamp
* its coil on the lc and lt pads, with the same leads
Xecoil elc elt eqcoil
Cw_elc elc 0 3f
Cw_elt elt 0 3f

* load copy on its own supply, so supply power leaves it out
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol
