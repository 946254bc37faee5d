Pair gain, attempt 1: the first cut
===================================

Rows: pair gain at 28 GHz within -0.75 to +0.75 dB at the best gain code, pair ripple over 20 to 36 GHz at most 1.5 dB, and the best gain code 1 or 2 at typical (signoff/chain.toml).

The first cut had two code branches only, each a series RC with its switch at the vss end, bit 0 as 97 fF with 7.5 ohm and bit 1 as 199 fF with 5.1 ohm, a 125 ohm load, 42 ohm of degeneration and an 80 fF bypass MIM (``pair_1_first_cut.patch``, against circuit/eqamp.spice as landed). Its sizes came from a random search of the schematic eqamp in the block bench at typical, slow and fast, made while designing and not kept.

The pair bench was run by hand on the macro extracted in the anotau sign-off run of 2026-12-21 (commit 4d6f54e) and on the schematic eqamp, because the eqamp was not drawn yet::

    SIGNOFF_HEADER=<the corner's header> SIGNOFF_NETLIST=<a file that includes the sign-off run's
    cells.spice and the patched circuit/eqamp.spice> SIGNOFF_DIR=<a run folder> PDK_ROOT=/opt/pdk \
    .venv/bin/python benches/pair.py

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
     - -2.85 dB
     - 0.66 to 1.34 dB
     - 1.84 dB
   * - slow
     - 3
     - 3
     - -6.79 dB
     - 0.47 to 1.05 dB
     - 4.21 dB
   * - fast
     - 3
     - 3
     - -0.59 dB
     - 0.83 to 1.43 dB
     - 0.79 dB

The gain row is missed at typical and slow, the ripple row at typical and slow, and the top code is best at typical. The steps at slow are too small for the eqamp's own step row.
