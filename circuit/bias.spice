* Bias reference

.subckt bias vdd vss iref vt

* reference mirror, one emitter at 0.2 mA
XQr iref qbase vss vss npn13G2 Nx=1
* 20 kohm gives the same base-current drop as each sink tap
XRbase vt qbase vss rppd w=0.5u l=38.2u

* beta helper
* A PMOS follower in its own n-well holds iref near vt - Vsg, 0.37 to 0.42 V. An NMOS
* helper would put iref at Vbe + Vgs, over 1.5 V at slow_cold.
XMh vss iref vt vt sg13_lv_pmos w=80u l=0.3u ng=8 ad=8.0p as=8.0p pd=40u ps=40u
* pull-up feeds the helper and every base, 85 uA at 1.5 V
XRpull vdd vt vss rppd w=0.5u l=15.1u

* dominant pole of the helper loop
XCcomp iref vss cap_cmim w=36.5u l=36.5u

.ends
