* channel with two levels of subcircuits, the sinks drawn in parallel

.subckt follower vdd vss in out vt
X0 vdd in out vss npn13g2 nx=4
X4 out tap vss vss npn13g2 nx=10
X5 out tap vss vss
+ npn13g2 nx=10
X1 vt tap vss rppd l=1.65u w=0.5u b=0
.ends follower

.subckt reference vdd vss iref vt
XQr iref qbase vss vss npn13G2 Nx=1
XRbase vt qbase vss rppd w=0.5u l=38.2u
.ends

.subckt anotau vdd vss in out iref
Xbias vdd vss iref vt reference
Xinput vdd vss in drive vt follower
Xoutput vdd vss drive out vt follower
Cw_drive drive vss 5f
.ends
