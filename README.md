# anotau

anotau is a 28 GHz second-order all-pass delay section in IHP SG13G2, built as a hard macro for the frequency-to-time stages of a mm-wave front end. Its core is the Rubin-Even single-transistor all-pass network, as used in the SiGe original (A Millimeter-Wave Second-Order All-Pass Delay Network in BiCMOS, Section II): one npn13G2 whose base and collector are bridged by a series LC tank, with emitter degeneration R1 and gain capacitor C2, collector load R2 and rail decoupling C3. A 3-bit MIM bank across the tank capacitor trims f0. Emitter followers buffer the input and the output, and every stage is AC-coupled with its own base bias, so no two signal Vbe stack.

```
                 vdd (1.35 to 1.65 V)
                  |
  in --+--------+ | +--------------------+       +--------+
  50   | infol  |-Cc1->  apcore  Q1       |-core->| outbuf |--> out
  ohm  | follow |   la  R1||C2  R2  C3   |       | follow |    (next section)
       +--------+   |               |    +--------+
          |        coil (700 pH)   C1       |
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

## Results

Every figure below comes from the transistor-level schematic (no layout is extracted yet) in the sign-off run `signoff run signoff/anotau.toml` of 2026-12-20 on this tree. Each figure is taken after the best trim code, the code whose f0 lies nearest 28 GHz.

| Row | Limit | Typical | Slow | Worst corner |
|---|---|---|---|---|
| Delay Q, Q_D | at least 1.0 | 1.78 | 1.44 | 1.44 (slow) |
| f0 | 26.5 to 29.5 GHz | 27.82 GHz | 27.89 GHz | 27.80 GHz (slow_cold) |
| Trim code chosen | | 3 | 3 | 2 (slow_cold), 4 (fast) |
| f0 untrimmed (code 3) | reported | 27.82 GHz | 27.89 GHz | 27.44 to 28.56 GHz |
| Delay dtau | at least 23 ps | 40.7 ps | 33.0 ps | 33.0 ps (slow) |
| Ripple 20 to 36 GHz | at most 2.5 dB | 0.50 dB | 1.37 dB | 1.37 dB (slow) |
| Yield at 1.35 V, 85 C | at least 45 of 50 | 50 of 50 | 50 of 50 | 50 of 50 (fast too) |
| Output noise | at most 3 nV/rtHz | 1.80 nV/rtHz | | typical only |
| Input P1dB at 28 GHz | at least -14 dBm | | above -6 dBm | slow only |
| Supply power | at most 22 mW | 15.1 mW | | typical only |
| Largest HBT Vce at 1.65 V | at most 1.5 V | 1.23 V | 1.23 V | 1.24 V (fast, 85 C) |
| Output ringing after ramp and spike | at most 1 mV | 0.051 mV | 0.072 mV | 0.072 mV (slow) |
| Bias line ringing | at most 1 mV | 0.0003 mV | 0.0003 mV | 0.0003 mV |
| Verilog-A model group-delay peak | within 10 % | | | not built yet |

The stretch rows are dtau of at least 35 ps, missed at the slow corner (33.0 ps), and ripple of at most 1.5 dB, met at every corner. The p1db bench steps the tone up to -6 dBm, and at the slow corner the gain had dropped by only 0.67 dB there, so the figure is printed as -6 dBm, a lower bound.

The plot shows abs(T) and the group delay at the typical corner for trim codes 0, 3 and 7, from the same run. `make plots` draws it again from the last sign-off run with `doc/plot_response.py`.

![Response at the typical corner](doc/response_typical.png)

The configuration also holds the project's own rows at every corner: the fit's rms error (at most 0.2 dB and 2 degrees), the trim steps (0.2 to 1.0 GHz, monotonic), the iref pin's headroom (at least 0.15 V below vdd), the intrinsic Vce of both follower sinks (at least 0.2 V) and f0, dtau, Q_D and ripple again on a stiff host rail. What is not built yet is listed in `signoff/pending`, which CI prints.

## Getting started

You need the machine's `signoff` command, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is at best `SIGNOFF OPEN`.

On a fresh machine these two commands do all the set-up. The first simulates the whole channel at the typical corner (trim search, fit and noise), and the second runs the tests of the measurement code:

```
make channel
make test
```

`bash .ci/run` is what CI runs: the tests, then `signoff run` on every configuration in `signoff/`, then the pending list. It takes about 5 minutes on 8 cores.

To run one bench at one corner while you work, give the bench and the corner:

```
make stability CORNER=slow
```

The benches are `ac`, `p1db`, `power`, `vce` and `stability`, and the corners are `typical`, `slow`, `slow_cold` and `fast`.

## Files

| Path | Contents |
|---|---|
| circuit/ | one block a file: bias, infol, apcore, coil, trim, outbuf, and the channel anotau |
| benches/ | ngspice decks, the fixture they share, and the ac and p1db commands |
| anotau/ | the all-pass fit, ripple, group delay, noise average and trim-code selection |
| tests/ | pytest tests of that code, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |

The measurement code uses numpy, scipy and scikit-rf, pinned in `requirements.txt`.
