* All-pass core

.subckt apcore vdd vss in out la lb vt feed

* coupling from the input follower, 2 pF is 2.8 ohm at 28 GHz
* bottom plate on la, which the follower drives at low impedance
XCc1 in la cap_cmim w=36.5u l=36.5u

* all-pass transistor, 2 emitters at about 1.2 mA each
XQ1 out la emit vss npn13G2 Nx=2
* R1, C2, R2 and C1 are set by the optimization on the extracted core (optimization record, run 5)
* R1 and R2 share one width, so their ratio holds
* 117 ohm with re and RE sets gm_eff for the all-pass balance
XR1 emit vss vss rppd w=8u l=3.315u
* gain capacitor, 3.8 fF, more tilts abs(T) upward in the band
XC2 emit vss cap_cmim w=1.54u l=1.54u
* 47 ohm damps the tank and sets K near 0.5
XR2 top out vss rppd w=8u l=1.185u
* tank capacitor, with the bank at code 3 it sets f0 to 28 GHz
* Re-centred for the drawn macro, whose lb lead and collector wiring add about 3 fF.
* top plate on the collector, bottom plate on lb
XC1 out lb cap_cmim w=3.02u l=3.02u

* rail decoupling, 8 pF damped by 12 ohm against the 1 nH feed
XC3 vdd rail cap_cmim w=73u l=73u
XR3 rail vss vss rppd w=20u l=0.65u

* R2's top decoupled on its own
* The 10 ohm feed and local 2.5 pF keep the rail's RF voltage, set by the
* host's supply impedance, out of the all-pass balance. The feed pin comes
* from railf's first RC, not from the rail.
XRtop feed top vss rppd w=20u l=0.5u
XCtop top vss cap_cmim w=40.8u l=40.8u

* base bias replica
* Qrep at 0.2 mA with Rrep repeats Vbe + Ic R1 of Q1, so Q1 current does not
* follow the supply.
* 20 kohm and 0.2 pF tap, same base-current drop as the reference
XRtap vt tap vss rppd w=0.5u l=38.2u
XCtap tap vss cap_cmim w=11.6u l=11.6u
XQsink pgate tap vss vss npn13G2 Nx=1
XMp1 pgate pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.0p as=4.0p pd=22u ps=22u
XMp2 rep pgate vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.0p as=4.0p pd=22u ps=22u
XQrep rep rep repe vss npn13G2 Nx=1
* 1.9 kohm puts 2.3 mA in Q1 at typical
XRrep repe vss vss rppd w=0.5u l=3.38u
* 1 kohm base feed, negligible beside the follower's drive
XRbase rep la vss rppd w=0.5u l=1.65u

.ends
