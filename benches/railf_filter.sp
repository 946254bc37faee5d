railf supply filters at 20 GHz

* rail with the small-signal drive
Vsup vdd 0 dc {vdd} ac 1
Xdut vdd 0 core_feed input_feed output_feed railf

* core load: apcore's own 10 ohm and Ctop, the core's current behind them
XRtop core_feed core_top 0 rppd w=20u l=0.5u
XCtop core_top 0 cap_cmim w=40.8u l=40.8u
Icore core_top 0 dc 2.3m

* input follower load: 10 ohm and its collector MIM
XRinput input_feed input_top 0 rppd w=20u l=0.5u
XCinput input_top 0 cap_cmim w=36.5u l=36.5u
Iinput input_top 0 dc 4.1m

* output follower load
Ioutput output_feed 0 dc 2.4m

.save v(vdd) v(core_feed) v(input_feed) v(output_feed)

.control
set num_threads=1

* DC drops across the filter resistors
op
let core_drop_mv = (v(vdd) - v(core_feed)) * 1000
let input_drop_mv = (v(vdd) - v(input_feed)) * 1000
let output_drop_mv = (v(vdd) - v(output_feed)) * 1000
print core_drop_mv input_drop_mv output_drop_mv

* rail to feed at 20 GHz
ac lin 1 20g 20g
let core_feed_db = db(v(core_feed) / v(vdd))
let input_feed_db = db(v(input_feed) / v(vdd))
let output_feed_db = db(v(output_feed) / v(vdd))
print core_feed_db input_feed_db output_feed_db
.endc
.end
