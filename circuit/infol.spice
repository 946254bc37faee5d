* Input emitter follower

.subckt infol vdd vss in out vt

* input coupling, 1 pF is 5.7 ohm at 28 GHz
* top plate on the input pin, bottom plate on the follower base
XCin in base cap_cmim w=25.8u l=25.8u
* base bias, about 50 mV below vdd at 6 uA base current
XRbias vdd base vss rppd w=0.5u l=15.1u

* base stopper, 180 ohm
* With it the follower's output impedance rises with frequency, like 50 pH
* in series. That brings the core's pole pair down onto its zero pair, because
* the drive acts on the poles only.
XRstop base qbase vss rppd w=2u l=1.115u

* follower, 4 emitters keep the 6.3 mA peak at 1.6 mA each
XQf collector qbase out vss npn13G2 Nx=4
* collector decoupled locally, so the bridge current stays off the rail
XRcol vdd collector vss rppd w=20u l=0.5u
XCcol collector vss cap_cmim w=36.5u l=36.5u

* sink tap, 1 kohm and 1 pF isolate the bias line
XRtap vt tap vss rppd w=0.5u l=1.65u
XCtap tap vss cap_cmim w=25.8u l=25.8u

* sink, 20 emitters at the reference density give 4 mA
XQs1 out tap vss vss npn13G2 Nx=10
XQs2 out tap vss vss npn13G2 Nx=10

.ends
