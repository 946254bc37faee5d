Optimization record
===================

The section is tuned by ``scripts/optimize.py``, which moves C1, C2, L, R1 and R2 with scipy's Nelder-Mead search on the whole channel (bias, followers, core, coil and trim bank). Each point simulates the eight trim codes at six corners, typical, slow, slow_cold, fast and the two passive crossings (slow transistors with fast passives, fast transistors with slow passives), one ngspice thread each. The coil's series loss moves with L so that its Q stays 8 at 28 GHz, and the trim unit's area scales as 1/L with the tank capacitance, its switches with it. Values are rounded to drawable sizes (MIM sides and resistor lengths on the 5 nm grid) before they are simulated.

The search aims at a target, not at the largest delay. Its cost is, in this order of weight, the constraints (ripple at most 1.5 dB, fit error at most 0.18 dB, 0.02 dB under its row for the shift of a redraw, both on the 1 nH feed and, with ``--stiff``, on a stiff rail, trim steps 0.2 to 1.0 GHz and monotonic, the input follower's peak emitter current at -14 dBm under 3.5 mA, 28 GHz between the f0 of codes 1 and 6 at every corner so that each end keeps a code to spare, and the untrimmed f0 at typical within 0.3 GHz of 28 GHz), then the shortfall of the worst dtau from 35 ps, then the worst ripple. Among points that meet every constraint and reach 35 ps, the one with the least ripple is taken. Where none does, the point of least cost is taken. The run is limited by its count of points, never by time.

The script prints the start and end values and each corner's figures, and it never writes the SPICE files. The end values are entered in ``circuit/`` by hand, with a comment that names the run.

The optimizer is not run on the drawn macro. Its extraction is flat, so the leaf values that the search edits would not reach the netlist it simulates, and the script stops with a message unless you give ``--schematic``. The ``make optimize`` target that ran the extracted search (runs 3 and 5) is gone, and the records below stand as they were made. A run with ``--schematic`` (``make optimize-schematic``) now simulates the macro's schematic, which carries no inter-cell wiring at all: the three wire estimates that runs 1 and 2 saw are gone from ``circuit/anotau.spice``, and the drawn macro's wiring exists only in its extraction. After the records were made, C1 was cut from 3.285 to 3.02 um to re-centre f0 on the drawn macro (design notes, Drawn macro lowered f0).

Runs
----

Every figure in this section is from the optimizer's own deck (eight codes on the 1 nH feed, and on a stiff rail with ``--stiff``, no noise), at the best trim code. Runs 1 to 4 held the fit error at 0.2 dB and did not look at the stiff rail.

Run 1, schematic, stopped
~~~~~~~~~~~~~~~~~~~~~~~~~

``make optimize-schematic EVALUATIONS=150``, on the schematic of every block, started from the widened bank (2.15 um unit, switches of 2.8, 5.6 and 11.2 um) with C1 of 3.55 um.

The run was stopped after 104 points. The estimated wire loads on la and lb in ``circuit/anotau.spice`` were cut from 8 fF to 3 fF while it ran, and the optimizer read the channel netlist from the tree at every point, so the points after the edit saw another circuit (worst dtau fell from 32.7 to 27.7 ps at the same values). Up to then the best point had a worst dtau of 32.7 ps with 1.50 dB of ripple. The optimizer now copies the channel netlist and the fixture once at its start. No value from this run was used.

Run 2, schematic
~~~~~~~~~~~~~~~~

``make optimize-schematic EVALUATIONS=150``, on the schematic of every block, with the reduced lead estimates. Nelder-Mead stopped on its own tolerance after 138 points.

.. list-table::
   :header-rows: 1

   * - Value
     - Start
     - End
   * - C1 side
     - 3.55 um
     - 4.045 um
   * - C2 side
     - 1.70 um
     - 1.76 um
   * - L (coil loss)
     - 700 pH (15.39 ohm)
     - 720.9 pH (15.85 ohm)
   * - R1 length (8 um wide)
     - 2.80 um
     - 2.925 um
   * - R2 length (8 um wide)
     - 1.45 um
     - 1.35 um
   * - Trim unit (switches)
     - 2.15 um (2.8, 5.6, 11.2 um)
     - 2.12 um (2.72, 5.44, 10.89 um)

.. list-table:: End point, schematic
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - Code
     - dtau (ps)
     - Ripple (dB)
     - Fit error (dB)
     - Steps (GHz)
   * - typical
     - 27.90
     - 3
     - 38.37
     - 0.79
     - 0.049
     - 0.44 to 0.73
   * - slow
     - 27.97
     - 3
     - 31.38
     - 1.71
     - 0.036
     - 0.41 to 0.67
   * - slow_cold
     - 27.99
     - 2
     - 34.55
     - 1.26
     - 0.032
     - 0.43 to 0.71
   * - fast
     - 27.94
     - 4
     - 44.36
     - 0.42
     - 0.028
     - 0.45 to 0.76
   * - slow transistors, fast passives
     - 27.98
     - 6
     - 35.94
     - 1.81
     - 0.101
     - 0.41 to 0.69
   * - fast transistors, slow passives
     - 28.01
     - 1
     - 40.36
     - 1.11
     - 0.096
     - 0.46 to 0.72

None of the 138 points had 1.5 dB of ripple or less at every corner, so the point of least cost was taken. At every point the worst ripple was at the slow-transistor crossing and the worst dtau at the slow corner. Points with more delay had more ripple: the point with the most (42.9 ps worst, at 796 pH) had 3.65 dB. At that crossing the best code is 6, near the top of the bank, where the bank adds the most loss to the tank (about 9.6 ohm at code 7 by the trim bank's own bench), and that loss moves the all-pass balance away from the one set at the middle codes. The peak emitter current (1.7 mA at most) and the trim steps never bound. The run's values were entered in ``circuit/`` and drawn.

Run 3, extracted core, stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/optimize.py --bank --step 0.1 --evaluations 200`` (what ``make optimize`` ran then), on the extracted apcore, trim and outbuf as drawn with the run 2 values, and with the bank's size as a sixth value (its unit area a ratio of the 1/L scaling, the switches with it). The first extraction had moved f0 at code 3 from 27.9 to 25.7 GHz at typical and shrunk the trim steps to 0.32 to 0.52 GHz, so the first points missed the centring constraint by 2 GHz.

The run was stopped by hand after 45 points. The search had raised f0 by cutting L to about 600 pH rather than C1, and its best point (601 pH, C1 3.99 um) had a worst dtau of 26.5 ps with 1.94 dB of ripple and a fit error of 0.26 dB. A scan of four points by hand showed that C1 cut to 3.035 um alone brings code 3 back to 28.2 GHz at typical with 52 ps of dtau, so C1 was set to 3.035 um, the core was drawn again, and the search was started afresh from there.

Run 4, extracted core
~~~~~~~~~~~~~~~~~~~~~

``scripts/optimize.py --bank --step 0.1 --evaluations 250``, on the extracted core redrawn with C1 of 3.035 um and the bank's size as a sixth value. Nelder-Mead stopped on its own tolerance after 180 points.

.. list-table::
   :header-rows: 1

   * - Value
     - Start
     - End
   * - C1 side
     - 3.035 um
     - 3.12 um
   * - C2 side
     - 1.76 um
     - 1.625 um
   * - L (coil loss)
     - 720.9 pH (15.85 ohm)
     - 678.1 pH (14.91 ohm)
   * - R1 length (8 um wide)
     - 2.925 um
     - 3.405 um
   * - R2 length (8 um wide)
     - 1.35 um
     - 1.175 um
   * - Bank ratio, trim unit (switches)
     - 1.0, 2.12 um (2.72, 5.44, 10.89 um)
     - 1.105, 2.30 um (3.2, 6.4, 12.82 um)

.. list-table:: End point, extracted core before the redraw
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - Code
     - dtau (ps)
     - Ripple (dB)
     - Fit error (dB)
     - Steps (GHz)
   * - typical
     - 28.02
     - 3
     - 44.66
     - 0.57
     - 0.043
     - 0.46 to 0.79
   * - slow
     - 28.10
     - 3
     - 36.64
     - 1.65
     - 0.065
     - 0.42 to 0.73
   * - slow_cold
     - 28.29
     - 2
     - 41.01
     - 1.27
     - 0.053
     - 0.45 to 0.77
   * - fast
     - 28.03
     - 4
     - 51.46
     - 0.79
     - 0.145
     - 0.46 to 0.79
   * - slow transistors, fast passives
     - 27.86
     - 6
     - 40.58
     - 1.68
     - 0.077
     - 0.43 to 0.71
   * - fast transistors, slow passives
     - 27.74
     - 2
     - 46.54
     - 1.67
     - 0.199
     - 0.50 to 0.78

Every corner now reaches 35 ps, but no point had 1.5 dB of ripple or less at every corner (the least was 1.68 dB), so the point of least cost was taken. The values were entered and the three cells drawn again. The full ac bench on the redrawn core then missed the project's fit-error row on the stiff host rail, which the search had not held: 0.214 dB at fast and 0.226 dB at the fast-transistor crossing, against 0.2 dB, with 0.199 dB on the 1 nH feed there. The search now holds ripple and fit error on both feeds (``--stiff``) and keeps the fit error 0.02 dB under its row for the shift of a redraw.

Run 5, extracted core, both feeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make optimize``, which runs ``scripts/optimize.py --bank --stiff --step 0.05 --evaluations 200``, on the extracted core redrawn with the run 4 values. The run used its whole count of 200 points. These are the values now in ``circuit/``.

.. list-table::
   :header-rows: 1

   * - Value
     - Start
     - End
   * - C1 side
     - 3.12 um
     - 3.285 um
   * - C2 side
     - 1.625 um
     - 1.54 um
   * - L (coil loss)
     - 678.1 pH (14.91 ohm)
     - 640.6 pH (14.09 ohm)
   * - R1 length (8 um wide)
     - 3.405 um
     - 3.315 um
   * - R2 length (8 um wide)
     - 1.175 um
     - 1.185 um
   * - Bank ratio, trim unit (switches)
     - 1.0, 2.30 um (3.2, 6.4, 12.82 um)
     - 1.005, 2.37 um (3.4, 6.8, 13.61 um)

.. list-table:: End point, extracted core before the redraw, worst of the two feeds
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - Code
     - dtau (ps)
     - Ripple (dB)
     - Fit error (dB)
     - Steps (GHz)
   * - typical
     - 28.00
     - 3
     - 41.87
     - 0.68
     - 0.047
     - 0.45 to 0.75
   * - slow
     - 28.20
     - 3
     - 34.13
     - 1.74
     - 0.059
     - 0.40 to 0.68
   * - slow_cold
     - 27.72
     - 3
     - 36.85
     - 1.47
     - 0.050
     - 0.43 to 0.73
   * - fast
     - 28.00
     - 4
     - 48.47
     - 1.00
     - 0.180
     - 0.45 to 0.76
   * - slow transistors, fast passives
     - 27.96
     - 6
     - 37.88
     - 1.70
     - 0.076
     - 0.41 to 0.67
   * - fast transistors, slow passives
     - 27.65
     - 2
     - 43.79
     - 1.73
     - 0.180
     - 0.48 to 0.76

No point reached 35 ps at every corner with 1.5 dB of ripple, so the point of least cost was taken. Holding the fit error on the stiff rail at 0.18 dB at the two fast corners cost delay: the search lowered L from 678 to 641 pH, and the worst dtau (slow) fell from 36.6 to 34.1 ps while the worst ripple stayed near 1.7 dB. The peak emitter current (1.80 mA at most) and the trim steps never bound.

After the redraw, the sign-off run of ``signoff/anotau.toml`` on the extracted core gives a worst dtau of 34.3 ps (slow), a worst ripple of 1.75 dB (slow) and a worst fit error of 0.18 dB (fast, stiff rail), and every binding row is met at every corner. The stability bench at this point rings at most 0.064 mV at the output and 0.0003 mV on the bias line, at every corner. The README gives the whole table.

Why 35 ps and 1.5 dB were not met together
------------------------------------------
In run 2 the worst dtau was at the slow corner and the worst ripple at the slow-transistor crossing at every one of the 138 points, and the point with the most delay (42.9 ps worst, at 796 pH) had 3.65 dB of ripple. Runs 4 and 5 on the extracted core ended the same way, with the ripple near 1.7 dB at slow and at both passive crossings. At the slow-transistor crossing the best code is 6, near the top of the bank, where the bank's own loss (about 10 ohm at code 7, see the trim bank's rows in the pending list) is largest and most likely moves the all-pass balance away from the one set at the middle codes. How much of the slow corner's ripple comes from the followers' roll-off was not separated. Both stretch rows stay unmet, with their best figures in the README.
