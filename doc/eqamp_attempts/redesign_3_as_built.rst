Coil eqamp, attempt 3: emitter chain and one load shunt, as built
=================================================================

Rows: as in attempt 1, and the eqamp's gate (code 7 at least 16.3 dB at slow, signoff/eqamp.toml).

The eqamp as built (circuit/eqamp.spice and circuit/eqcoil.spice): one stage with six emitters at 4.15 mA, the 400 pH coil across the load with 500 ohm beside it, 55 ohm to the load top, bits 0 and 1 shorting 6 and 12.2 ohm of a chain that 2.3 pF hangs on the emitter, and bit 2 a 7.3 um PMOS shunt behind 0.2 pF and 90 ohm. The figures are from the chain run and the eqamp run of 2026-12-21 (``signoff run signoff/chain.toml`` and ``signoff run signoff/eqamp.toml``, extracted macro and extracted eqamp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain code
     - Pair gain at 28 GHz
     - Steps
     - Ripple
     - Eqamp at code 7 in the pair
     - Gate bench
   * - typical
     - 2
     - 6
     - -0.25 dB
     - 0.03 to 0.88 dB
     - 5.63 dB
     - 16.4 dB
     - 16.6 dB
   * - slow
     - 3
     - 7
     - -4.62 dB
     - -0.17 to 0.61 dB
     - 6.31 dB
     - 13.7 dB
     - 13.9 dB
   * - fast
     - 3
     - 1
     - +0.12 dB
     - 0.48 to 1.17 dB
     - 3.80 dB
     - 18.3 dB
     - 18.5 dB

The gain and code rows are met at typical and fast and missed at slow, where the top code lacks about 4 dB. The pair's largest step stays under 1.5 dB. The ripple row is missed at every corner, because the tank peaks near 27 GHz and the section falls across the band. On its schematic, before the load top grew from 40 to 55 ohm for the Vce row, the eqamp with the 552 pH coil it was sized with gave -1.03 dB at slow, -0.12 dB at typical and +1.30 dB at fast, with 2.38 dB of ripple at typical (hand runs of ``benches/pair.py`` as in attempt 1), so the drawn cell's tank and input capacitance cost about 3.5 dB at slow (design notes, Extraction loaded the eqamp's tank).
