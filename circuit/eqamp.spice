* Equalizing amplifier

.subckt eqamp vdd vss in out iref g0 g1

* input coupling, 1 pF is 5.7 ohm at 28 GHz
* top plate on the input pin, bottom plate on the base
XCin in base cap_cmim w=25.82u l=25.82u
* base feed from the replica, 1 kohm
XRb iref base vss rppd w=0.5u l=1.654u

* amplifier, 4 emitters at about 1 mA each
* Four emitters put RE at 7 ohm. More emitters add collector capacitance
* faster than they take off RE.
XQ1 out base emit vss npn13G2 Nx=4

* load, 110 ohm
* With the next section's input (34 fF) and the collector it puts the output
* pole near 30 GHz, which the code branches' zeros hold up across the band.
XRc top out vss rppd w=4u l=1.425u
* load top decoupled on its own, 15 ohm and 2.2 pF
* The signal current closes through Cdec and reaches vdd about 12 dB down at 20 GHz.
XRdec vdd top vss rppd w=20u l=0.885u
XCdec top vss cap_cmim w=30u l=48.9u

* degeneration, 31 ohm at DC
* It carries the whole bias current and holds Ic against Vbe.
XR0 emit vss vss rppd w=10u l=0.91u
* bypass MIM, 11 fF
* Kept small, because the switches' drain junctions already bypass the
* emitter and more fixed capacitance narrows the code ladder.
XC0 emit vss cap_cmim w=2.71u l=2.71u

* gain code, bit 0, 45 fF and 6.7 ohm
* Each branch is a switch from the emitter into a series RC to vss, so DC
* stays in R0 and the code moves the gain without moving the bias. The switch
* sits on the emitter side, where its drain junction joins the emitter's fixed
* capacitance, and an open switch leaves its branch behind its small Cds.
XMa emit gate0 ta vss sg13_lv_nmos w=64.05u l=0.13u ng=13 ad=19.21p as=19.21p pd=76.86u ps=76.86u
XCa ta xa cap_cmim w=5.475u l=5.475u
XRa xa vss vss rppd w=30u l=0.5u

* gain code, bit 1, 150 fF and 5 ohm
XMb emit gate1 tb vss sg13_lv_nmos w=143.2u l=0.13u ng=29 ad=42.96p as=42.96p pd=171.8u ps=171.8u
XCb tb xb cap_cmim w=10u l=10u
XRbr xb vss vss rppd w=40u l=0.5u

* gain code, both bits, 90 fF and 6.7 ohm
* Two switches in series, one on each bit, so the branch conducts at code 3 only.
XMc emit gate0 tm vss sg13_lv_nmos w=64.05u l=0.13u ng=13 ad=19.21p as=19.21p pd=76.86u ps=76.86u
XMd tm gate1 tc vss sg13_lv_nmos w=64.05u l=0.13u ng=13 ad=19.21p as=19.21p pd=76.86u ps=76.86u
XCc tc xc cap_cmim w=7.745u l=7.745u
XRcc xc vss vss rppd w=30u l=0.5u

* branch tops held at the emitter's DC level while open
XRsa ta emit vss rppd w=0.5u l=38.2u
XRsb tb emit vss rppd w=0.5u l=38.2u
XRsc tc emit vss rppd w=0.5u l=38.2u

* gate feeds, 20 kohm keeps each gate floating at RF
XRg0 g0 gate0 vss rppd w=0.5u l=38.2u
XRg1 g1 gate1 vss rppd w=0.5u l=38.2u

* pull-downs, open pins give code 0
XRp0 g0 vss vss rppd w=0.5u l=96u
XRp1 g1 vss vss rppd w=0.5u l=96u

* bias replica
* iref flows into Qr, whose Vbe and Ir Rr repeat Vbe and Ic R0 of Q1. Rrb
* drops Qr's base current by as much as Rb drops Q1's, 20 kohm against 1 kohm.
XRrb iref rbase vss rppd w=0.5u l=38.19u
XQr iref rbase remit vss npn13G2 Nx=1
* 1.05 kohm, Q1 at 4.1 mA at typical
* The pin sits near 1.0 V, so the source of iref needs 0.3 V of room at 1.35 V.
XRr remit vss vss rppd w=0.5u l=1.74u
* reference decoupling, 0.3 pF
XCref iref vss cap_cmim w=14u l=14u

.ends
