Trim bank, attempt 1: the bank as drawn
=======================================

Rows: trim loss (at most 3 ohm added to the tank at code 7) and trim stray (at most 10 fF from a and from b to vss at code 0).

The bank was widened for the passive crossings before it was drawn: a 2.37 um unit MIM and single-finger sg13_lv_nmos switches of 3.4, 6.8 and 13.61 um. On the extracted bank (``signoff run signoff/trim.toml``, 2026-12-21) it adds 9.88 ohm at typical, 14.74 ohm at slow and 7.31 ohm at fast, and its stray is 18.47, 19.50 and 17.54 fF. On the schematic the stray is 11.9 fF at typical, so the rest is switch-node wiring. Both rows are missed at every corner.
