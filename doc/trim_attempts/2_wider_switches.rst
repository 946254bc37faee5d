Trim bank, attempt 2: switches at twice the width
=================================================

Rows: trim loss and trim stray.

On the bank of optimization run 2 (2.12 um unit, 9.52 ohm of added loss and 11.86 fF of stray on the schematic), the three switches were drawn at twice their width. At typical, on the schematic, the loss fell to 4.67 ohm and the stray rose to 16.2 fF. The code-0 capacitance rose from 8.2 to 11.6 fF and the LSB fell from 2.0 to 1.7 fF, which shrinks the range that the passive crossings need. Both rows stay missed, the stray further than before.
