Trim switch alone
=================

The trim bank switches its MIM units with one sg13_lv_nmos per bit at l = 0.13 um. Its on resistance and its off capacitance set both of the bank's budget rows, the added tank loss at code 7 and the stray capacitance at code 0, so the device is characterized here on its own, from the kit's models. These are schematic figures: junctions come from ad, as, pd and ps as the kit's PCell draws them, and no wiring is counted.

The testbench ``benches/switch.sp`` holds one device of 8 um total width as 1, 2 and 4 fingers, each once with its gate at vdig (on) and once at 0 (off). Drain and source sit at 0 V DC, as the bank's switch nodes do through their pull-downs, and the gate is fed through 20 kohm, as in the bank, so it floats at 28 GHz. The two-port is taken at 28 GHz with the drain driven and then the source. Ron is the real part of the series impedance, times the width. The off capacitances are the two shunts of the pi model to vss and its series branch, per um of width. With 2 and 4 fingers the drain is on the shared inner strips only and the source holds the two outer strips, so the drain has the smaller junction.

``make switch`` runs it at typical, slow and fast, the locked corners of the trim bank's configuration (vdig 1.2, 1.08 and 1.32 V), each as::

    signoff sim scripts/switch.toml switch --corner typical --samples 0 --out build/switch/typical

.. list-table:: Trim switch at 28 GHz, schematic, ``make switch`` of 2026-12-21
   :header-rows: 1

   * - Corner
     - Fingers
     - Ron W (ohm um)
     - C drain to vss (fF/um)
     - C source to vss (fF/um)
     - C drain to source (fF/um)
   * - typical
     - 1
     - 604
     - 0.439
     - 0.439
     - 0.282
   * - typical
     - 2
     - 630
     - 0.265
     - 0.443
     - 0.231
   * - typical
     - 4
     - 661
     - 0.269
     - 0.359
     - 0.206
   * - slow
     - 1
     - 827
     - 0.491
     - 0.491
     - 0.273
   * - slow
     - 2
     - 871
     - 0.292
     - 0.494
     - 0.223
   * - slow
     - 4
     - 924
     - 0.296
     - 0.398
     - 0.198
   * - fast
     - 1
     - 506
     - 0.397
     - 0.397
     - 0.291
   * - fast
     - 2
     - 523
     - 0.242
     - 0.400
     - 0.241
   * - fast
     - 4
     - 543
     - 0.246
     - 0.326
     - 0.216

Fingers share the inner strips, so the junction of the inner terminal falls by about 40 %, while the on resistance rises by 4 % at 2 fingers and 9 % at 4 fingers (2 um fingers), from the narrow-width effect. The product of Ron and the larger side's capacitance plus the series capacitance falls from 435 ohm fF at one finger to 373 ohm fF at four fingers (typical). Slow is the worst corner, with 37 % more Ron than typical. The bench also prints the shunt capacitance with the gate on (``cd_on_ff_um_ng*``), which equals the off value within 2 %.
