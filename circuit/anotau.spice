* anotau channel

.subckt anotau vdd vss in out iref trim0 trim1 trim2 la lb

Xfilter vdd vss core_feed input_feed output_feed railf
Xbias vdd vss iref vt bias
Xinput input_feed vss in drive vt infol
Xcore vdd vss drive core la lb vt core_feed apcore
Xtrim lb core trim0 trim1 trim2 vss trim
Xoutput output_feed vss core out vt outbuf

.ends
