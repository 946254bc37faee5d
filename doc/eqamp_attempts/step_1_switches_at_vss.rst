Gain steps, attempt 1: switches at the vss end
==============================================

Row: the smallest gain step between adjacent codes at 28 GHz, at least 0.8 dB, from a 25 ohm source into the load copy (signoff/eqamp.toml).

Each code branch was a MIM on the emitter, an rppd and an sg13_lv_nmos switch to vss, with bit 0 as 60 fF and 6.7 ohm, bit 1 as 180 fF and 5 ohm, and a third branch of 109 fF whose switch on bit 0 returned through bit 1's switch, so that it conducted at code 3 only. The load was 138 ohm, the degeneration 40 ohm with a 12 fF bypass MIM (``step_1_switches_at_vss.patch``, against circuit/eqamp.spice as landed). The sizes came from a random search of the schematic with the extracted load copy, in which the smallest step was 0.85 dB at slow.

``signoff run signoff/eqamp.toml`` on the drawn cell (2026-12-21) gave these steps, extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gains at codes 0 to 3
     - Smallest step
     - Largest step
   * - typical
     - 6.14, 7.16, 8.14, 9.03 dB
     - 0.89 dB
     - 1.02 dB
   * - slow
     - 4.97, 5.90, 6.69, 7.30 dB
     - 0.61 dB
     - 0.93 dB
   * - fast
     - 6.86, 7.85, 8.91, 10.01 dB
     - 1.00 dB
     - 1.10 dB

The switch nodes picked up 30 to 64 fF of wiring on top of the switches' junctions, so an open branch still passed part of its MIM's current, and the extraction took 0.25 dB off the top step at slow (0.86 dB on the schematic).
