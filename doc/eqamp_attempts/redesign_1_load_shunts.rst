Coil eqamp, attempt 1: two load shunts and one emitter bit
==========================================================

Rows: pair gain at 28 GHz within -0.75 to +0.75 dB at the best gain code, pair ripple over 20 to 36 GHz at most 1.2 dB, best gain code between 1 and 6, and the pair's largest step at most 1.5 dB (signoff/chain.toml), and the eqamp's smallest step at least 0.8 dB (signoff/eqamp.toml).

The first coil eqamp kept one common-emitter stage (six emitters at about 4.1 mA) with the coil across the load and 600 ohm beside it, a 600 pH coil, and put bits 0 and 1 on the load: each a 0.2 pF MIM, an rppd (787 and 330 ohm) and a 30 um sg13_lv_pmos whose source sits on the load top, so that a low gate turns the shunt on. Bit 2 shorted 12 ohm in series with a 2 pF MIM on the emitter (``redesign_1_load_shunts.patch``, against circuit/eqamp.spice and circuit/eqcoil.spice as built).

The pair bench was run by hand, on the macro's extracted netlist from ``signoff sim signoff/chain.toml pair`` of commit 29fee14 (the macro is unchanged since) and on the schematic eqamp with its coil, in a copy of the tree that held the patched files::

    SIGNOFF_HEADER=<the corner's model lines> SIGNOFF_NETLIST=<a file that includes the macro's
    extracted netlist and the patched circuit/eqamp.spice> SIGNOFF_DIR=<a run folder> PDK_ROOT=/opt/pdk \
    .venv/bin/python benches/pair.py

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
     - 2
     - 1
     - -0.07 dB
     - -0.07 to 1.88 dB
     - 2.64 dB
     - 18.1 dB
   * - slow
     - 3
     - 6
     - -1.73 dB
     - -0.09 to 1.73 dB
     - 6.05 dB
     - 15.7 dB
   * - fast
     - 3
     - 0
     - +2.64 dB
     - -0.01 to 1.83 dB
     - 2.78 dB
     - 19.9 dB

The load shunts barely switched. An open 30 um PMOS still hangs about 26 fF behind its 787 ohm, which passes nearly the same current at 28 GHz as the shunt that is on, and the shunt's own capacitance retunes the tank, so bits 0 and 1 moved the gain by less than 0.5 dB and the code was not monotonic. The largest step (bit 2) broke the pair's 1.5 dB row at every corner, and the gain row was missed at slow and fast.
