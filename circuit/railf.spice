* Supply filters

.subckt railf vdd vss core_feed input_feed output_feed

* Each block's supply current returns to the rail through one more RC, so
* its RF current reaches the rail 10 to 15 dB lower, and the rail reaches
* the block lower by as much. Sized at the wcs cap corner, where cap_cmim is
* about 10% low. DC drops at typical are given beside each resistor.

* R2's top, ahead of apcore's own 10 ohm and 2.5 pF
* 23 ohm at 2.3 mA is 53 mV, Q1's Vbc stays -0.02 V at slow_cold
XRcore vdd core_feed vss rppd w=20u l=1.5u
* 3.0 pF, 1.9 ohm at 28 GHz
XCcore core_feed vss cap_cmim w=24u l=84u

* input follower, whole cell
* 6.5 ohm at 4.1 mA is 27 mV, taken off the sink's Vce
XRinput vdd input_feed vss rppd w=30u l=0.5u
* 3.8 pF, ahead of the follower's own collector RC
XCinput input_feed vss cap_cmim w=30u l=84u

* output follower, whole cell
* 6.5 ohm at 2.4 mA is 16 mV
XRoutput vdd output_feed vss rppd w=30u l=0.5u
* 2.4 pF, the follower's collector had none
XCoutput output_feed vss cap_cmim w=64.8u l=25u

.ends
