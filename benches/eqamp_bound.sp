eqamp gate: code 7 driven by a copy of the section's output follower, load copy

.include circuit/eqamp.spice
.include circuit/eqcoil.spice
.include circuit/bias.spice
.include circuit/infol.spice
.include circuit/outbuf.spice

Vsup vdd 0 {vdd}

* code 7, every gain pin at the 1.2 V domain's high level
Vgain gain 0 {vdig}

* the section's output follower, driven through about its core's collector
* resistance, with its own reference
Vsrc src 0 dc 0 ac 1
Rsrc src core 47
Idrive ddiode 0 200u
XMd1 ddiode ddiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMd2 dref ddiode vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xdbias vdd 0 dref dvt bias
Xfollower vdd 0 core drive dvt outbuf

* eqamp at code 7, its coil with 3 fF of lead on each pad
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
Xdut vdd 0 drive out iref gain gain gain coil_c coil_t eqamp
Xcoil coil_c coil_t eqcoil
Cw_c coil_c 0 3f
Cw_t coil_t 0 3f

* load copy of the next section's input, on its own supply
Vload vload 0 {vdd}
Iload ldiode 0 200u
XMl1 ldiode ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
XMl2 lref ldiode vload vload sg13_lv_pmos w=10u l=1u ng=2 ad=2.0p as=2.0p pd=11u ps=11u
Xlbias vload 0 lref lvt bias
Xlinput vload 0 out lout lvt infol

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 5 20g 36g
let gain = db(v(out)/v(drive))
let code7_db = gain[2]
let code7_tilt_db = gain[4] - gain[0]
print code7_db code7_tilt_db
.endc
.end
