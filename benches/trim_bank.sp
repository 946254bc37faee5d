trim bank loss and stray capacitance at 28 GHz

Xdut a b t0 t1 t2 0 trim

* gates from the 1.2 V domain through 1 kohm, code set by bit0 to bit2
.param bit0=0 bit1=0 bit2=0
Vt0 d0 0 dc {vdig*bit0}
Vt1 d1 0 dc {vdig*bit1}
Vt2 d2 0 dc {vdig*bit2}
Rt0 d0 t0 1k
Rt1 d1 t1 1k
Rt2 d2 t2 1k

* one side driven at a time, the other held at ac ground
Va a 0 dc 0 ac 1
Vb b 0 dc 0 ac 0

.save i(va) i(vb)
.ac lin 1 28g 28g

.control
set num_threads=1

* measure each code as a two-port, a driven and then b driven
* The bank's admittance y is the one a floating source across a and b sees,
* the series branch plus the two shunts to vss in series.
foreach code 0 1 7
  let bit = $code % 2
  alterparam bit0 = $&bit
  let bit = floor($code/2) % 2
  alterparam bit1 = $&bit
  let bit = floor($code/4)
  alterparam bit2 = $&bit
  reset
  run
  set a_driven = $curplot
  alter va acmag=0
  alter vb acmag=1
  run
  let omega = 2*pi*real(frequency)
  let y21 = -{$a_driven}.i(vb)
  let y12 = -i(va)
  let shunt_a = -{$a_driven}.i(va) + y21
  let shunt_b = -i(vb) + y12
  let y = -(y12 + y21)/2 + shunt_a*shunt_b/(shunt_a + shunt_b)
  let c_ff = imag(y)/omega*1e15
  let q = imag(y)/real(y)
  let stray_a = imag(shunt_a)/omega*1e15
  let stray_b = imag(shunt_b)/omega*1e15
  echo code $code: bank $&c_ff fF, Q $&q, a to vss $&stray_a fF, b to vss $&stray_b fF
  set cbank_$code = "$&c_ff"
  set qbank_$code = "$&q"
  set stray_a_$code = "$&stray_a"
  set stray_b_$code = "$&stray_b"
end

* tank values typed in from the design
* L is the coil block's 640.6 pH. C1 is apcore's 3.285 um cap_cmim at the
* typical corner, 16.2 fF of area at 1.5 fF/um2 and 0.5 fF of edge at 40 aF/um.
let ltank = 640.6e-12
let c1 = 16.7e-15

* added tank loss at code 7, omega L p / Q_bank
let p = $cbank_7/($cbank_7 + c1*1e15)
let r_add_ohm = omega*ltank*p/$qbank_7
let q_bank = $qbank_7
let stray_ff = max($stray_a_0, $stray_b_0)
let cbank0_ff = $cbank_0
let cbank7_ff = $cbank_7
let lsb_ff = $cbank_1 - $cbank_0
print r_add_ohm
print stray_ff
print q_bank
print lsb_ff
print cbank0_ff
print cbank7_ff
.endc
.end
