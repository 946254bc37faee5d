Trim bank, attempt 3 of the loss row: switches at four times the width
======================================================================

Row: trim loss.

On the 2.15 um bank the switches were drawn at four times their width. At typical, on the schematic, the loss fell to 2.0 ohm, within the row, but the stray rose to 14.9 fF and the range shrank further, so the passive crossings could no longer keep a code to spare at each end of the bank. The on-resistance and the off capacitance of the switch trade against each other, so the loss row was met only by giving up the range. The attempt was not drawn.
