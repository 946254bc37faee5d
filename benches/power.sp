anotau supply power

.include circuit/anotau.spice
.include benches/fixture.spice

* supply ramp from 0, then 100 ns settled
* untrimmed code 3
.param bit0=1 bit1=1 bit2=0

Vsup vsup 0 pwl(0 0 50n {vdd})
Vsrc src 0 dc 0

.options method=gear reltol=1e-4
.save i(vsup) v(vsup) v(vdd) v(iref)
.save @q.xdut.xinput.xqs1.qnpn13g2[vbe] @q.xdut.xinput.xqs1.qnpn13g2[vbc]
* The output follower's two sinks are drawn in parallel, so their extracted
* names are x4 and x5. A redraw that renames them stops this deck with an error.
.save @q.xdut.xoutput.x4.qnpn13g2[vbe] @q.xdut.xoutput.x4.qnpn13g2[vbc]
.save @q.xdut.xbias.xqr.qnpn13g2[vbe] @q.xdut.xbias.xqr.qnpn13g2[vbc]
.tran 50p 150n

.control
set num_threads=1
run
let supply_mw = -i(vsup) * v(vsup) * 1e3
meas tran power_mw avg supply_mw from=130n to=150n
meas tran iref_v find v(iref) at=149n
let infol_vce = @q.xdut.xinput.xqs1.qnpn13g2[vbe] - @q.xdut.xinput.xqs1.qnpn13g2[vbc]
let outbuf_vce = @q.xdut.xoutput.x4.qnpn13g2[vbe] - @q.xdut.xoutput.x4.qnpn13g2[vbc]
let reference_vce = @q.xdut.xbias.xqr.qnpn13g2[vbe] - @q.xdut.xbias.xqr.qnpn13g2[vbc]
meas tran infol_sink_vce_v find infol_vce at=149n
meas tran outbuf_sink_vce_v find outbuf_vce at=149n
meas tran reference_vce_v find reference_vce at=149n
.endc
.end
