# anotau

anotau is a 28 GHz second-order all-pass delay section in IHP SG13G2, built as a hard macro for the frequency-to-time stages of a mm-wave front end. Its core is the Rubin-Even single-transistor all-pass network, as used in the SiGe original (A Millimeter-Wave Second-Order All-Pass Delay Network in BiCMOS, Section II): one npn13G2 whose base and collector are bridged by a series LC tank, with emitter degeneration R1 and gain capacitor C2, collector load R2 and rail decoupling C3. A 3-bit MIM bank across the tank capacitor trims f0. The coil is a lumped element outside the macro, on its la and lb pads, and the benches place it in their fixture with 3 fF of lead on each pad. The macro is drawn whole. One klayout.db script places the six drawn cells and joins them, and every row below is judged on the extraction of that one layout. A drawn leaf of supply filters, railf, feeds R2's top and both followers, so that the host's rail and the section's own signal stay apart. Emitter followers buffer the input and the output, and every stage is AC-coupled with its own base bias, so no two signal Vbe stack.

```
                 vdd (1.35 to 1.65 V), to each stage through railf's own RC
                  |
  in --+--------+ | +--------------------+       +--------+
  50   | infol  |-Cc1->  apcore  Q1       |-core->| outbuf |--> out
  ohm  | follow |   la  R1||C2  R2  C3   |       | follow |    (next section)
       +--------+   |               |    +--------+
          |        coil (641 pH)   C1       |
          |         |               |       |
          |         lb --- trim bank --- core
          |              trim0..2 (static, 1.2 V logic)
          +--------------- vt <- bias <- iref (200 uA) ----+
```

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.35 to 1.65 V |
| in | input | from a 50 ohm source, AC-coupled |
| out | output | follower output, drives the next section's input follower |
| iref | input | 200 uA reference current into the pin, which sits near 0.4 V; it must flow whenever vdd is up |
| trim0, trim1, trim2 | input | static trim code from the 1.2 V domain; open pins give code 0 |
| la, lb | tank | pads of the tank coil (641 pH, Q of 8 at 28 GHz), which stays outside the macro |

## Results

Every figure below is from the sign-off run `signoff run signoff/anotau.toml` of 2026-12-24 on this tree. The whole hard macro is simulated from its extracted layout (capacitance only, Magic), so the wiring between the cells is the drawn wiring, and the coil from its schematic in the bench fixture. The Netlist column gives the mark of each figure. The sign-off's own table labels these runs "schematic", because the coil is a schematic cell. Each figure is taken after the best trim code, the code whose f0 lies nearest 28 GHz. The corners are the four locked ones and the two passive crossings (slow transistors with fast passives, fast transistors with slow passives), which are corners of the configuration too.

| Row | Limit | Typical | Worst corner | Netlist |
|---|---|---|---|---|
| Delay Q, Q_D | at least 1.0 | 1.98 | 1.63 (slow) | extracted, whole macro |
| f0 | 26.5 to 29.5 GHz | 27.75 GHz | 27.75 GHz (typical) to 28.24 GHz (fast) | extracted, whole macro |
| Trim code chosen | 1 to 6 (project row) | 3 | 1 (fast transistors, slow passives) to 5 (slow transistors, fast passives) | extracted, whole macro |
| Delay dtau | at least 23 ps | 45.3 ps | 36.9 ps (slow) | extracted, whole macro |
| Ripple 20 to 36 GHz | at most 2.5 dB | 0.79 dB | 2.09 dB (slow) | extracted, whole macro |
| Yield at 1.35 V, 85 C | at least 45 of 50 | 50 of 50 | 50 of 50 (slow and fast too) | extracted, whole macro, 50 fixed-seed mismatch samples |
| Output noise | at most 3 nV/rtHz | 1.65 nV/rtHz | typical only | extracted, whole macro |
| Input P1dB at 28 GHz | at least -14 dBm | | -5.8 dBm (slow, measured, gain down 7.3 dB at +4 dBm) | extracted, whole macro |
| Supply power | at most 22 mW | 14.6 mW | typical only | extracted, whole macro |
| Largest HBT Vce at 1.65 V | at most 1.5 V | 1.21 V (85 C) | 1.27 V (slow transistors, fast passives, 85 C) | extracted, whole macro |
| Output ringing after ramp and spike | at most 1 mV | 0.055 mV | 0.098 mV (fast transistors, slow passives) | extracted, whole macro |
| Bias line ringing | at most 1 mV | 0.0003 mV | 0.0004 mV (fast transistors, slow passives) | extracted, whole macro |
| Verilog-A model group-delay peak against the transistors | at most 10 % | 0.23 % | 0.63 % (slow_cold) | model against the extracted whole macro |
| Model's own f0 | 26.5 to 29.5 GHz | 27.73 GHz | 27.73 (typical) to 28.23 GHz (fast) | model |
| Model's own Q_D | at least 1.0 | 1.97 | 1.61 (slow) | model |
| f0 with the trim pins open, less f0 at code 0 | at most 0.05 GHz | 0.00008 GHz | 0.00010 GHz (slow transistors, fast passives) | extracted, whole macro |
| Rail to out, v(out)/v(vdd), 20 to 36 GHz, every code (project row) | at most -30 dB | -39.6 dB | -35.7 dB (fast) | extracted, whole macro |
| Signal on the rail, v(vdd)/v(in), 20 to 36 GHz, every code (project row) | at most -40 dB | -45.8 dB | -43.9 dB (fast) | extracted, whole macro |

The untrimmed f0 (code 3) is 27.75 GHz at typical, 28.07 GHz at slow, 27.61 GHz at slow_cold, 28.24 GHz at fast, 29.10 GHz with slow transistors and fast passives, and 26.85 GHz with fast transistors and slow passives. At every corner the best code lies between 1 and 5, so each end of the bank keeps a code to spare. The drawn macro's coil lead and collector wiring lowered f0 by 0.7 GHz, and C1 was re-centred for it (doc/design_notes.rst, Drawn macro lowered f0). With that the slow corner's best code went back from 4 to 3, which raised its Q_D from 1.40 to 1.62. railf moved f0 by less than a quarter of a step (27.83 to 27.75 GHz at typical), so C1 was left as it was.

The stretch row on dtau (35 ps) is met at every corner, worst 36.9 ps at slow. The stretch row on ripple (1.5 dB) is missed at slow (2.09 dB) and with slow transistors and fast passives (1.98 dB). The optimization record (doc/optimization.rst) says why no point of its search met both.

The two supply rows take the worst of 20 to 36 GHz and of the eight trim codes, from `benches/supply.py` (an ac source in series with the 1 nH feed for the first, the usual input source for the second). Before railf the rail reached out at -15.0 dB and the signal reached the rail at -31.5 dB at typical. The design notes give every corner before and after, with the path net by net (Supply rows missed by the landed section), and `make supply-paths` prints that path for the tree as it stands.

The plot shows abs(T) and the group delay at the typical corner for trim codes 0, 3 and 7, from the same run, on the extracted whole macro. `make plots` draws it again from the last sign-off run with `doc/plot_response.py`.

![Response at the typical corner](doc/response_typical.png)

The configuration also holds the project's own rows at every corner: the fit's rms error on the 1 nH feed and on a stiff rail (at most 0.2 dB and 2 degrees, worst 0.19 dB at fast on both), the trim steps (0.2 to 1.0 GHz, monotonic, 0.38 to 0.75 GHz here), the best trim code (1 to 6), the iref pin's headroom (at least 0.15 V, worst 0.95 V), the intrinsic Vce of both follower sinks (at least 0.2 V, worst 0.29 V, from the sinks bench, which finds the sinks by their nets in the extracted netlist) and f0, dtau, Q_D and ripple again on the stiff rail. `signoff/pending`, which CI prints, lists the trim bank's two unmet budget rows and the macro's tank wiring budget, which the drawn macro misses (below).

## Hard macro

anotau is one layout, `layout/anotau.py`, which reads the six drawn cells' GDS files and places them as instances, joined by straight metal: bias under infol in the left column, apcore turned over its diagonal so that its coil pads face the top edge, trim and outbuf in a band above apcore, either side of the collector's riser, and railf in the column right of apcore, under outbuf. A TopMetal1 bus along the vss rail, under the cells, carries railf's feed to the input follower. railf's feed to R2's top runs on TopMetal1 to apcore's feed pin, and its feed to the output follower meets that cell's strap. No leaf is redrawn there, and the script names each feature it joins by the leaf's own coordinates. The outline is 218.46 by 173.49 um, 37901 um2 against the 40000 um2 row, from `signoff run signoff/macro.toml` of 2026-12-24, which also holds zero DRC errors, an LVS match of the macro and of each leaf, the LEF and the macro's supply power at 1.5 V (14.6 mW at typical, 14.3 to 14.9 mW over typical, slow and fast, extracted, whole macro). That configuration ends SIGNOFF PASS.

| Pin | Edge | Metal | Place (um from the lower left corner) | DC level at typical |
|---|---|---|---|---|
| in | left | TopMetal2, 2 um wide | y = 160.56 | none inside the macro, AC-coupled |
| out | right | TopMetal2, 2 um wide | y = 160.56, level with in | 0.58 V, follower output |
| la | top | TopMetal2, 4 um pad | x = 83.06 | 1.15 V, Q1's base |
| lb | top | TopMetal2, 4 um pad | x = 99.06, 16 um from la | 1.15 V through the coil |
| iref | top | Metal3, 0.4 um | x = 1.60 | 0.38 V, 200 uA into the pin |
| trim2, trim1, trim0 | top | Metal3, 0.4 um | x = 61.06, 69.06, 77.06 | static 1.2 V logic, 0 V open |
| vdd | bottom | TopMetal1 rail, 6 um, the whole width | y = 0 to 6 | 1.35 to 1.65 V |
| vss | bottom | TopMetal1 rail, 6 um, the whole width | y = 7.64 to 13.64 | 0 V, every cell's vss and the substrate |

Two macros placed side by side join out to in by abutment. The coil lands on la and lb, and no rail runs under them. The rails carry the pins along their whole length, so tie them to your grid along it. The bias line vt runs as one Metal4 trace from bias to the four taps, with a Metal3 dip under apcore's vss plate, away from la, lb and the collector. The vss drop from each sink's emitter to Qr's is a hand figure in the script, via cuts counted: 0.52 mV for the input sinks and 0.12 mV for the output sinks, with Qr returning on its own line to the top of the input follower's strap.

The macro's wiring adds 3.3 fF to lb beyond apcore's own pad and 6.5 fF to the collector net, from the extracted netlist, against the plan's 2 and 5 fF. The lead from apcore's lb pad must cross the 28 um band that holds trim to reach the top edge, and the collector must cross Ctop's plate. C1 takes up the difference, and every row is met, so the budget stands in the pending list with the two floorplans drawn (doc/design_notes.rst, Tank wiring over the plan's budget).

![anotau hard macro](doc/layout_anotau.png)

The picture shows the leaves as named frames with the macro's own wiring and pins. `doc/plot_layout.py` draws it from the GDS of `make layout`.

| View | File | Made by |
|---|---|---|
| SPICE subcircuit | circuit/anotau.spice with the leaves' files | hand-written |
| GDS | build/gds/anotau.gds | `make layout` |
| LEF abstract | build/lef/anotau.lef (CLASS BLOCK, each pin on its metal, the rest of each metal as OBS) | `make layout` (layout/lef.py) |
| xschem symbol | circuit/anotau.sym, pins in the subcircuit's order | hand-written |
| Verilog-A model | model/anotau.va | hand-written |
| Datasheet | doc/datasheet.rst | hand-written, tables and plots by `make datasheet` |

Neither the GDS nor the LEF is committed. The symbol has no schematic of its own, so xschem writes an empty `.subckt anotau` beside the instance. Delete it from your netlist and include circuit/anotau.spice with the leaves' files instead. `tests/test_symbol.py` netlists a one-instance schematic with `xschem` in batch mode and checks the pin order against circuit/anotau.spice.

## Drawn cells

The five active cells, the supply filters and the eqamp are drawn by one short klayout.db script each (`layout/`), from the kit's PCells with the sizes read from the cell's SPICE file, so new values need no edit of a script. `make layout` writes them to `build/gds/`. Each has its own configuration of kind analog at the typical, slow and fast corners, with zero DRC errors and an LVS match required, an area row and one electrical row on the block alone. Figures are from `signoff run signoff/CELL.toml` of 2026-12-24 on this tree, on the extracted cell. The coil stays outside, and the hard macro above joins the six cells. The eqamp stands beside the macro (below).

| Cell | Area (limit) | Row on the block alone | Typical | Worst corner |
|---|---|---|---|---|
| bias | 2124 um2 (2500 um2) | iref pin at 200 uA, vt loaded by copies of the sink taps, 0.306 to 0.459 V | 0.382 V | 0.372 V (slow) to 0.419 V (fast) |
| infol | 4202 um2 (4500 um2) | real part of the output impedance at 28 GHz, 16.5 to 40 ohm | 26.7 ohm | 19.4 ohm (fast) to 34.8 ohm (slow) |
| apcore | 11419 um2 (12500 um2) | flat gain K at 5 GHz, 0.29 to 0.44 | 0.367 | 0.340 (slow) |
| trim | 1312 um2 (1500 um2) | added tank loss at code 7, at most 3 ohm | 9.88 ohm, unmet | 14.7 ohm (slow) |
| trim | | stray capacitance to vss at code 0, at most 10 fF | 18.5 fF, unmet | 19.5 fF (slow) |
| outbuf | 2041 um2 (2500 um2) | gain at 28 GHz into the load copy, at least -2 dB | -0.80 dB | -1.12 dB (slow) |
| railf | 7656 um2 (8000 um2) | rail to R2's top feed at 20 GHz, loaded by apcore's own 10 ohm and Ctop, at most -15 dB | -20.0 dB | -18.6 dB (fast) |
| eqamp | 5712 um2 (6000 um2) | smallest gain step between adjacent codes at 28 GHz, 25 ohm source into the load copy, at least 0.8 dB | -0.22 dB, unmet | -0.54 dB (slow), unmet |

The trim bank's two rows hold the plan's budgets, which the bank widened for the passive crossings cannot meet with the sg13_lv_nmos switch. The switch alone was characterised (`make switch`, doc/switch.rst), and the design notes derive from it the least loss and stray that any bank of this switch can reach with the range the crossings need: both budgets are out of reach at slow. Four attempts are recorded in doc/trim_attempts/, and each row names them as out of reach in `signoff/trim.toml`, so `signoff run signoff/trim.toml` ends SIGNOFF OPEN with both rows printed as unmet.

Emitter returns use via arrays, and the scripts' comments give the vss drop by hand, via cuts counted: 0.65 mV from each infol sink's emitter to the cell's vss pin at 2 mA, and 0.19 mV from Qr's emitter at 0.2 mA. The macro's script carries them on to each sink's drop against Qr's emitter.

| bias | infol | apcore |
|---|---|---|
| ![bias](doc/layout_bias.png) | ![infol](doc/layout_infol.png) | ![apcore](doc/layout_apcore.png) |

| trim | outbuf | railf |
|---|---|---|
| ![trim](doc/layout_trim.png) | ![outbuf](doc/layout_outbuf.png) | ![railf](doc/layout_railf.png) |

| eqamp |
|---|
| ![eqamp](doc/layout_eqamp.png) |

`doc/plot_layout.py` draws the pictures from the GDS of `make layout`.

## Equalizing amplifier and the pair

The eqamp (circuit/eqamp.spice) is the gain stage that follows each section in the planned four-section chain. It is one AC-coupled common-emitter stage, six npn13G2 emitters at 4.15 mA, whose load is a parallel tank: a 400 pH coil outside the cell on its lc and lt pads (circuit/eqcoil.spice, Q of 8 at 28 GHz, with 3 fF of lead on each pad in the fixtures) with 500 ohm across it. The load top lt has its own 55 ohm and 0.8 pF, and the base bias comes from a replica fed by iref. A 3-bit static gain code sets the gain in two separate factors. Bits 0 and 1 short the two resistors of a series chain that a 2.3 pF MIM hangs on the emitter, and bit 2 turns off a PMOS shunt across the load, whose source sits on lt. Open pins give code 0, the lowest gain. The cell is drawn at the macro's height with in and out at the macro's pin height, so that a macro, an eqamp and the next macro abut.

| Port | Direction | Use |
|---|---|---|
| in | input, left edge, TopMetal2 at y = 160.56 | from the section's out, AC-coupled |
| out | output, right edge, TopMetal2 at y = 160.56 | to the next section's in |
| lc, lt | tank, top edge, 4 um TopMetal2 pads at x = 30.33 and 5.00 | the coil, collector end on lc |
| iref | input, top edge, Metal3 at x = 0.80 | 200 uA into the pin, which sits at 1.10 to 1.15 V |
| g0, g1, g2 | input, top edge, Metal3 at x = 9.63, 13.07, 16.51 | static gain code from the 1.2 V domain, 0 when open |
| vdd, vss | supply, the macro's rails | 4.15 mA at typical |

signoff/eqamp.toml judges the cell alone at typical, slow, slow_cold and fast: DRC, LVS, the area, the gate (code 7 driven by a copy of the section's output follower, at least 16.3 dB), Q1's idle Vbc and the smallest step between codes from a 25 ohm source. signoff/chain.toml judges the pair: one macro with its eqamp, the load copy on the eqamp's output, on the fixture's 1 nH feed, the section driven by a copy of the eqamp at the same gain code, as the chain's inner sections are. Its pair bench searches the trim code on the section's own ratio at gain code 4, then the eight gain codes, and takes the code whose pair gain at 28 GHz lies nearest 0 dB. Figures are from `signoff run signoff/eqamp.toml` and `signoff run signoff/chain.toml` of 2026-12-24 on this tree, extracted macro and extracted eqamp:

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Gate: eqamp gain at code 7, driven by the section's follower | at least 16.3 dB | 16.6 dB | 13.9 dB, unmet | 18.5 dB |
| Eqamp's smallest step, 25 ohm source | at least 0.8 dB | -0.22 dB, unmet | -0.54 dB, unmet | +0.35 dB, unmet |
| Q1's idle Vbc | at most +0.15 V | -0.10 V | +0.06 V (+0.08 V at slow_cold) | -0.27 V |
| Pair gain at 28 GHz, best codes | -0.75 to +0.75 dB | -0.25 dB (code 6) | -4.62 dB (code 7), unmet | +0.12 dB (code 1) |
| Best gain code | 1 to 6 | 6 | 7, unmet | 1 |
| Largest step between adjacent gain codes | at most 1.5 dB | 0.88 dB | 0.61 dB | 1.17 dB |
| Pair ripple 20 to 36 GHz | at most 1.2 dB | 5.63 dB, unmet | 6.31 dB, unmet | 3.80 dB, unmet |
| Eqamp's gain peak at code 7 in the pair | at least 25 GHz | 27.0 GHz | 26.0 GHz | 27.75 GHz |
| Largest eqamp HBT Vce at 1.65 V, -14 dBm tone, code 7 | at most 1.5 V | 1.23 V (-20 C) | 1.14 V (-20 C) | 1.30 V (-20 C) |
| Eqamp supply current, typical | at most 4.3 mA | 4.15 mA | | |
| Pair output ringing after ramp and spike, code 7 | at most 1 mV | 0.035 mV | 0.307 mV | 0.052 mV |

The coil raised the eqamp's ceiling by 2.2 to 2.8 dB over the first, resistive eqamp, and the pair's gain row is now met at typical and fast. At slow the top code still lacks about 4 dB, because the drawn tank and input carry about 2 dB more capacitance than the schematic and the section loses more when a tuned eqamp drives it. The tank peaks near 27 GHz, so the pair's ripple stays far over its row. The design notes give the gate, the choice of load and code, the extracted tank, the ripple bound, the eqamp's input impedance against the section's output and the pair at the passive crossings. Three attempts for each missed row are recorded in doc/eqamp_attempts/, and `signoff/pending` lists the rows, so both configurations end SIGNOFF OPEN. The datasheet gives the eqamp's gain at each code and the pair's response.

## Getting started

You need the machine's `signoff` command, ngspice, OpenVAF, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

On a fresh machine these two commands do all the set-up. The first draws the six cells and the macro, writes the macro's LEF and simulates the whole macro at the typical corner on its extracted layout (trim search, fit and noise), and the second runs the tests of the measurement code and of the symbol's pin order:

```
make channel
make test
```

`bash .ci/run` is what CI runs: the tests, the layouts, then `signoff run` on every configuration in `signoff/`, then the pending list. It checks that xschem is installed and stops with a message if not, because the symbol's test needs it. Each configuration's time on 8 cores: signoff/anotau.toml, macro.toml and the leaves from the CI run of commit c6c877e (`bash .ci/run` on a clean clone with an empty HOME), signoff/eqamp.toml and chain.toml from `signoff run` of 2026-12-21, while the other configurations ran beside them:

| Configuration | Time |
|---|---|
| signoff/anotau.toml, every row at six corners on the whole extracted macro | 13 min 10 s |
| signoff/macro.toml, DRC, LVS, LEF, outline, power and the trim-pin fault | 14 s |
| signoff/railf.toml | 8 s |
| signoff/bias.toml, infol.toml, apcore.toml, trim.toml, outbuf.toml | 8 to 14 s each, 48 s in all |
| signoff/eqamp.toml, DRC, LVS, area, gate, Vbc and step rows at four corners, the bypass-MIM fault | about 35 s |
| signoff/chain.toml, the pair's rows at three corners, its stability transient and the eqamp coil fault | 19 min 30 s |

With the set-up, the tests and the layouts, the whole CI run took 22 min 21 s on commit c6c877e. The chain's configuration now takes about 13 minutes more, most of it the pair's stability transient at slow (about 17 minutes on its own), which sets the chain's time because the corners run side by side.

To run one bench at one corner while you work, give the bench and the corner:

```
make stability CORNER=slow
```

The benches are `ac`, `p1db`, `model`, `power`, `sinks`, `supply`, `vce` and `stability`, and the corners are `typical`, `slow`, `slow_cold`, `fast`, `slow_fast_passives` and `fast_slow_passives`. The pair's benches are `pair`, `pair_power`, `pair_vce` and `pair_stability` (`make pair CORNER=slow`), at `typical`, `slow` and `fast`. The pair bench drives its section from a copy of the eqamp (benches/pair_drive.spice), and the power, Vce and stability decks drive it from 50 ohm (benches/pair_direct.spice), because the stability transient with the copy did not finish within sign-off's 30 minutes at slow.

Six long runs stay outside CI, and their results are recorded in `doc/`:

| Command | What it does | Record |
|---|---|---|
| `make optimize-schematic` | Nelder-Mead search of C1, C2, L, R1 and R2 on the schematic of every block, six corners | doc/optimization.rst |
| `make crossings` | the ac, power and stability benches at the six crossings | doc/crossings.rst |
| `make pulses` | frequency-coded tone bursts through the Verilog-A model, one section and a cascade of four, and a short record on the extracted transistors at typical | doc/pulses.rst |
| `make switch` | one sg13_lv_nmos trim switch alone at typical, slow and fast: on-resistance and off capacitance at 28 GHz | doc/switch.rst |
| `make pair-records` | the pair at the two passive crossings, and the eqamp's input impedance at code 7 against the section's output at typical, slow and fast | doc/design_notes.rst |
| `make supply-paths` | the supply bench at typical and slow, then v(net)/v(vdd) at 28 GHz for each net from railf's feeds to out | doc/design_notes.rst |

The optimizer is not run on the drawn macro, whose extraction is flat, so the leaf values it edits would not reach the netlist. It stops with a message unless it runs on the schematic, and a schematic run now carries no inter-cell wiring at all, because the three wire estimates are gone from circuit/anotau.spice. The records of its earlier runs on the extracted core stand.

## Files

| Path | Contents |
|---|---|
| circuit/ | one block a file: bias, infol, apcore, coil, trim, outbuf, railf, the macro anotau (ports la and lb for the coil) and its xschem symbol, the eqamp (ports lc and lt for its coil) and the eqamp's coil |
| layout/ | the klayout.db scripts of bias, infol, apcore, trim, outbuf, railf, the macro and the eqamp, the LEF writer, and the PCell loader and drawing helpers they share |
| model/ | the Verilog-A model of one section, compiled by OpenVAF in each run's folder |
| benches/ | ngspice decks, the fixture they share (with the coil and its leads), the ac, p1db, model, sinks and supply commands, each drawn cell's own bench, the eqamp's gain, gate and Vbc benches, the trim switch bench, and the pair's fixture, its two drives, command benches and decks |
| anotau/ | the all-pass fit, ripple, group delay, noise average, trim-code and gain-code selection, tone amplitude, compression point and the netlist search that finds the sinks |
| scripts/ | the optimizer, the crossing runs with their configuration, the pulse records, the trim switch's configuration, the pair records' configuration and the supply path print |
| tests/ | pytest tests of that code and of the symbol's pin order, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the channel's rows, the macro, each drawn cell, the eqamp and the chain's pair), the locked limits and the pending list |
| doc/ | the datasheet with its table and plot generators, the design review table, the design notes, the optimization, crossing, pulse and switch records, the trim bank's and the eqamp's attempt records and the plot scripts |

The planted faults are a swap of trim0 and trim1 in the macro's schematic, which fails the macro's LVS in `signoff/macro.toml`, the coil typed at 900 pH instead of its value, which fails the model's own f0 row in `signoff/anotau.toml`, and C1's bottom plate drawn onto vss in apcore's layout script, which fails apcore's LVS. That is two slips in circuits and one in layout. Two more come with the eqamp. Its emitter bypass MIM typed at ten times its area (23 pF) cannot be drawn within the cell's outline, and `make layout` refuses it with a message, which `signoff/eqamp.toml` checks. Its coil typed at 1.5 times its value (600 pH) moves the eqamp's gain peak to about 23 GHz, which the eqamp_peak row of `signoff/chain.toml` catches.

The measurement code uses numpy, scipy and scikit-rf, pinned in `requirements.txt`.
