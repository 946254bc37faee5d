* anotau channel

.subckt anotau vdd vss in out iref trim0 trim1 trim2

Xbias vdd vss iref vt bias
Xinput vdd vss in drive vt infol
Xcore vdd vss drive core la lb vt apcore
Xcoil la lb coil
Xtrim lb core trim0 trim1 trim2 vss trim
Xoutput vdd vss core out vt outbuf

* wire loads, estimated
* 40 um of Metal5 from the input follower to Cc1
Cw_drive drive vss 5f
* coil leads and pads on TopMetal2 at the core edge
Cw_la la vss 8f
Cw_lb lb vss 8f
* collector net to C1, the bank and Cc2
Cw_core core vss 5f
* output follower to the macro pin
Cw_out out vss 10f

.ends
