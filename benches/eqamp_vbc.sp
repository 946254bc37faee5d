eqamp idle Vbc of the amplifier transistor

.include circuit/eqamp.spice
.include circuit/eqcoil.spice

* supply ramp from 0, then settled, gain code 0
Vsup vdd 0 pwl(0 0 10n {vdd})

* 200 uA into iref from a PMOS mirror, as in the gain bench
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u

* idle input through the source resistance, gain pins open
Rsrc in 0 25
Xdut vdd 0 in out iref g0 g1 g2 coil_c coil_t eqamp
Xcoil coil_c coil_t eqcoil

.options method=gear reltol=1e-4
.save v(out) v(xdut.base) v(xdut.emit) v(iref)
.tran 50p 40n

.control
set num_threads=1
run
let vbc = v(xdut.base) - v(out)
let vce = v(out) - v(xdut.emit)
meas tran vbc_v avg vbc from=35n to=40n
meas tran vce_v avg vce from=35n to=40n
meas tran iref_v avg v(iref) from=35n to=40n
.endc
.end
