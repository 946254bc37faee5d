* Tank coil, lumped

.subckt coil a b

* 720.9 pH with Q = 8 at 28 GHz and 27 C, from the schematic optimization (run 2)
L1 a mid 720.9p
* TopMetal2 loss rises 3800 ppm/K
R1 mid b 15.853 tc1=3.8e-3

.ends
