Optimization record
===================

The section is tuned by ``scripts/optimize.py``, which moves C1, C2, L, R1 and R2 with scipy's Nelder-Mead search on the whole channel (bias, followers, core, coil and trim bank). Each point simulates the eight trim codes at six corners, typical, slow, slow_cold, fast and the two passive crossings (slow transistors with fast passives, fast transistors with slow passives), one ngspice thread each. The coil's series loss moves with L so that its Q stays 8 at 28 GHz, and the trim unit's area scales as 1/L with the tank capacitance, its switches with it. Values are rounded to drawable sizes (MIM sides and resistor lengths on the 5 nm grid) before they are simulated.

The search aims at a target, not at the largest delay. Its cost is, in this order of weight, the constraints (ripple at most 1.5 dB, fit error at most 0.2 dB, trim steps 0.2 to 1.0 GHz and monotonic, the input follower's peak emitter current at -14 dBm under 3.5 mA, 28 GHz between the f0 of codes 1 and 6 at every corner so that each end keeps a code to spare, and the untrimmed f0 at typical within 0.3 GHz of 28 GHz), then the shortfall of the worst dtau from 35 ps, then the worst ripple. Among points that meet every constraint and reach 35 ps, the one with the least ripple is taken. Where none does, the point of least cost is taken. The run is limited by its count of points, never by time.

The script prints the start and end values and each corner's figures, and it never writes the SPICE files. The end values are entered in ``circuit/`` by hand, with a comment that names the run.

Runs
----

Every figure in this section is from the optimizer's own deck (eight codes on the 1 nH feed, no noise), at the best trim code.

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
