* anotau channel

.subckt anotau vdd vss in out iref trim0 trim1 trim2 la lb

Xbias vdd vss iref vt bias
Xinput vdd vss in drive vt infol
Xcore vdd vss drive core la lb vt apcore
Xtrim lb core trim0 trim1 trim2 vss trim
Xoutput vdd vss core out vt outbuf

* wire loads between the cells, estimated
* 40 um of Metal5 from the input follower to Cc1
Cw_drive drive vss 5f
* collector net from the core to the trim bank and to Cc2
Cw_core core vss 5f
* output follower to the macro pin
Cw_out out vss 10f

.ends
