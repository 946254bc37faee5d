* Tank trim bank

.subckt trim a b t0 t1 t2 vss

* unit and switches sized by the optimization on the extracted core (optimization record, run 5)

* bit 0, one unit a side, two in series
* Every unit is its own instance with its top plate on the tank, so LVS
* matches each drawn unit and the bottom plate sits on the switch node.
XCa0_0 a s0a cap_cmim w=2.37u l=2.37u
XM0 s0a g0 s0b vss sg13_lv_nmos w=3.4u l=0.13u ad=1.156p as=1.156p pd=7.48u ps=7.48u
XCb0_0 b s0b cap_cmim w=2.37u l=2.37u

* bit 1, two units a side
XCa1_0 a s1a cap_cmim w=2.37u l=2.37u
XCa1_1 a s1a cap_cmim w=2.37u l=2.37u
XM1 s1a g1 s1b vss sg13_lv_nmos w=6.8u l=0.13u ad=2.312p as=2.312p pd=14.28u ps=14.28u
XCb1_0 b s1b cap_cmim w=2.37u l=2.37u
XCb1_1 b s1b cap_cmim w=2.37u l=2.37u

* bit 2, four units a side
* Switch width follows the bit, so each bit adds the same loss to the tank.
XCa2_0 a s2a cap_cmim w=2.37u l=2.37u
XCa2_1 a s2a cap_cmim w=2.37u l=2.37u
XCa2_2 a s2a cap_cmim w=2.37u l=2.37u
XCa2_3 a s2a cap_cmim w=2.37u l=2.37u
XM2 s2a g2 s2b vss sg13_lv_nmos w=13.61u l=0.13u ad=4.627p as=4.627p pd=27.90u ps=27.90u
XCb2_0 b s2b cap_cmim w=2.37u l=2.37u
XCb2_1 b s2b cap_cmim w=2.37u l=2.37u
XCb2_2 b s2b cap_cmim w=2.37u l=2.37u
XCb2_3 b s2b cap_cmim w=2.37u l=2.37u

* switch nodes held at vss
XRs0a s0a vss vss rppd w=0.5u l=38.2u
XRs0b s0b vss vss rppd w=0.5u l=38.2u
XRs1a s1a vss vss rppd w=0.5u l=38.2u
XRs1b s1b vss vss rppd w=0.5u l=38.2u
XRs2a s2a vss vss rppd w=0.5u l=38.2u
XRs2b s2b vss vss rppd w=0.5u l=38.2u

* gate feeds, 20 kohm keeps each gate floating at RF
XRg0 t0 g0 vss rppd w=0.5u l=38.2u
XRg1 t1 g1 vss rppd w=0.5u l=38.2u
XRg2 t2 g2 vss rppd w=0.5u l=38.2u

* pull-downs, open pins give code 0
XRp0 t0 vss vss rppd w=0.5u l=96u
XRp1 t1 vss vss rppd w=0.5u l=96u
XRp2 t2 vss vss rppd w=0.5u l=96u

.ends
