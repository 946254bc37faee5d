Coil eqamp, attempt 2: two stages
=================================

Rows: as in attempt 1.

A single stage at 4.1 mA reaches only about 15.5 dB at 28 GHz in the pair at slow, short of the 16.3 dB gate, so two common-emitter stages at about 2 mA each were tried within the same current. The first stage (three emitters) has a 150 ohm resistive load on its own 10 ohm and 0.5 pF top, with bits 0 and 1 as PMOS shunts across it, and the second (three emitters) the coil (600 pH) with 600 ohm across it and bit 2 as a PMOS shunt. Both bases come from one replica. The resistors and capacitors around the kit's transistors were ideal elements in this trial (``redesign_2_two_stages.patch``, which holds them as parameters).

The pair bench was run by hand as in attempt 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain code
     - Pair gain at 28 GHz
     - Steps
     - Ripple
     - Eqamp at code 7 in the pair
   * - typical
     - 3
     - 1
     - +9.09 dB
     - -0.11 to 1.53 dB
     - 2.45 dB
     - 23.7 dB
   * - slow
     - 3
     - 3
     - +2.75 dB
     - -0.10 to 1.19 dB
     - 3.65 dB
     - 19.2 dB
   * - fast
     - 3
     - 1
     - +14.50 dB
     - -0.12 to 1.76 dB
     - 2.25 dB
     - 27.9 dB

Two stages pass the gate easily (19.2 dB at slow), and the first stage's light Miller load cut the section's own fall at slow. But the gain at code 7 spans 12.3 dB from slow to fast in the pair, against the 10.5 dB that seven steps of 1.5 dB can cover, and the first stage's load is set by the second stage's Miller input (about 30 to 40 ohm at 28 GHz) rather than by its 150 ohm, so its two shunts did nothing. The range would have to grow by about 8 dB at fast with no step over 1.5 dB, which a 3-bit code cannot do. This attempt was not drawn.
