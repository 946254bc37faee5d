* Output emitter follower

.subckt outbuf vdd vss in out vt

* coupling from the core collector
XCc2 in base cap_cmim w=18.3u l=18.3u
* base bias, about 40 mV below vdd
XRbias vdd base vss rppd w=0.5u l=19.0u

* follower, 3 emitters
XQf vdd base out vss npn13G2 Nx=3

* sink tap
XRtap vt tap vss rppd w=0.5u l=2.8u
XCtap tap vss cap_cmim w=25.8u l=25.8u

* sink, 12 emitters give 2.4 mA
XQs1 out tap vss vss npn13G2 Nx=6
XQs2 out tap vss vss npn13G2 Nx=6

.ends
