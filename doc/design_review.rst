Design review
=============

The architecture was reviewed before any design work, by reading and hand calculation only. A second reading of the plan and the specification added the cases DR12 to DR14. The table gives each failing case, its severity, the fix as built and the run or test that now covers it. "Sign-off run" means ``signoff run signoff/anotau.toml``, which CI runs on every landing. Every circuit figure it prints is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - DR1
     - serious
     - The design relations left out the input follower's output impedance, which damps only the poles. At the first design point dtau fell to 20.4 ps at the slow corner.
     - The whole channel is simulated, followers included, and sized on it. Simulated dtau is 40.7 ps at typical and 33.0 ps at slow, well above the relations' 30 ps, so the relations underestimate the tank's Q here.
     - ac bench, rows qd, dtau and qd_typical at every corner.
   * - DR2
     - serious
     - An HBT beta helper holds two Vbe across the reference transistor and puts the iref pin above vdd at 1.35 V.
     - No HBT helper. The helper is an sg13_lv_pmos source follower (see DR14), so Qr's Vce and the iref pin sit near 0.4 V.
     - vce bench at every corner and both temperatures, Qr included. The power bench prints v(iref) and Qr's intrinsic Vce.
   * - DR3
     - serious
     - The 1 nH feed rang with C3 through a stability window that opened too early, so a quiet design failed the 1 mV row.
     - C3 (8 pF) carries a 12 ohm rppd in series. The supply ramp takes 50 ns and the dip has 1 ns edges. The window opens 15 ns after the last event and vdd's own peak-to-peak is printed beside.
     - stability bench at every corner.
   * - DR4
     - serious
     - With vt decoupled at each tap the helper loop had almost no phase margin.
     - Each tap reaches vt through an rppd (1 to 20 kohm) and a local MIM, and a 2 pF MIM on iref makes the dominant pole. In a one-off transient at typical, outside CI, a 10 % iref step overshot vt by about 9 % and settled within 10 ns.
     - stability bench, bias_ringing_mv, at every corner.
   * - DR5
     - serious
     - The trim bank could not meet its ESR, range and LSB together.
     - Unit MIM of 5 fF (1.8 um square), bits of 1, 2 and 4 units a side, switches of 2, 4 and 8 um. The range is 29.1 to 26.3 GHz at typical, with steps of 0.30 to 0.50 GHz at every corner.
     - ac bench: f0 at every code, trim_step_min and trim_step_max rows.
   * - DR6
     - serious
     - Sink headroom was counted at the terminals, and the input sink's intrinsic Vce was 0.06 V at slow_cold.
     - Sinks of 20 and 12 emitters at the reference's current density, followers of 4 and 3 emitters. Intrinsic sink Vce is 0.32 V or more idle at every corner.
     - power bench at every corner, rows infol_sink_vce and outbuf_sink_vce. p1db bench at slow.
   * - DR7
     - serious
     - A flat delay beside the all-pass fooled a fit without tau0, and K was bounded above zero.
     - The fit carries a flat delay and a signed K. Its rms error is a row at every corner and every trim code.
     - Tests with added delay and pole, inverted phase sign and truncated sweep. Rows fit_error_db and fit_error_deg.
   * - DR8
     - minor
     - Collector capacitance was expected to move only the poles and tilt abs(T).
     - In this circuit the pole and zero pairs came apart by 5 % for another reason, the follower's drive impedance (see the design notes). A 180 ohm base stopper aligns them, and the collector keeps its 5 fF wire estimate.
     - ac bench ripple and fit error at every corner.
   * - DR9
     - minor
     - A trim gate on the wrong pin still reaches within 2 LSB of 28 GHz, so it could not fail the f0 row.
     - The trim-step rows are in place. The planted trim fault is not built yet.
     - Listed in signoff/pending (fault-trim-gate).
   * - DR10
     - minor
     - The followers and sinks were given too little of the noise budget.
     - Simulated output noise is 1.80 nV/rtHz at typical against 3.0.
     - ac bench, noise row.
   * - DR11
     - minor
     - Undriven trim gates float, and a half-on switch adds loss to the tank.
     - Every gate and switch node has an rppd to vss, so open pins give code 0. The recorded open-pin run is not made yet.
     - Listed in signoff/pending (datasheet).
   * - DR12
     - serious
     - With C3 damped, the macro's rail is several ohms at 28 GHz. The input follower's bridge current moves it, and R2 carries that into the balance, so the trim depends on the host's supply impedance.
     - The case held. Before the fix the ripple was 0.91 dB on the 1 nH feed and 1.81 dB on a stiff rail. R2's top and the input follower's collector now each have a 10 ohm rppd feed and a local MIM (2.5 pF and 2 pF), so the RF current stays local. The two feeds now give 0.50 and 0.51 dB at typical.
     - ac bench runs the 1 nH feed and a stiff rail. Rows f0_stiff, dtau_stiff, qd_stiff, ripple_stiff and the stiff fit errors hold the second at every corner.
   * - DR13
     - serious
     - A 1 ns detrended window cannot see a bias loop ringing near 100 MHz.
     - The window holds 40 ns from 15 ns after the spike, about four periods of a 100 MHz ring, and only the mean is removed (plain peak-to-peak).
     - stability bench at every corner.
   * - DR14
     - serious
     - With an NMOS helper the iref pin sits at Vbe + Vgs. A simulation at slow_cold (sg13_lv_nmos, 100 uA, source 0.6 V above the substrate) gave Vgs of 0.60 V, so iref would be near 1.5 V, above vdd less 0.15 V. An ideal bench source hid it.
     - The case held. The helper is a PMOS source follower in its own n-well, so iref is vt less Vsg, 0.37 to 0.42 V. The bench feeds iref through a PMOS mirror from vdd, as a host would.
     - ac bench, row iref_headroom (at least 0.15 V) at every corner. Worst is 0.95 V at slow_cold.
