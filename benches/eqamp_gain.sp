eqamp gain at each gain code, 25 ohm source, load copy

.include circuit/eqamp.spice
.include circuit/eqcoil.spice
.include circuit/bias.spice
.include circuit/infol.spice

Vsup vdd 0 {vdd}

* 200 uA into iref from a PMOS mirror, as the chain's reference gives it
* The mirror is four times the fixture's width, so it stays saturated with the
* pin near 1.1 V at 1.35 V.
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u

* gain code drivers from the 1.2 V domain
.param bit0=0 bit1=0 bit2=0
Vg0 d0 0 {vdig*bit0}
Vg1 d1 0 {vdig*bit1}
Vg2 d2 0 {vdig*bit2}
Rg0 d0 g0 1k
Rg1 d1 g1 1k
Rg2 d2 g2 1k

* source, about the section's output resistance
Vsrc src 0 dc 0 ac 1
Rsrc src in 25

* device, its supply through a probe, and its coil with 3 fF of lead on each pad
Vprobe vdd vdut 0
Xdut vdut 0 in out iref g0 g1 g2 coil_c coil_t eqamp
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

* supply current at code 0
op
let supply_ma = i(vprobe) * 1000
print supply_ma

* gain at 20, 28 and 36 GHz for each code
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  ac lin 5 20g 36g
  let gain = db(v(out)/v(in))
  let low = gain[0]
  let mid = gain[2]
  let high = gain[4]
  set low_$code = "$&low"
  set mid_$code = "$&mid"
  set high_$code = "$&high"
  destroy all
end

* figures
compose codes values $mid_0 $mid_1 $mid_2 $mid_3 $mid_4 $mid_5 $mid_6 $mid_7
compose lows values $low_0 $low_1 $low_2 $low_3 $low_4 $low_5 $low_6 $low_7
compose highs values $high_0 $high_1 $high_2 $high_3 $high_4 $high_5 $high_6 $high_7
let gain_code0_db = codes[0]
let gain_code7_db = codes[7]
let tilt_code0_db = highs[0] - lows[0]
let tilt_code7_db = highs[7] - lows[7]
let steps = codes[1,7] - codes[0,6]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
print gain_code0_db gain_code7_db
print tilt_code0_db tilt_code7_db
print step_min_db step_max_db
.endc
.end
