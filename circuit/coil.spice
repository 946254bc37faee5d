* Tank coil, lumped

.subckt coil a b

* 700 pH with Q = 8 at 28 GHz and 27 C
L1 a mid 700p
* TopMetal2 loss rises 3800 ppm/K
R1 mid b 15.4 tc1=3.8e-3

.ends
