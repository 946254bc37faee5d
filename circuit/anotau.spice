* anotau channel

.subckt anotau vdd vss in out iref trim0 trim1 trim2 la lb

Xbias vdd vss iref vt bias
Xinput vdd vss in drive vt infol
Xcore vdd vss drive core la lb vt apcore
Xtrim lb core trim0 trim1 trim2 vss trim
Xoutput vdd vss core out vt outbuf

.ends
