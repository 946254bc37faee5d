Design review
=============

The architecture was reviewed before any design work, by reading and hand calculation only. A second reading of the plan and the specification added the cases DR12 to DR14, a review of the first landing DR15 to DR18, a review of the revised plan DR19 to DR23, a review of the second landing and the hard-macro plan DR24 to DR30, a review of the third landing and of the supply and chain plan DR31 to DR38, and a review of the fourth landing and of the eqamp's redesign DR39 to DR47. The plan splits the work after DR30 into four items, in this order: the supply rows with railf and the redrawn macro; the eqamp and the pair; refs, the ports and the drawn chain; the remaining chain rows, the chain's model and its fault. The last column of DR31 to DR38 names the item that covers each case, and the first two items are built, the eqamp redesigned around its coil as DR39 to DR47 ask. "Chain run" means ``signoff run signoff/chain.toml``, the pair of the extracted macro and the extracted eqamp, and "eqamp run" ``signoff run signoff/eqamp.toml``, the eqamp alone, both of 2026-12-21. The table gives each failing case, its severity, the fix as built and the run or test that now covers it. "Sign-off run" means ``signoff run signoff/anotau.toml``, which CI runs on every landing. It now simulates the whole hard macro from its extracted layout, inter-cell wiring included, and the coil from its schematic in the bench fixture. "Macro run" means ``signoff run signoff/macro.toml``, the macro's own configuration (DRC, LVS and LEF of the macro and its five leaves, its outline and its supply power).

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
     - The trim-step rows are in place. The planted trim fault swaps trim0 and trim1 in the macro's schematic. While the macro was schematic it failed trim_step_min. Now that the macro is drawn, its schematic feeds LVS, and the slip fails the macro's LVS (see DR24).
     - faults check of the macro run, trim_pins_swapped.patch against LVS.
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
   * - DR15
     - minor
     - The p1db bench stopped at -6 dBm with 0.67 dB of compression at slow and printed -6 dBm, a bound and not a compression point.
     - The tone is stepped from -24 dBm and then from -12 to +4 dBm in 1 dB steps. The bench fails with a message if the gain has not dropped by 1 dB at the top level. In the sign-off run at slow on the extracted core the gain had dropped 7.5 dB at +4 dBm and the measured point is -6.1 dBm.
     - p1db bench at slow (row p1db), which prints gain_compression_db beside ip1db_dbm. tests/test_compression.py checks the compression point on a limiter of known P1dB and a sweep that stops short.
   * - DR16
     - serious
     - The model as first planned carried no flat delay. The fit's tau0 is about 6 ps at typical and 7.6 ps at slow, one roll-off pole adds at most 1/(2 w) = 2.8 ps at 28 GHz, and the transistors' group-delay peak includes tau0, so the model's peak would sit about 11 % under the transistors' at slow.
     - The model carries tau0 as its own second-order Pade all-pass stage, written with ddt on internal nodes beside the bridge and the roll-off pole. Its delay is within 0.1 % of the exact tau0 over 20 to 36 GHz at the fitted values.
     - model bench at every corner, row model (at most 10 %). In the sign-off run of 2026-12-21 the model's peak lies within 0.09 % (typical) to 0.88 % (fast) of the extracted core's, with tau0 from 6.5 ps (typical) to 8.2 ps (slow). tests/test_model.py checks the compiled model against its transfer function, alone, in a cascade of four and with tau0 at zero.
   * - DR17
     - minor
     - Once apcore is drawn, a slip planted in circuit/apcore.spice only changes the LVS reference, not the netlist that is simulated.
     - Slips in drawn cells are planted in their layout scripts. The C1 slip draws C1's bottom plate onto vss instead of lb in layout/apcore.py, and the trim-pin slip swaps trim0 and trim1 in circuit/anotau.spice, which stays schematic. The old patch of apcore's schematic is gone.
     - faults check of ``signoff run signoff/apcore.toml`` (apcore_c1_plate.patch fails LVS) and of the macro run (trim_pins_swapped.patch fails the macro's LVS).
   * - DR18
     - serious
     - At the passive crossings the landed bank needed its end codes for 28 GHz, with no step to spare before any layout capacitance, and the fit error at the fast-transistor crossing was 0.21 dB.
     - The bank was widened (unit 1.8 to 2.37 um, switches 2, 4 and 8 um to 3.4, 6.8 and 13.61 um), sized by the optimization with the extracted core, which also keeps 28 GHz between codes 1 and 6 at both crossings. The best codes are now 6 and 1 there, and the fit error is at most 0.16 dB on the 1 nH feed and 0.18 dB on the stiff rail. The wider bank misses its own loss and stray budgets, which stand in the pending list.
     - The two crossings are corners of signoff/anotau.toml (slow_fast_passives and fast_slow_passives), so every row of the sign-off run holds them. make crossings ran the others once (doc/crossings.rst).
   * - DR19
     - serious
     - The planned model fault, a loss slip, could not fail a model row. Tank loss raises the zero Q and lowers the pole Q by equal first-order amounts, so (Qz + Qp)/2 rises with any imbalance, and a follower stopper at a tenth raises Qp.
     - The fault types the coil at 900 pH instead of its value (tests/faults/coil_900p.patch, in circuit/coil.spice, which stays schematic), which pulls the whole bank's range low. It fails the row model_f0 on the model's own f0 (26.5 to 29.5 GHz).
     - faults check of the sign-off run. In the sign-off run of 2026-12-21 the fault put the model's f0 at 24.4 to 26.2 GHz, outside the row at all six corners.
   * - DR20
     - serious
     - An optimizer that maximises the worst dtau raises L without end, grows the trim steps and spends the ripple allowance on imbalance.
     - scripts/optimize.py aims at a 35 ps target, with ripple, fit error, trim steps, peak emitter current and centring as constraints, L bounded to 500 to 900 pH and the trim unit scaled with 1/L. No point reached 35 ps with 1.5 dB of ripple. The end point of run 5 gives 34.3 ps at slow in the sign-off run.
     - doc/optimization.rst, runs 1 to 5, then the ac bench rows in the sign-off run.
   * - DR21
     - minor
     - The p1db bench held each level for 0.86 ns, while the bias nodes settle in 2 to 4 ns.
     - Each level is its own transient of 392 cycles (14 ns), eight at a time with one ngspice thread each. The gain over the last 28 cycles must lie within 0.05 dB of the 28 before, or the bench fails. At slow the largest change was 0.004 dB, at +4 dBm.
     - p1db bench at slow.
   * - DR22
     - minor
     - The trim units and C1 had their bottom plates on the collector, and one schematic MIM per bit would not match 2 or 4 drawn units in LVS.
     - Every unit has its top plate on a or b and its bottom plate on the switch node, C1 has its top plate on the collector and its bottom plate on lb, and each unit is its own instance in circuit/trim.spice.
     - LVS of ``signoff run signoff/trim.toml`` and ``signoff run signoff/apcore.toml``, both matched.
   * - DR23
     - minor
     - The lead and pad estimates on la and lb (8 fF) stayed on the nets between cells while the pads were drawn inside apcore, and the area budgets were too small for the MIMs and the pull-downs.
     - Cw_la and Cw_lb are 3 fF each, for the coil leads alone. The drawn cells lost their own estimates. The area rows are 12500, 1500 and 2500 um2.
     - Area rows of the three cells: 11419, 1312 and 2041 um2.
   * - DR24
     - serious
     - Moving the trim-pin slip into the macro's layout script would leave one circuit fault and two layout faults, where the specification asks for two in circuits and one in layout, and the apcore plate fault is caught by LVS, which the channel's models configuration does not run.
     - The trim-pin slip stays a patch of circuit/anotau.spice (tests/faults/trim_pins_swapped.patch). The macro's schematic now feeds its LVS, so the fault's entry sits in signoff/macro.toml with fails = "lvs". The coil slip (model f0, signoff/anotau.toml) and the apcore plate slip (LVS, signoff/apcore.toml) stay, so there are two circuit faults and one layout fault.
     - faults check of the macro run of 2026-12-21: the slip fails LVS as a mismatch of trim's bits 0 and 1 (sizes swapped), not as a crash. The coil fault fails model_f0 in the sign-off run, the plate fault apcore's LVS.
   * - DR25
     - serious
     - Listing the macro with a layout key would reach the plain decks only, while the command benches kept including the schematic channel, and deleting the inter-cell estimates in the same step as the coil move would break the check that the figures are unchanged.
     - The coil move was checked first (design notes, Coil moved out of the channel netlist). With the macro drawn, anotau is listed with its layout key in signoff/anotau.toml and in the cell list of every command bench (ac, p1db, model, sinks), the command benches include only the fixture beside the sign-off netlist, and Cw_drive, Cw_core and Cw_out are gone from circuit/anotau.spice, which LVS now reads. Runs with ``--schematic`` carry no inter-cell estimate.
     - The ac, p1db and model logs of the sign-off run of 2026-12-21 include a netlist that holds "anotau, extracted by Magic", and every row of the sign-off run is met on it.
   * - DR26
     - serious
     - benches/power.sp probed devices inside infol, outbuf and bias, which drawing renumbers, so the locked power row would stop with an ngspice error, and the optimizer read the sink current from the same probes.
     - The power deck reads the supply current and the iref pin only. The sink rows moved to the sinks bench (benches/sinks.py), which finds every npn13G2 with its collector on the follower's output and its emitter on vss in the netlist it simulates (anotau/netlist.py, tested in tests/test_netlist.py) and fails with the net's name when none is found. In the whole extracted macro it finds both groups of sinks. The optimizer stops unless it runs on the schematic (doc/optimization.rst).
     - power row and the rows infol_sink_vce and outbuf_sink_vce at every corner of the sign-off run, and the macro's power row at 1.5 V in the macro run.
   * - DR27
     - serious
     - A 50 um TopMetal2 route from apcore's pads to a pad on the macro's top edge, over a TopMetal1 rail, adds 3.5 to 9 fF on lb and takes the bank's spare code at fast_slow_passives.
     - apcore is placed turned over its diagonal, so its pad column faces the top edge, and no rail runs under the pads. The macro adds 3.3 fF to lb and 6.5 fF to the collector net in the extraction, over the plan's 2 and 5 fF, because the lead must cross the band that holds trim (design notes, Tank wiring over the plan's budget). f0 fell by 0.7 GHz, and C1 was re-centred from 3.285 to 3.02 um. The row best_code holds codes 1 to 6.
     - row best_code at every corner of the sign-off run (1 at fast transistors with slow passives to 5 at slow transistors with fast passives), the stiff-rail fit error rows. The wiring budget stands in signoff/pending (macro-tank-wiring).
   * - DR28
     - serious
     - One work item held about fifteen deliverables, and the trim redraw would have moved f0 inside the step that compares figures across the coil move.
     - The work was split in two. The first step drew infol and bias, split the power deck, moved the coil and settled the trim bank's budgets. The second drew the macro with its configuration, LEF, xschem symbol and the fault's move.
     - the sign-off runs of each step.
   * - DR29
     - minor
     - A vss-drop figure from sheet resistance alone misses the via cuts, where 4 mA through one Via1 cut drops 36 mV.
     - Every emitter return in the macro uses via arrays, and Qr returns on its own TopMetal2 line to the top of the input follower's strap, so the strap's drop is common to Qr and the input sinks. The hand figure, cuts counted, gives 0.52 mV from an input sink's emitter to Qr's and 0.12 mV from an output sink's, and puts the core's mirror sink 0.83 mV below Qr's, with the cells raised 6 um over railf's feed bus.
     - hand figures in layout/anotau.py, layout/infol.py and layout/bias.py.
   * - DR30
     - minor
     - The macro's GDS did not depend on the leaf GDS in the Makefile, the LEF must exist before signoff's lef group runs, and a coil listed in the macro's configuration fails for want of a layout.
     - The Makefile's macro rule depends on the five leaf GDS files and its LEF rule on the macro's GDS, and ``make layout`` builds both. The coil is not listed in signoff/macro.toml, and the power deck includes circuit/coil.spice itself.
     - ``make layout`` from a clean tree in CI, then the lef group of the macro run.
   * - DR31
     - serious
     - A chain with no eqamp after its fourth section would give about -16 dB of S21 at typical and -27 dB at slow against the -10 dB row, and would pass the last section's fall across the band on to the chain's ripple.
     - The eqamp is built and drawn (circuit/eqamp.spice, redrawn around its coil, 5712 um^2), and the chain's configuration starts with one pair, a section and its eqamp. The four pairs, refs with nine outputs and the chain's power row are not built. On the pair the coil eqamp gives -0.25 dB at typical and +0.12 dB at fast, but -4.62 dB at slow at its top code, so four such pairs would still miss the S21 row at slow (design notes, Pair with the coil eqamp, before and after).
     - The pair rows of the chain run (gain, ripple, steps, code) at typical, slow and fast. The chain's S21 and ripple rows come in the last item.
   * - DR32
     - serious
     - A gain set by a resistor ratio is the same at every corner, while the section's gain at 28 GHz spans -9.1 to -15.6 dB over the six corners, so a pair window of -2 to +1 dB could not hold while the eqamp's own gain row passed.
     - The eqamp has a 3-bit static gain code (g0 to g2, open pins give code 0, see DR41), and the pair bench chooses it after the trim code. The code spans 3.7 dB at typical in the pair, and the pair's gain lands in its window at typical and fast, but not at slow, and the eqamp's smallest step misses its 0.8 dB row at every corner. Both stand in the pending list with three recorded attempts each (doc/eqamp_attempts/).
     - The eqamp run's step row at typical, slow and fast, and the chain run's pair rows.
   * - DR33
     - serious
     - One biquad fitted to four sections in a row needs a Q_D near 7 to match about 166 ps, so the fit would fail its error row or move delay into tau0, and the chain's dtau row would follow the fit.
     - Planned: the chain's dtau is the sum of the sections' dtau, each fitted to its own ratio v(out_k)/v(in_k) inside the chain, with the raw group-delay peak printed beside it. Not built.
     - The chain's dtau row, in the last item.
   * - DR34
     - serious
     - The filters first proposed for the supply rows did not fit the leaves' area rows. apcore had about 1100 um^2 left and outbuf about 450 um^2, a second 10 ohm and 2.5 pF stage needs about 1700 um^2 and gives only about 10 dB at 20 GHz, and a smaller MIM needs about 34 ohm, 85 mV of drop against Q1's Vbc budget.
     - The filters are a leaf of their own, railf (7656 um^2 against its 8000 um^2 row), in a column right of apcore inside the 40000 um^2 outline. It feeds R2's top through 23 ohm and 3.0 pF, ahead of apcore's own RC, and the whole input and output followers through 6.5 ohm with 3.8 pF and 2.4 pF. apcore's Rtop now takes its feed from a new pin. Each filter was sized at the wcs cap corner, and its DC drop is given beside its resistor (53, 27 and 16 mV at typical). Q1's Vbc is -0.02 V idle at slow_cold.
     - railf's area and core_feed rows (``signoff run signoff/railf.toml``), the rows supply_to_out and signal_on_rail at every corner of the sign-off run, and the Vce, iref headroom and sink Vce rows of the same run.
   * - DR35
     - serious
     - Each draft held several three-hour items, and the eqamp would have been designed against a section whose R2 top, part of the all-pass balance, was being redrawn in the same item.
     - The work is split into the four items named above, and the eqamp follows the item that redrew the section.
     - Each item's closing run. This item's is the CI run on its landing.
   * - DR36
     - minor
     - The drafted chain fault (the fourth section fed from the far end of the feed) gives that section a stiffer supply, which improves the isolation row, and a patch of the drawn chain's schematic reaches LVS only.
     - The pair's fault was first built as planned, the bypass MIM typed at ten times its area and drawn again by ``make layout``. Both rows it aimed at failed without it, so it stood as a listed miss. Re-based on the coil eqamp (DR44), the slip no longer fits the cell's outline and ``make layout`` refuses it, which the eqamp run checks. The chain run's fault is now the eqamp's coil at 1.5 times its value, caught by the eqamp_peak row. The isolation row is not built.
     - The faults check of the eqamp run and of the chain run.
   * - DR37
     - minor
     - The chain holds about five sections' worth of devices, so a ramp-and-spike transient at today's step would take 25 to 30 minutes a corner on top of the section's.
     - The section's stability bench now starts with a 10 ns ramp and puts the dip, the reference step and the spike at 90, 145 and 195 ns, and its log prints how far out and vt still move in the 5 ns before each event. The gaps could not be cut further, because out's slow tail needs about 80 ns after the ramp at slow_cold and 55 ns after the dip to move less than 0.2 mV in 5 ns, a fifth of the ringing row. The bench simulates 250 ns instead of 255 ns. One chain corner is to be timed before the chain's transient rows are set.
     - The stability rows at every corner of the sign-off run and the CI time in the README. The chain corner's timing comes in the last item.
   * - DR38
     - minor
     - The eqamp's output-pole budget took 22 fF for the next macro's input, which measures about 34 fF (48 - j166 ohm at 28 GHz), so a 45 GHz pole would fall to about 37 GHz. The chain's iref pin is the diode of refs, from which the host sinks current, the opposite of the macro's pin, so a fixture copied from the macro's would leave the chain unbiased.
     - The eqamp's gain row and the pair bench load the eqamp with the extracted load copy (bias and infol from their own extraction), whose input is the 34 fF of the measured figure. The first eqamp's output pole, 110 ohm on about 48 fF, lay near 30 GHz by hand. The coil eqamp's tank takes that capacitance in and peaks at 26 to 27.75 GHz (eqamp_peak row). Its iref pin takes 200 uA into Qr's collector at 1.10 to 1.15 V, sourced from vdd by a wide PMOS mirror in the pair fixture. The chain's refs and its fixture are not built.
     - The eqamp run's step row and the chain run's pair rows. The chain's fixture comes in the third item.
   * - DR39
     - serious
     - A cascode on the tuned eqamp leaves Q1's collector a Vbe under vdd while its base sits near 1.0 V: Vbc +0.37 V at typical and +0.70 V at 1.35 V and -20 C.
     - No cascode. The coil spans the load, the load top's own 55 ohm takes the DC drop, and Q1's emitter sits at about 0.25 V. Idle Vbc is +0.078 V at slow_cold (the first eqamp +0.238 V), and Vce at 1.65 V is at most 1.30 V.
     - Eqamp run, vbc row at typical, slow, slow_cold and fast. Chain run, eqamp_vce row.
   * - DR40
     - serious
     - Code 7 must give about 16.3 dB in the pair at slow for the best code to stay at 6 or below, and the first eqamp's code branches left 15 to 40 ohm of reactance on the emitter at its top code.
     - A gate row on the eqamp: code 7 driven by a copy of the section's output follower into the load copy, at least 16.3 dB. The top code's emitter is about 4.6 ohm of switches in series with 2.5 ohm of MIM. Two stages were tried as the plan suggests and passed the gate, but their spread over the corners exceeds what the code can cover (design notes, Coil eqamp short of the gate at slow). The drawn single stage misses the gate at slow (13.9 dB), and the row stands in the pending list with three attempts.
     - Eqamp run, gate row. Chain run, eqamp_top_code_db printed beside the pair's rows.
   * - DR41
     - serious
     - A binary ladder of conductances on one node cannot hold all seven steps between 0.8 and 1.5 dB, and decoded branches compress the slow steps.
     - Bits 0 and 1 short the two resistors of a series chain on the emitter, whose dB add almost evenly, and bit 2 is a PMOS shunt across the load, a separate factor. The steps still scale with the transistor: the pair's largest step is 0.61 dB at slow against 1.17 dB at fast, and the step from code 3 to 4 is the smallest, so the eqamp's 0.8 dB row is missed at every corner while the pair's 1.5 dB row holds.
     - Eqamp run, step_min row. Chain run, pair_step row.
   * - DR42
     - serious
     - Four pairs add their ripple, the chain's code picks the lowest gain above -9.5 dB, and a section in the chain is driven by a tuned eqamp collector, not 50 ohm.
     - Pair ripple row at 1.2 dB. The pair bench drives its section from a copy of the eqamp at the same gain code, and searches the trim code at gain code 4, then the eight gain codes.
     - Chain run, pair rows. The chain's code search comes with the drawn chain.
   * - DR43
     - serious
     - The chain's noise row at 3 nV/rtHz cannot be met by any circuit.
     - The row is set from its budget, 8 nV/rtHz, in the item that builds the chain.
     - Pending list (chain-not-built).
   * - DR44
     - minor
     - The bypass-MIM fault raised every code's gain, so the gain row could not catch it.
     - Re-based on the new cell, the emitter bypass at ten times its area (23 pF) no longer fits the cell's outline, and the layout script refuses it. The fault is planted with that build as its check, since no row can be simulated from an outline that cannot be drawn.
     - Eqamp run, faults check.
   * - DR45
     - minor
     - The refs row held its outputs at 1.05 V, while an eqamp's pin reaches about 1.1 V at 1.35 V and -20 C.
     - The coil eqamp's pin sits at 1.11 V at typical and 1.15 V at slow_cold. The refs row is set at 1.15 V in the item that draws refs.
     - Eqamp run, vbc bench (it prints iref_v). Refs comes with the drawn chain.
   * - DR46
     - minor
     - The eqamp item held a topology choice, a redraw, two faults, the pair and the records.
     - One item, in the order asked: the gate, the circuit, the redraw, then the documents.
     - This landing.
   * - DR47
     - serious
     - A coil load without a cascode puts a negative resistance at Q1's base below the tank's resonance.
     - The pair's ramp-and-spike bench runs at code 7. The design notes give the eqamp's input impedance from 2 to 60 GHz against the section's output impedance at code 7, with the net resistance where the net reactance crosses zero (``make pair-records``).
     - Chain run, pair_stability row. The impedance record in the design notes.
   * - DR48
     - minor
     - With iref off and vdd up, Q1's Vce nears the rail, above 1.5 V at 1.65 V.
     - The datasheet and README say iref must flow whenever vdd is up.
     - No bench; outside the operating conditions.
