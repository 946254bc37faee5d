* Tank trim bank

.subckt trim a b t0 t1 t2 vss

* unit and switches scale with the tank capacitance (optimization record, run 2)

* bit 0, one unit a side, two in series
* Every unit is its own instance with its top plate on the tank, so LVS
* matches each drawn unit and the bottom plate sits on the switch node.
XCa0_0 a s0a cap_cmim w=2.12u l=2.12u
XM0 s0a g0 s0b vss sg13_lv_nmos w=2.72u l=0.13u ad=0.925p as=0.925p pd=6.12u ps=6.12u
XCb0_0 b s0b cap_cmim w=2.12u l=2.12u

* bit 1, two units a side
XCa1_0 a s1a cap_cmim w=2.12u l=2.12u
XCa1_1 a s1a cap_cmim w=2.12u l=2.12u
XM1 s1a g1 s1b vss sg13_lv_nmos w=5.44u l=0.13u ad=1.850p as=1.850p pd=11.56u ps=11.56u
XCb1_0 b s1b cap_cmim w=2.12u l=2.12u
XCb1_1 b s1b cap_cmim w=2.12u l=2.12u

* bit 2, four units a side
* Switch width follows the bit, so each bit adds the same loss to the tank.
XCa2_0 a s2a cap_cmim w=2.12u l=2.12u
XCa2_1 a s2a cap_cmim w=2.12u l=2.12u
XCa2_2 a s2a cap_cmim w=2.12u l=2.12u
XCa2_3 a s2a cap_cmim w=2.12u l=2.12u
XM2 s2a g2 s2b vss sg13_lv_nmos w=10.89u l=0.13u ad=3.703p as=3.703p pd=22.46u ps=22.46u
XCb2_0 b s2b cap_cmim w=2.12u l=2.12u
XCb2_1 b s2b cap_cmim w=2.12u l=2.12u
XCb2_2 b s2b cap_cmim w=2.12u l=2.12u
XCb2_3 b s2b cap_cmim w=2.12u l=2.12u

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
