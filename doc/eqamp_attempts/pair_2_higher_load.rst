Pair gain, attempt 2: a higher load and larger code branches
============================================================

Rows: as in attempt 1.

The load was raised to 150 ohm, the degeneration cut to 32 ohm and the code branches enlarged to 105 fF (bit 0) and 207 fF (bit 1), with a 38 fF bypass MIM (``pair_2_higher_load.patch``). This trades the output pole, now near 21 GHz, and the eqamp's tilt for gain at 28 GHz. The pair bench was run as in attempt 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain code
     - Pair gain at 28 GHz
     - Steps
     - Ripple
   * - typical
     - 3
     - 3
     - -2.50 dB
     - 0.74 to 1.37 dB
     - 2.44 dB
   * - slow
     - 3
     - 3
     - -6.68 dB
     - 0.57 to 1.24 dB
     - 4.68 dB
   * - fast
     - 3
     - 3
     - 0.01 dB
     - 0.86 to 1.31 dB
     - 0.91 dB

The pair gains 0.35 dB at typical and loses 0.6 dB of ripple to the steeper fall. The gain, ripple and code rows are missed as in attempt 1.
