Gain steps, attempt 3: switches at the emitter, as landed
=========================================================

Row: as in attempt 1.

The switches were moved to the emitter end of each branch, so an open branch hangs on its switch's Cds instead of its drain junction, and the junctions join the emitter's fixed capacitance. The code-3 branch takes two switches in series, one on each bit. On the schematic with the extracted load copy this raised the top code's gain by 1.7 dB at typical. With attempt 1's sizes the drawn cell gave a smallest step of 0.58 dB at slow. The MIMs, load and degeneration were then searched on the extracted cell as in attempt 2, within the sizes the layout script can draw (about 35 trials, stopped by hand), and the landed sizes came from it: bit 0 45 fF, bit 1 150 fF, code-3 branch 90 fF, bypass 11 fF, load 110 ohm, degeneration 31 ohm.

The landed cell's figures are those of the sign-off run (README, Drawn cells): the smallest step is missed at slow only.

Two checks on the schematic show where the steps go. With every switch replaced by an ideal 1 ohm resistor the slow steps are 1.33 dB and more, and with the gates driven at 1.35 V or 1.6 V instead of the slow corner's 1.08 V the smallest step rises only from 0.58 to 0.64 and 0.68 dB (``signoff sim signoff/eqamp.toml gain --corner slow --at vdig=1.35``). The switches' off capacitance, not their on-resistance, compresses the ladder, together with Q1's own emitter and base resistance, which weigh more at slow. A switch of smaller Ron Coff or fewer, larger steps at typical (above the pair's 1.5 dB) would be needed.
