Pulse records
=============

In a frequency-to-time front end each section delays a narrow-band pulse by its group delay at the pulse's carrier, so a chain of sections turns frequency into arrival time. The pulse records check this in the time domain. Thousands of tone bursts are sent through the Verilog-A section model, alone and as a chain of four, and a few through the channel on its extracted transistors. Each pulse's arrival delay is compared with the group delay that the same circuit shows in its own .ac run.

Running the records
-------------------

You start the records with::

    make pulses

The target runs ``scripts/pulses.py --out build/pulses`` and copies its output to ``build/pulses.log``. The run of 2026-12-21 took 10 minutes 12 seconds, with one ngspice thread at a time. The script works in three folders under ``build/pulses`` and writes the plot ``doc/pulses.png``.

#. ``model_typical``. The model bench is run with ``signoff sim signoff/anotau.toml model --corner typical --samples 0``. It runs the trim search on the extracted core, fits the all-pass at the best code and prints the model's parameters, which the script reads from the bench's ``command.log``. The same folder holds the kit's corner header and the cell netlists, which the transistor record includes.
#. ``model``. ``model/anotau.va`` is compiled there with OpenVAF and loaded with ``pre_osdi``. One ngspice run first writes the .ac response of one section (10 to 50 GHz, 801 points, so every carrier lies on the grid) and then simulates the long record through one section and through a chain of four.
#. ``transistors``. One ngspice run on the channel at typical, with the trim code of the model bench, writes the channel's .ac response and then simulates the short record.

The script prints its progress and every figure below. It exits non-zero when a simulation, a parse or a check fails. The Makefile runs its recipes with ``pipefail``, so ``make`` fails with the script even though its output passes through ``tee``. A complete run ends with the line ``pulses: done``.

Records
-------

Every pulse is a cosine burst with a Gaussian envelope, centred on its own slot. The envelope's sigma of 120 ps gives a spectral sigma of 1.33 GHz, narrow against the group-delay peak, which is about 14 GHz wide at half height. The slots are 1.5 ns apart, and no pulse keeps more than 1e-6 of its peak power at the edges of its measurement window, even after four sections. The records are fed from a text file through an XSPICE ``filesource``, and the transient's output is written as a binary raw file on a 1 ps grid.

.. list-table:: Record settings
   :header-rows: 1

   * - Setting
     - Model record
     - Transistor record
   * - Pulses
     - 2000 (``--pulses``)
     - 5
   * - Carriers
     - 20 to 36 GHz every 2 GHz, drawn by numpy's ``default_rng`` with seed 1 (``--seed``), 201 to 248 pulses each
     - 20, 24, 28, 32 and 36 GHz, in that order
   * - Amplitude
     - 0.1 V peak at the model's input
     - -24 dBm available from the 50 ohm source (39.9 mV open-circuit peak)
   * - First slot
     - at 0 ns
     - after 20 ns, for the bias to settle
   * - Length
     - 3000.5 ns, 3 000 501 input samples 1 ps apart
     - 28.0 ns
   * - Simulator settings
     - maximum step 0.25 ps, one thread
     - maximum step 0.25 ps, one thread, gear, reltol 1e-4

The maximum step of 0.25 ps gives 111 steps in one period at 36 GHz. In the trial run at 0.5 ps (see Earlier runs) the integration's own phase error moved the delays by up to 0.1 ps a section in the model and 0.3 ps in the extracted transistors, which use gear.

The transistor record's level is 10 dB below the -14 dBm compression row. The fixture's trim drivers ramp in 100 ps from the start of the transient, so the first pulse waits 20 ns. The script fails the run when v(out) moves by more than 1e-3 of the smallest output pulse over the 2 ns before it.

Arrival time
~~~~~~~~~~~~

Each pulse's arrival time is the centroid of its squared envelope. The signal in a window of plus and minus 600 ps around the expected arrival is stripped of its mean, demodulated at the known carrier and smoothed with a Gaussian of 20 ps sigma, which removes the image at twice the carrier. The delay is the arrival at the output less the arrival at the input (v(in), after the source resistor for the transistors).

Note that this centroid is exactly the group delay averaged over the power spectrum of the pulse as it leaves the circuit. Where the group-delay curve bends, a pulse of finite bandwidth therefore arrives earlier or later than the group delay at its carrier. Near the peak it arrives early, on the flanks late. The script prints both comparisons. The error against the group delay at the carrier is the figure the front end sees. The error against the pulse-weighted group delay, computed from the same .ac response, is what remains of the simulation itself. The pulse energy gain is compared with the .ac response in the same way, and a run fails when the two differ by more than 0.1 dB. For the transistors this is also the check that the channel is linear at the record's level.

Results
-------

Every figure in this section is from the ``make pulses`` run of 2026-12-21, started at 00:49 UTC, at the typical corner. The model parameters were fitted by the model bench on the channel with apcore, trim and outbuf extracted and bias, infol and the coil from their schematics (the sign-off labels such runs "schematic"). The model bench chose code 3 and fitted K = -0.26556, f0 = 27.907 GHz, Q_D = 1.8445, a split of -0.0552, fp = 70.97 GHz and a flat delay of 6.471 ps. The transistor record runs on the same mixed netlist, called the extracted transistors below.

Model
~~~~~

.. list-table:: Model record, 2000 pulses
   :header-rows: 1

   * - Figure
     - One section
     - Four sections
   * - Largest error against the group delay at the carrier
     - 0.535 ps
     - 2.142 ps
   * - rms error against the group delay at the carrier
     - 0.282 ps
     - 1.243 ps
   * - Largest error against the pulse-weighted group delay
     - 0.025 ps
     - 0.099 ps
   * - rms error against the pulse-weighted group delay
     - 0.015 ps
     - 0.060 ps
   * - Separation, mean delay at 24 GHz less mean delay at 32 GHz
     - +8.125 ps
     - +31.895 ps
   * - The same separation from the group delay
     - +8.461 ps
     - +33.843 ps
   * - Pulse energy gain against the .ac response
     - within 0.019 dB
     - within 0.021 dB

.. list-table:: Model record, mean delay per carrier
   :header-rows: 1

   * - Carrier (GHz)
     - Pulses
     - One section (ps)
     - Group delay (ps)
     - Four sections (ps)
     - Four times the group delay (ps)
   * - 20
     - 201
     - 32.840
     - 32.676
     - 131.409
     - 130.705
   * - 22
     - 230
     - 39.311
     - 39.239
     - 157.359
     - 156.955
   * - 24
     - 217
     - 45.941
     - 46.151
     - 183.855
     - 184.602
   * - 26
     - 229
     - 50.239
     - 50.774
     - 200.955
     - 203.097
   * - 28
     - 209
     - 49.777
     - 50.276
     - 199.280
     - 201.104
   * - 30
     - 214
     - 44.770
     - 44.912
     - 179.632
     - 179.649
   * - 32
     - 209
     - 37.816
     - 37.690
     - 151.960
     - 150.760
   * - 34
     - 243
     - 31.242
     - 31.044
     - 125.564
     - 124.176
   * - 36
     - 248
     - 25.963
     - 25.787
     - 104.284
     - 103.147

Pulses of one carrier arrived with the same delay to within 0.1 fs over the whole 3 us record, so the model neither drifts nor accumulates error over a long record. The errors against the group delay at the carrier are the pulse's bandwidth acting on the curve's bend, since the errors against the pulse-weighted group delay are about 20 times smaller. The four-section errors are not simply four times the one-section errors. The section's gain falls by about 0.08 dB per GHz above 30 GHz, and after four sections this slope shifts the pulse's spectrum towards lower frequencies, where the delay is longer. Above the peak the four-section pulses therefore arrive later than four single sections would suggest (1.20 ps against 4 times 0.13 ps at 32 GHz). The 24 to 32 GHz separation that the pulses show is 4 % (one section) and 6 % (four sections) smaller than the group delay predicts.

Extracted transistors
~~~~~~~~~~~~~~~~~~~~~

Over the 2 ns before the first pulse, v(out) moved by 0.20 uV, 2.3e-5 of the smallest output pulse (8.9 mV peak), so the channel had settled. The pulse energy gain was within 0.017 dB of the channel's .ac response at every carrier, so the channel is linear at -24 dBm.

.. list-table:: Transistor record, one pulse per carrier
   :header-rows: 1

   * - Carrier (GHz)
     - Pulse delay (ps)
     - Transistor group delay (ps)
     - Model group delay (ps)
     - Model pulse delay, one section (ps)
     - Transistors less model pulse (ps)
   * - 20
     - 32.505
     - 32.344
     - 32.676
     - 32.840
     - -0.336
   * - 24
     - 46.126
     - 46.382
     - 46.151
     - 45.941
     - +0.186
   * - 28
     - 49.741
     - 50.185
     - 50.276
     - 49.777
     - -0.036
   * - 32
     - 37.927
     - 37.805
     - 37.690
     - 37.816
     - +0.111
   * - 36
     - 26.768
     - 26.587
     - 25.787
     - 25.963
     - +0.806

Against their own group delay the transistor pulses are off by at most 0.444 ps (rms 0.259 ps), and against the pulse-weighted group delay by at most 0.052 ps (rms 0.026 ps). Their 24 to 32 GHz separation is +8.200 ps, where the group delay gives +8.577 ps. The model's pulses follow the transistors' within 0.34 ps from 20 to 32 GHz. At 36 GHz the model arrives 0.81 ps early, because the fitted model's group delay there lies 0.80 ps below the transistors'.

.. figure:: pulses.png

   Arrival delay against carrier at the typical corner, from the run of 2026-12-21. The curves are the group delays of the model's and the extracted transistors' .ac runs. The points are the mean pulse delays of the model (one section, and four sections divided by four) and the extracted transistors' pulse delays. The lower panel gives each point less its own group delay at the carrier, per section.

Not covered
-----------

* Only the typical corner was run, with no mismatch sample. The model's parameters at other corners come from the model bench at that corner, and no record was made there.
* The transistor record holds five pulses through one channel. No long record and no chain of extracted channels was simulated, because one channel's transient of 28 ns already takes about 4 minutes.
* Linearity was checked at -24 dBm only, through the energy gain. No level sweep was made.
* Every burst has cosine phase at its centre, and the records hold no noise.
* The records are not a sign-off row and are not run in CI.

Earlier runs
------------

Three trial runs of 60 pulses were made on 2026-12-21 before the run above, all at typical. The first stopped at the overlap check, which then took the largest power within 160 ps of the window's edges rather than the power at the edges. It reported 2.2e-6 of the peak for a pulse that had no neighbour in its window. The check now reads the edge samples. The second, with that check mended, used a maximum step of 0.5 ps. Its model and transistor records gave the integration errors quoted under Records, so the step was halved. The third, at 0.25 ps, gave the same mean delay per carrier as the run above, to the printed 0.001 ps.
