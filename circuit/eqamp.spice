* Equalizing amplifier

.subckt eqamp vdd vss in out iref g0 g1 g2 lc lt

* input coupling, 1 pF is 5.7 ohm at 28 GHz
* top plate on the input pin, bottom plate on the base
XCin in base cap_cmim w=25.82u l=25.82u
* base feed from the replica, 500 ohm
XRb iref base vss rppd w=0.5u l=0.695u

* amplifier, 6 emitters at about 0.7 mA each, RE near 5 ohm
XQ1 out base emit vss npn13G2 Nx=6

* load, the coil on lc and lt outside the cell
* 8 ohm from the collector to the lc pad, so out and lc stay two nets
XRs out lc vss rppd w=30u l=0.656u
* 500 ohm across the coil sets the tank's Q
XRp out lt vss rppd w=1u l=1.656u
* load top, 55 ohm and 0.8 pF
* The resistor takes Q1's DC drop, so Vce stays under 1.5 V at 1.65 V.
XRtop vdd lt vss rppd w=10u l=1.848u
XCtop lt vss cap_cmim w=23.1u l=23.1u

* degeneration, 60 ohm at DC
* It carries the whole bias current and holds Ic against Vbe.
XR0 emit vss vss rppd w=10u l=2.04u

* gain code, bits 0 and 1, on the emitter
* 2.3 pF takes the emitter to a chain of 6 and 12.2 ohm, and each bit's switch
* shorts its own resistor. The chain carries no DC, so both switches sit at
* 0 V and the code does not move the bias.
XC0 emit n1 cap_cmim w=30u l=50.4u
XRa n1 n2 vss rppd w=40u l=0.656u
XMa n1 gate0 n2 vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=60p as=60p pd=240u ps=240u
XRbb n2 vss vss rppd w=20u l=0.671u
XMb n2 gate1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40 ad=60p as=60p pd=240u ps=240u

* gain code, bit 2, a shunt across the load
* A PMOS with its source on lt conducts while its gate is low, so an open
* pin leaves the shunt on and the gain at its lowest. Its drain sits behind
* 0.2 pF and 90 ohm, and 20 kohm holds it at lt.
XCsc out pc cap_cmim w=11.5u l=11.5u
XRsc pc dc vss rppd w=4u l=1.117u
XMc dc gate2 lt lt sg13_lv_pmos w=7.3u l=0.13u ng=1 ad=2.2p as=2.2p pd=15.2u ps=15.2u
XRdc dc lt vss rppd w=0.5u l=38.2u

* gate feeds, 20 kohm keeps each gate floating at RF
XRg0 g0 gate0 vss rppd w=0.5u l=38.2u
XRg1 g1 gate1 vss rppd w=0.5u l=38.2u
XRg2 g2 gate2 vss rppd w=0.5u l=38.2u

* pull-downs, open pins give code 0
XRp0 g0 vss vss rppd w=0.5u l=38.2u
XRp1 g1 vss vss rppd w=0.5u l=38.2u
XRp2 g2 vss vss rppd w=0.5u l=38.2u

* bias replica
* iref flows into Qr, whose Vbe and Ir Rr repeat Vbe and Ic R0 of Q1.
* 150 kohm in Qr's base raises the base voltage as beta falls, which holds
* Q1's current at the hot corners.
XRrb iref rbase vss rppd w=0.5u l=288u
XQr iref rbase remit vss npn13G2 Nx=1
XRr remit vss vss rppd w=0.5u l=2.504u
XCref iref vss cap_cmim w=14u l=14u

.ends
