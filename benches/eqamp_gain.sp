eqamp gain at each gain code, 25 ohm source, load copy

.include circuit/eqamp.spice
.include circuit/bias.spice
.include circuit/infol.spice

Vsup vdd 0 {vdd}

* 200 uA into iref from a PMOS mirror, as the chain's reference gives it
* The mirror is four times the fixture's width, so it stays saturated with the
* pin near 0.9 V at 1.35 V.
Iref rdiode 0 200u
XMr1 rdiode rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
XMr2 iref rdiode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u

* gain code drivers from the 1.2 V domain
.param bit0=0 bit1=0
Vg0 d0 0 {vdig*bit0}
Vg1 d1 0 {vdig*bit1}
Rg0 d0 g0 1k
Rg1 d1 g1 1k

* source, about the section's output resistance
Vsrc src 0 dc 0 ac 1
Rsrc src in 25

* device, its supply through a probe
Vprobe vdd vdut 0
Xdut vdut 0 in out iref g0 g1 eqamp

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
foreach code 0 1 2 3
  if $code = 0
    alterparam bit0=0
    alterparam bit1=0
  end
  if $code = 1
    alterparam bit0=1
    alterparam bit1=0
  end
  if $code = 2
    alterparam bit0=0
    alterparam bit1=1
  end
  if $code = 3
    alterparam bit0=1
    alterparam bit1=1
  end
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
let gain_code0_db = $mid_0
let gain_code1_db = $mid_1
let gain_code2_db = $mid_2
let gain_code3_db = $mid_3
let tilt_code0_db = $high_0 - $low_0
let tilt_code1_db = $high_1 - $low_1
let tilt_code2_db = $high_2 - $low_2
let tilt_code3_db = $high_3 - $low_3
let step1 = gain_code1_db - gain_code0_db
let step2 = gain_code2_db - gain_code1_db
let step3 = gain_code3_db - gain_code2_db
compose steps values step1 step2 step3
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
print gain_code0_db gain_code1_db gain_code2_db gain_code3_db
print tilt_code0_db tilt_code1_db tilt_code2_db tilt_code3_db
print step_min_db step_max_db
.endc
.end
