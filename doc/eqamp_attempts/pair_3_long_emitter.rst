Pair gain, attempt 3: a long-emitter transistor
===============================================

Rows: as in attempt 1.

Q1 was changed to an npn13G2l with two emitters 2.5 um long, whose RE is 5.9 ohm against 7.1 ohm for four npn13G2 emitters. The rest is the ladder of the first step attempt (step_1_switches_at_vss.rst): three series-RC branches with their switches at the vss end, a 138 ohm load and 40 ohm of degeneration (``pair_3_long_emitter.patch``). The pair bench was run as in attempt 1.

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
     - -2.64 dB
     - 1.02 to 1.38 dB
     - 2.34 dB
   * - slow
     - 3
     - 3
     - -6.85 dB
     - 0.75 to 1.24 dB
     - 4.60 dB
   * - fast
     - 3
     - 3
     - -0.19 dB
     - 1.09 to 1.45 dB
     - 0.87 dB

The lower RE buys 0.27 dB at typical against the same ladder with npn13G2 on the same netlist (-2.90 dB), and adds 0.08 dB of ripple. The gain, ripple and code rows are missed as in attempt 1, and the eqamp's step row would be missed at slow (0.75 dB in the pair). The landed design keeps npn13G2.
