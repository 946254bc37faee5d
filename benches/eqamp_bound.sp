eqamp gain bound: the amplifier transistor with no degeneration, 25 ohm source, load copy

.include circuit/bias.spice
.include circuit/infol.spice

Vsup vdd 0 {vdd}

* Q1 as drawn in the eqamp, its emitter on an ideal 4.2 mA sink and an ideal
* RF short, and its base held by an ideal bias through a choke. The figures
* bound the gain that any degeneration network or gain code can reach.
.param rload=110
Vtop top 0 {vdd - 0.05}
Rload top out {rload}
Ie emit 0 4.2m
Ce emit 0 1
Vbias bias 0 0.9
Lchoke bias base 1

* source, about the section's output resistance, and the eqamp's input MIM
Vsrc src 0 dc 0 ac 1
Rsrc src in 25
XCin in base cap_cmim w=25.82u l=25.82u

XQ1 out base emit 0 npn13G2 Nx=4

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

* the eqamp's load, then a third more
foreach load 110 147
  alterparam rload=$load
  reset
  ac lin 5 20g 36g
  let gain = db(v(out)/v(in))
  let mid = gain[2]
  let tilt = gain[4] - gain[0]
  set mid_$load = "$&mid"
  set tilt_$load = "$&tilt"
  destroy all
end
let bound_db = $mid_110
let bound_tilt_db = $tilt_110
let bound_high_load_db = $mid_147
let bound_high_load_tilt_db = $tilt_147
print bound_db bound_tilt_db bound_high_load_db bound_high_load_tilt_db
.endc
.end
