trim switch alone, on resistance and off capacitance at 28 GHz

* One sg13_lv_nmos of 8 um total width at l = 0.13 um, drawn as 1, 2 and 4
* fingers, each once with its gate on (vdig) and once off (0). Drain and
* source sit at 0 V DC, as the bank's switch nodes do through their rppd.
* The gate is fed through 20 kohm, as in the bank, so it floats at 28 GHz.
.param wsw=8u z1=0.34u z2=0.38u

* junctions of the kit's PCell: outer strips z1 long, shared inner strips z2
* For two and four fingers the drain is on the inner strips only.
.param ad1={wsw*z1} pd1={2*(wsw+z1)}
.param ad2={wsw*z2/2} pd2={wsw+2*z2} as2={wsw*z1} ps2={2*wsw+4*z1}
.param ad4={wsw*z2/2} pd4={wsw+4*z2} as4={wsw/4*(2*z1+z2)} ps4={2*(0.75*wsw+2*z1+z2)}

* signoff runs a deck only if it holds a cell of its configuration, so the
* bank sits idle beside the switches with every pin on 0
Xbank 0 0 0 0 0 0 trim

Von gon 0 dc {vdig}
Voff goff 0 dc 0

* on, one port pair each
XM1on d1on g1on s1on 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={ad1} as={ad1} pd={pd1} ps={pd1}
XM2on d2on g2on s2on 0 sg13_lv_nmos w={wsw} l=0.13u ng=2 ad={ad2} as={as2} pd={pd2} ps={ps2}
XM4on d4on g4on s4on 0 sg13_lv_nmos w={wsw} l=0.13u ng=4 ad={ad4} as={as4} pd={pd4} ps={ps4}
Rg1on gon g1on 20k
Rg2on gon g2on 20k
Rg4on gon g4on 20k

* off
XM1off d1off g1off s1off 0 sg13_lv_nmos w={wsw} l=0.13u ng=1 ad={ad1} as={ad1} pd={pd1} ps={pd1}
XM2off d2off g2off s2off 0 sg13_lv_nmos w={wsw} l=0.13u ng=2 ad={ad2} as={as2} pd={pd2} ps={ps2}
XM4off d4off g4off s4off 0 sg13_lv_nmos w={wsw} l=0.13u ng=4 ad={ad4} as={as4} pd={pd4} ps={ps4}
Rg1off goff g1off 20k
Rg2off goff g2off 20k
Rg4off goff g4off 20k

* ports at 0 V DC, drains driven first
.param dmag=1 smag=0
Vd1on d1on 0 dc 0 ac {dmag}
Vs1on s1on 0 dc 0 ac {smag}
Vd2on d2on 0 dc 0 ac {dmag}
Vs2on s2on 0 dc 0 ac {smag}
Vd4on d4on 0 dc 0 ac {dmag}
Vs4on s4on 0 dc 0 ac {smag}
Vd1off d1off 0 dc 0 ac {dmag}
Vs1off s1off 0 dc 0 ac {smag}
Vd2off d2off 0 dc 0 ac {dmag}
Vs2off s2off 0 dc 0 ac {smag}
Vd4off d4off 0 dc 0 ac {dmag}
Vs4off s4off 0 dc 0 ac {smag}

.ac lin 1 28g 28g

.control
set num_threads=1
option method=gear reltol=1e-4

* drive the drains, then the sources
run
set drain_driven = $curplot
alterparam dmag=0
alterparam smag=1
reset
run
let omega = 2*pi*real(frequency)
let width_um = 8

* two-port of each device: y21 from the drain run, y22 and y12 from this one
foreach ng 1 2 4
  let y11 = -{$drain_driven}.i(vd{$ng}on)
  let y21 = -{$drain_driven}.i(vs{$ng}on)
  let ron = real(-1/y21)*width_um
  let cd_on = imag(y11 + y21)/omega*1e15/width_um
  let y11 = -{$drain_driven}.i(vd{$ng}off)
  let y21 = -{$drain_driven}.i(vs{$ng}off)
  let y22 = -i(vs{$ng}off)
  let y12 = -i(vd{$ng}off)
  let cds = -imag(y21)/omega*1e15/width_um
  let cd = imag(y11 + y21)/omega*1e15/width_um
  let cs = imag(y22 + y12)/omega*1e15/width_um
  let cside = max(cd, cs)
  let fom = ron*(cside + cds)
  echo ron_ohm_um_ng$ng = $&ron
  echo cd_off_ff_um_ng$ng = $&cd
  echo cs_off_ff_um_ng$ng = $&cs
  echo cds_off_ff_um_ng$ng = $&cds
  echo cd_on_ff_um_ng$ng = $&cd_on
  echo ron_coff_ohm_ff_ng$ng = $&fom
end
.endc
.end
