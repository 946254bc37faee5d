# anotau

anotau is a 28 GHz second-order all-pass delay section in IHP SG13G2, built as a hard macro for the frequency-to-time stages of a mm-wave front end. Its core is the Rubin-Even single-transistor all-pass network, as used in the SiGe original (A Millimeter-Wave Second-Order All-Pass Delay Network in BiCMOS, Section II): one npn13G2 whose base and collector are bridged by a series LC tank, with emitter degeneration R1 and gain capacitor C2, collector load R2 and rail decoupling C3. A 3-bit MIM bank across the tank capacitor trims f0. The coil is a lumped element outside the macro, on its la and lb pads, and the benches place it in their fixture with 3 fF of lead on each pad. Emitter followers buffer the input and the output, and every stage is AC-coupled with its own base bias, so no two signal Vbe stack.

```
                 vdd (1.35 to 1.65 V)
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
| iref | input | 200 uA reference current into the pin, which sits near 0.4 V |
| trim0, trim1, trim2 | input | static trim code from the 1.2 V domain; open pins give code 0 |
| la, lb | tank | pads of the tank coil (641 pH, Q of 8 at 28 GHz), which stays outside the macro |

## Results

Every figure below is from the sign-off run `signoff run signoff/anotau.toml` of 2026-12-21 on this tree. bias, infol, apcore, trim and outbuf are simulated from their extracted layouts (C only, Magic), and the lumped coil from its schematic in the bench fixture, with the three estimated wire loads of `circuit/anotau.spice` between the cells, which the drawn macro will replace. The sign-off's own table labels these runs "schematic", because the coil is a schematic cell. Each figure is taken after the best trim code, the code whose f0 lies nearest 28 GHz. The corners are the four locked ones and the two passive crossings (slow transistors with fast passives, fast transistors with slow passives), which are corners of the configuration too.

| Row | Limit | Typical | Worst corner | Netlist |
|---|---|---|---|---|
| Delay Q, Q_D | at least 1.0 | 1.83 | 1.40 (slow) | extracted cells |
| f0 | 26.5 to 29.5 GHz | 28.04 GHz | 27.82 GHz (slow) to 28.36 GHz (fast transistors, slow passives) | extracted cells |
| Trim code chosen | 1 to 6 (project row) | 3 | 1 (fast transistors, slow passives) to 6 (slow transistors, fast passives) | extracted cells |
| Delay dtau | at least 23 ps | 41.5 ps | 32.1 ps (slow) | extracted cells |
| Ripple 20 to 36 GHz | at most 2.5 dB | 0.76 dB | 1.94 dB (slow transistors, fast passives) | extracted cells |
| Yield at 1.35 V, 85 C | at least 45 of 50 | 50 of 50 | 50 of 50 (slow and fast too) | extracted cells, 50 fixed-seed mismatch samples |
| Output noise | at most 3 nV/rtHz | 1.64 nV/rtHz | typical only | extracted cells |
| Input P1dB at 28 GHz | at least -14 dBm | | -5.4 dBm (slow, measured, gain down 7.0 dB at +4 dBm) | extracted cells |
| Supply power | at most 22 mW | 14.6 mW | typical only | extracted cells |
| Largest HBT Vce at 1.65 V | at most 1.5 V | 1.26 V (85 C) | 1.32 V (slow transistors, fast passives, 85 C) | extracted cells |
| Output ringing after ramp and spike | at most 1 mV | 0.039 mV | 0.063 mV (fast transistors, slow passives) | extracted cells |
| Bias line ringing | at most 1 mV | 0.0003 mV | 0.0003 mV | extracted cells |
| Verilog-A model group-delay peak against the transistors | at most 10 % | 0.05 % | 0.76 % (fast) | model against extracted cells |
| Model's own f0 | 26.5 to 29.5 GHz | 28.02 GHz | 27.70 (slow) to 28.33 GHz (fast transistors, slow passives) | model |
| Model's own Q_D | at least 1.0 | 1.82 | 1.39 (slow) | model |
| f0 with the trim pins open, less f0 at code 0 | at most 0.05 GHz | 0.0001 GHz | 0.00014 GHz (slow transistors, fast passives) | extracted cells |

The untrimmed f0 (code 3) is 28.04 GHz at typical, 28.38 GHz at slow, 27.86 GHz at slow_cold, 28.60 GHz at fast, 29.59 GHz with slow transistors and fast passives, and 27.06 GHz with fast transistors and slow passives. At every corner the best code lies between 1 and 6, so each end of the bank keeps a code to spare. Drawing the input follower added 10.5 fF to its output, which raised f0 at slow by 0.27 GHz and moved the best code there from 3 to 4, so Q_D at slow fell from 1.51 to 1.40 (doc/design_notes.rst).

The stretch rows are both missed. dtau reaches 35 ps everywhere but at slow (32.1 ps). The ripple is above 1.5 dB at slow (1.93 dB), slow_cold (1.52 dB) and at the two passive crossings (1.94 and 1.55 dB). The optimization record (doc/optimization.rst) says why no point of the search met both.

The plot shows abs(T) and the group delay at the typical corner for trim codes 0, 3 and 7, from the same run, on the extracted cells. `make plots` draws it again from the last sign-off run with `doc/plot_response.py`.

![Response at the typical corner](doc/response_typical.png)

The configuration also holds the project's own rows at every corner: the fit's rms error on the 1 nH feed and on a stiff rail (at most 0.2 dB and 2 degrees, worst 0.18 dB at fast on the stiff rail), the trim steps (0.2 to 1.0 GHz, monotonic, 0.38 to 0.75 GHz here), the best trim code (1 to 6), the iref pin's headroom (at least 0.15 V, worst 0.95 V), the intrinsic Vce of both follower sinks (at least 0.2 V, worst 0.32 V, from the sinks bench, which finds the sinks by their nets in the extracted netlist) and f0, dtau, Q_D and ripple again on the stiff rail. The trim bank's two unmet budget rows are listed in `signoff/pending`, which CI prints, with the hard macro, which is not drawn yet.

The datasheet, `doc/datasheet.rst`, gives every row with its minimum, typical and maximum over the corners, the f0 of every trim code at every corner, the Verilog-A model and how to use it, the changes from the SiGe original and application notes. Its tables and plots are generated from the last sign-off run by `make datasheet RUN="..."`.

## Drawn cells

The five active cells are drawn by one short klayout.db script each (`layout/`), from the kit's PCells with the sizes read from the cell's SPICE file, so new values need no edit of a script. `make layout` writes them to `build/gds/`. Each has its own configuration of kind analog at the typical, slow and fast corners, with zero DRC errors and an LVS match required, an area row and one electrical row on the block alone. Figures are from `signoff run signoff/CELL.toml` of 2026-12-21 on this tree, on the extracted cell. The coil stays outside, and the hard macro that joins the five cells is not drawn yet.

| Cell | Area (limit) | Row on the block alone | Typical | Worst corner |
|---|---|---|---|---|
| bias | 2124 um2 (2500 um2) | iref pin at 200 uA, vt loaded by copies of the sink taps, 0.306 to 0.459 V | 0.382 V | 0.372 V (slow) to 0.419 V (fast) |
| infol | 4202 um2 (4500 um2) | real part of the output impedance at 28 GHz, 16.5 to 40 ohm | 26.7 ohm | 19.4 ohm (fast) to 34.8 ohm (slow) |
| apcore | 11419 um2 (12500 um2) | flat gain K at 5 GHz, 0.29 to 0.44 | 0.367 | 0.341 (slow) |
| trim | 1312 um2 (1500 um2) | added tank loss at code 7, at most 3 ohm | 9.88 ohm, unmet | 14.7 ohm (slow) |
| trim | | stray capacitance to vss at code 0, at most 10 fF | 18.5 fF, unmet | 19.5 fF (slow) |
| outbuf | 2041 um2 (2500 um2) | gain at 28 GHz into the load copy, at least -2 dB | -0.80 dB | -1.12 dB (slow) |

The trim bank's two rows hold the plan's budgets, which the bank widened for the passive crossings cannot meet with the sg13_lv_nmos switch. The switch alone was characterised (`make switch`, doc/switch.rst), and the design notes derive from it the least loss and stray that any bank of this switch can reach with the range the crossings need: both budgets are out of reach at slow. Four attempts are recorded in doc/trim_attempts/, and each row names them as out of reach in `signoff/trim.toml`, so `signoff run signoff/trim.toml` ends SIGNOFF OPEN with both rows printed as unmet.

Emitter returns use via arrays, and the scripts' comments give the vss drop by hand, via cuts counted: 0.65 mV from each infol sink's emitter to the cell's vss pin at 2 mA, and 0.19 mV from Qr's emitter at 0.2 mA.

| bias | infol | apcore |
|---|---|---|
| ![bias](doc/layout_bias.png) | ![infol](doc/layout_infol.png) | ![apcore](doc/layout_apcore.png) |

| trim | outbuf |
|---|---|
| ![trim](doc/layout_trim.png) | ![outbuf](doc/layout_outbuf.png) |

`doc/plot_layout.py` draws the pictures from the GDS of `make layout`.

## Getting started

You need the machine's `signoff` command, ngspice, OpenVAF, KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

On a fresh machine these two commands do all the set-up. The first draws the five cells and simulates the whole channel at the typical corner on their extracted layouts (trim search, fit and noise), and the second runs the tests of the measurement code:

```
make channel
make test
```

`bash .ci/run` is what CI runs: the tests, the layouts, then `signoff run` on every configuration in `signoff/`, then the pending list. It takes about 22 minutes on 8 cores (21 min 27 s for the run of 2026-12-21).

To run one bench at one corner while you work, give the bench and the corner:

```
make stability CORNER=slow
```

The benches are `ac`, `p1db`, `model`, `power`, `sinks`, `vce` and `stability`, and the corners are `typical`, `slow`, `slow_cold`, `fast`, `slow_fast_passives` and `fast_slow_passives`.

Five long runs stay outside CI, and their results are recorded in `doc/`:

| Command | What it does | Record |
|---|---|---|
| `make optimize` | Nelder-Mead search of C1, C2, L, R1, R2 and the bank's size on the extracted core, both feeds, six corners | doc/optimization.rst |
| `make optimize-schematic` | the same search on the schematic of every block | doc/optimization.rst |
| `make crossings` | the ac, power and stability benches at the six crossings | doc/crossings.rst |
| `make pulses` | frequency-coded tone bursts through the Verilog-A model, one section and a cascade of four, and a short record on the extracted transistors at typical | doc/pulses.rst |
| `make switch` | one sg13_lv_nmos trim switch alone at typical, slow and fast: on-resistance and off capacitance at 28 GHz | doc/switch.rst |

## Files

| Path | Contents |
|---|---|
| circuit/ | one block a file: bias, infol, apcore, coil, trim, outbuf, and the channel anotau (ports la and lb for the coil) |
| layout/ | the klayout.db scripts of bias, infol, apcore, trim and outbuf, and the PCell loader and drawing helpers they share |
| model/ | the Verilog-A model of one section, compiled by OpenVAF in each run's folder |
| benches/ | ngspice decks, the fixture they share (with the coil and its leads), the ac, p1db, model and sinks commands, each drawn cell's own bench and the trim switch bench |
| anotau/ | the all-pass fit, ripple, group delay, noise average, trim-code selection, tone amplitude, compression point and the netlist search that finds the sinks |
| scripts/ | the optimizer, the crossing runs with their configuration, the pulse records and the trim switch's configuration |
| tests/ | pytest tests of that code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet with its table and plot generators, the design review table, the design notes, the optimization, crossing, pulse and switch records, the trim bank's attempt records and the plot scripts |

The planted faults are a swap of trim0 and trim1 at the channel level, which fails the trim-step row, the coil typed at 900 pH instead of its value, which fails the model's own f0 row, and C1's bottom plate drawn onto vss in apcore's layout script, which fails apcore's LVS.

The measurement code uses numpy, scipy and scikit-rf, pinned in `requirements.txt`.
