Crossings
=========

The sign-off corners move process, passives, supply and temperature together. The crossings below move them apart, as far as the specification's ranges allow, and each block's shortest bench is run there once, outside CI: the ac and power benches for the channel (figures and headroom rows) and the stability bench for the bias line. ``make crossings`` runs ``scripts/crossings.py``, which calls ``signoff sim`` on ``scripts/crossings.toml`` (the channel's configuration with two more corners, typical transistors against each passive corner), eight runs at a time. Every run simulates the extracted apcore, trim and outbuf with bias, infol and coil from their schematics, with the values of optimization run 5. The figures are at the best trim code. The run recorded here was made on 2026-12-20 with the three cells drawn from the values now in ``circuit/``.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Corner and settings
   * - Slow and cold
     - slow_cold: ss, hbt, res and cap wcs, 1.35 V, -20 C
   * - Fast and hot at low supply
     - fast (ff, hbt, res and cap bcs) at 1.35 V and 85 C (``--at temp=85 --at vdd=1.35``)
   * - Slow transistors, fast passives
     - slow_fast_passives: ss, hbt wcs, res and cap bcs, 1.35 V, 85 C
   * - Fast transistors, slow passives
     - fast_slow_passives: ff, hbt bcs, res and cap wcs, 1.65 V, -20 C
   * - Typical transistors, fast passives
     - typical_fast_passives: tt, res and cap bcs, 1.5 V, 27 C
   * - Typical transistors, slow passives
     - typical_slow_passives: tt, res and cap wcs, 1.5 V, 27 C

.. list-table:: ac bench, extracted core
   :header-rows: 1

   * - Crossing
     - f0 (GHz)
     - Code
     - f0 at code 3 (GHz)
     - dtau (ps)
     - Q_D
     - Ripple, 1 nH and stiff (dB)
     - Fit error, 1 nH and stiff (dB)
     - Steps (GHz)
     - Noise (nV/rtHz)
   * - Slow and cold
     - 28.20
     - 2
     - 27.63
     - 38.63
     - 1.71
     - 1.47, 1.45
     - 0.045, 0.051
     - 0.43 to 0.71
     - 1.71
   * - Fast and hot at low supply
     - 28.03
     - 4
     - 28.67
     - 45.14
     - 1.99
     - 0.88, 0.81
     - 0.055, 0.054
     - 0.45 to 0.73
     - 1.63
   * - Slow transistors, fast passives
     - 27.89
     - 6
     - 29.45
     - 38.10
     - 1.67
     - 1.69, 1.68
     - 0.074, 0.057
     - 0.41 to 0.65
     - 1.81
   * - Fast transistors, slow passives
     - 28.27
     - 1
     - 26.97
     - 46.50
     - 2.06
     - 1.71, 1.74
     - 0.155, 0.180
     - 0.48 to 0.75
     - 1.52
   * - Typical transistors, fast passives
     - 28.16
     - 4
     - 28.79
     - 44.59
     - 1.97
     - 0.73, 0.59
     - 0.064, 0.045
     - 0.44 to 0.71
     - 1.63
   * - Typical transistors, slow passives
     - 27.75
     - 2
     - 27.15
     - 39.95
     - 1.74
     - 0.98, 0.96
     - 0.045, 0.053
     - 0.44 to 0.75
     - 1.72

.. list-table:: power and stability benches, extracted core
   :header-rows: 1

   * - Crossing
     - Power (mW)
     - iref pin (V)
     - Sink intrinsic Vce, input and output (V)
     - Qr Vce (V)
     - Output ringing (mV)
     - Bias ringing (mV)
   * - Slow and cold
     - 12.30
     - 0.391
     - 0.322, 0.354
     - 0.361
     - 0.041
     - 0.0003
   * - Fast and hot at low supply
     - 12.81
     - 0.405
     - 0.470, 0.492
     - 0.383
     - 0.026
     - 0.0003
   * - Slow transistors, fast passives
     - 12.40
     - 0.352
     - 0.350, 0.398
     - 0.322
     - 0.025
     - 0.0002
   * - Fast transistors, slow passives
     - 16.93
     - 0.434
     - 0.700, 0.715
     - 0.411
     - 0.064
     - 0.0003
   * - Typical transistors, fast passives
     - 14.60
     - 0.377
     - 0.543, 0.569
     - 0.350
     - 0.028
     - 0.0003
   * - Typical transistors, slow passives
     - 14.61
     - 0.390
     - 0.533, 0.562
     - 0.364
     - 0.054
     - 0.0003

Every binding row of the channel's configuration is met at every crossing, and no block stopped working. The stretch ripple of 1.5 dB is missed at the two passive crossings (1.69 and 1.71 dB on the 1 nH feed), as it is at the slow corner. At every crossing the best code lies between 1 and 6, so each end of the bank keeps a code to spare.

Two earlier runs of the same command did not count. In the first, the power bench probed the output sinks by their schematic names, which the extracted output follower does not keep, so it stopped with an ngspice error at every crossing (the script then printed those runs as met, and now counts a run whose figure line carries an error as failed). The fast-and-hot runs also stopped, because ``--at`` takes one setting at a time. Both were mended before the run above.

The two passive crossings, which the landed schematic needed the ends of the bank for, are corners of ``signoff/anotau.toml``, so every row of the sign-off holds them in CI. The other crossings missed no row, so they stay outside CI.
