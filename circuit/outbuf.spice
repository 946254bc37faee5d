* Output emitter follower

.subckt outbuf vdd vss in out vt

* coupling from the core collector, 0.5 pF
* top plate on the collector, bottom plate on the follower base
XCc2 in base cap_cmim w=18.3u l=18.3u
* base bias, 10 kohm, about 40 mV below vdd
XRbias vdd base vss rppd w=0.5u l=19.0u

* follower, 3 emitters keep the peak near 1 mA each
XQf vdd base out vss npn13G2 Nx=3

* sink tap, 1.6 kohm for the same base-current drop as the reference
XRtap vt tap vss rppd w=0.5u l=2.8u
XCtap tap vss cap_cmim w=25.8u l=25.8u

* sink, 12 emitters at the reference density give 2.4 mA
XQs1 out tap vss vss npn13G2 Nx=6
XQs2 out tap vss vss npn13G2 Nx=6

.ends
