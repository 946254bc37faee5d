* Tank coil, lumped

.subckt coil a b

* 640.6 pH with Q = 8 at 28 GHz and 27 C, from the optimization on the extracted core (run 5)
L1 a mid 640.6p
* TopMetal2 loss rises 3800 ppm/K
R1 mid b 14.088 tc1=3.8e-3

.ends
