Gain steps, attempt 2: sizes searched on the extracted cell
===========================================================

Row: as in attempt 1.

The three branch MIMs, the bypass MIM, the load and the degeneration of attempt 1 were searched at random with the layout drawn again and extracted for every trial, about 45 trials before the search was stopped by hand, each judged by the gain bench at typical, slow and fast (``signoff sim signoff/eqamp.toml gain --corner CORNER`` in a scratch copy of the project, search script not kept). The replica resistor followed the degeneration, so Q1 stayed at 4.0 to 4.2 mA at typical.

The best trial (bit 0 53 fF, bit 1 169 fF, code-3 branch 144 fF, bypass 8 fF, load 149 ohm, degeneration 44 ohm) gave steps of 0.98 to 1.05 dB at typical, 0.66 to 0.96 dB at slow and 1.04 to 1.33 dB at fast, extracted. No trial brought the smallest step at slow above 0.67 dB. Larger branch MIMs raised every code together, because the open switches' junction and wiring capacitance passes a share of each branch at every code.
