Trim bank, attempt 3 of the stray row: switch-node pull-downs in rhigh
======================================================================

Row: trim stray.

On the bank of optimization run 2, the six switch-node pull-downs were drawn in rhigh instead of rppd, which gives the same resistance in a far smaller body. At typical, on the schematic, the stray fell to 9.29 fF, within the row by 0.7 fF, which the switch-node wiring of the drawn bank (about 4 fF in the extraction of attempt 1) would use up. The specification asks for rppd resistors, so the attempt was not drawn.
