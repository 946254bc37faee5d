* Equalizing amplifier load coil, lumped

.subckt eqcoil a b

* 400 pH, Q = 8 at 28 GHz and 27 C, tuned on the extracted eqamp
L1 a mid 400p
* TopMetal2 loss rises 3800 ppm/K
R1 mid b 8.796 tc1=3.8e-3

.ends
