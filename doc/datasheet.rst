anotau datasheet
================

anotau is a second-order all-pass delay section centred on 28 GHz, built as a hard macro in IHP SG13G2 for the frequency-to-time stages of a mm-wave front end. It passes the band from 20 to 36 GHz at nearly flat amplitude and delays each frequency by a different amount: the group delay peaks at f0 and falls off on both sides, so a tone burst leaves the section later the nearer its carrier lies to f0. The peak-to-nominal delay dtau sets the delay Q, Q_D = dtau w0 / 4. A 3-bit trim code on static pins moves f0 in steps of about 0.5 GHz, so you can bring every die and corner back to 28 GHz.

The core is the Rubin-Even single-transistor all-pass network of the SiGe original (A Millimeter-Wave Second-Order All-Pass Delay Network in BiCMOS, Section II): one npn13G2 whose base and collector are bridged by a series LC tank, with emitter degeneration R1 and gain capacitor C2, collector load R2 and rail decoupling C3. The tank coil is a lumped element outside the drawn core. Emitter followers buffer the input and the output. Every stage is AC-coupled through a MIM capacitor and has its own base bias, so no two signal Vbe stack on the 1.35 V rail.

Block diagram
-------------

::

                   vdd (1.35 to 1.65 V), to each stage through railf's own RC
                    |
    in --+--------+ | +--------------------+       +--------+
    50   | infol  |-Cc1->  apcore  Q1       |-core->| outbuf |--> out
    ohm  | follow |   la  R1||C2  R2  C3   |       | follow |    (next section)
         +--------+   |               |    +--------+
            |        coil (641 pH)   C1       |
            |         |               |       |
            |         lb --- trim bank --- core
            |              trim0..2 (static, 1.2 V logic)
            +--------------- vt <- bias <- iref (200 uA) ----+

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Block
     - Drawn
     - Contents
   * - bias
     - yes
     - npn13G2 reference with an sg13_lv_pmos beta helper, fed from the iref pin. Its output vt reaches each stage's base through a series rppd and a local MIM.
   * - infol
     - yes
     - Input coupling MIM, base bias, emitter follower with a 180 ohm base stopper, npn13G2 sink.
   * - apcore
     - yes
     - The all-pass core: Q1 (Nx 2, 2.3 mA), R1 with C2, R2 with its own 10 ohm feed, C1 from lb to the collector, C3 with its damping rppd, Cc1, base bias from a Vbe plus I R1 replica.
   * - coil
     - no
     - 641 pH with a Q of 8 at 28 GHz and 27 C, loss rising 3800 ppm/K.
   * - trim
     - yes
     - Three binary bits of MIM, sg13_lv_nmos switch and MIM across the tank. Switch nodes and gates are held at vss through rppd.
   * - outbuf
     - yes
     - Output coupling MIM, base bias, emitter follower and sink.
   * - railf
     - yes
     - Supply filters: R2's top fed through 23 ohm and 3.0 pF ahead of apcore's own RC, and each follower through 6.5 ohm with its own MIM (3.8 pF input, 2.4 pF output).

Ports and operating conditions
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Use and DC level at typical (1.5 V, 27 C)
   * - vdd, vss
     - supply
     - 1.35 to 1.65 V. The macro draws 9.7 mA at typical.
   * - in
     - input
     - Signal from a 50 ohm source. The pin is AC-coupled, so any source DC level can be used.
   * - out
     - output
     - Emitter follower output, 0.59 V DC. It drives the next section's input or a load of the same kind (the benches load it with a copy of the input follower).
   * - iref
     - input
     - 200 uA reference current into the pin. The pin sits at vt less the helper's Vsg, 0.38 V at typical, so at least 0.95 V is left for your current source at every corner. The current must flow whenever vdd is up.
   * - trim0, trim1, trim2
     - input
     - Static trim code from a 1.2 V logic supply (1.08 to 1.32 V), trim0 the LSB. Each pin is held at vss through an rppd pull-down and draws about 24 uA when driven high through 1 kohm.
   * - la, lb
     - tank
     - Pads of the tank coil on TopMetal2, which you place outside the macro: 641 pH with a Q of 8 at 28 GHz between la and lb. la is Q1's base, at 1.15 V DC, and lb sits at the same level through the coil, so the coil must carry no other DC path. The benches count 3 fF of lead on each pad.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.35 V
     - 1.5 V
     - 1.65 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Reference current into iref
     -
     - 200 uA
     -
   * - Trim logic supply
     - 1.08 V
     - 1.2 V
     - 1.32 V

The supply range is set by the npn13G2's breakdown (BVCEO of 1.4 V minimum). At 1.65 V the largest Vce of any HBT, with a 28 GHz tone at -14 dBm, is 1.27 V.

Performance
-----------

The tables below are generated from the sign-off run, and every figure is marked with what made it. "extracted" means the whole hard macro simulated from its extracted layout (capacitance only, Magic), the drawn wiring between its cells included, with the coil from its schematic in the bench fixture. "model" means the Verilog-A model of the section, fitted to that extracted macro at the same corner. Every figure of the section is taken after the best trim code, the code whose f0 lies nearest 28 GHz, with a 0.5 ohm and 1 nH supply feed, a 50 ohm source and the load copy on the output. The corners are typical (tt, 1.5 V, 27 C), slow (ss, 1.35 V, 85 C, resistors, capacitors and HBTs at their worst case), slow_cold (slow at -20 C), fast (ff, 1.65 V, -20 C, best case), and two passive crossings, slow_fast_passives (slow transistors with best-case resistors and capacitors) and fast_slow_passives (the reverse).

.. include:: datasheet_tables.rst

Response
~~~~~~~~

.. image:: datasheet_response.png
   :alt: abs(T) and group delay at typical, slow and fast, extracted macro

After the trim the group delay peaks between 26 and 27.5 GHz, a little below f0, because the section's Q is low and the bridge's zero and pole Q differ slightly. The slow corner has the lowest Q_D and the broadest peak. Among other causes, the coil's loss rises by 22 % from 27 to 85 C there.

Trim
~~~~

.. image:: datasheet_trim.png
   :alt: f0 against trim code at the six corners, extracted macro

Compression and noise
~~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet_p1db.png
   :alt: output against available input power at 28 GHz, slow corner, extracted macro

.. image:: datasheet_noise.png
   :alt: output noise density at typical, extracted macro

Behavioural model
-----------------

The Verilog-A model (``model/anotau.va``, module ``anotau_section``) describes one section by its transfer function:

::

    T(s) = K A(s) D(s) / (1 + s/wp)
    A(s) = (s^2 - s w0/Qz + w0^2) / (s^2 + s w0/Qp + w0^2)      Qz = Q_D + dq,  Qp = Q_D - dq
    D(s) = (1 - s tau0/2 + (s tau0)^2/12) / (1 + s tau0/2 + (s tau0)^2/12)

A(s) is the bridge, with the split dq between zero and pole Q that the fit finds. wp is the roll-off pole of the followers and wiring. D(s) is a second-order Pade all-pass that carries the flat delay tau0 of the two followers and the coupling networks, about 7.3 ps at typical and 9.1 ps at slow. One roll-off pole adds at most 1/(2 w), 2.8 ps at 28 GHz, so the flat delay cannot be folded into wp or Q_D without distorting them. Over 20 to 36 GHz the Pade stage's delay is within 0.1 % of the exact tau0 at these values.

Every state is an internal node written with ``ddt``, and the output is an ideal voltage source. Its input draws no current, so sections cascade by connecting one instance's output to the next one's input. The model holds from 20 to 36 GHz. Note that it passes DC with gain K, where the macro is AC-coupled, and that it has no noise, compression or supply dependence.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Unit
     - Meaning
   * - k
     - 1
     - gain at f0, negative because the bridge inverts. About -0.25 (-12.0 dB) at typical.
   * - f0
     - Hz
     - centre frequency
   * - qd
     - 1
     - delay Q, (Qz + Qp)/2
   * - dq
     - 1
     - half the difference Qz - Qp
   * - fp
     - Hz
     - roll-off pole
   * - tau0
     - s
     - flat delay, at least 0

Compile it with OpenVAF and load it before the analysis, as the model bench does in its own run folder:

::

    openvaf model/anotau.va -o anotau.osdi

    .model section anotau_section k=-0.2593 f0=28.04e9 qd=1.830 dq=-0.036 fp=70.78e9 tau0=7.34e-12
    Nsection in out 0 section
    .control
    pre_osdi anotau.osdi
    ...

The model bench (``signoff sim signoff/anotau.toml model --corner CORNER``) runs the transistor trim search at the corner, fits K, f0, Q_D, dq, fp and tau0 at the best code, simulates the compiled model in .ac with those values and compares the group-delay peaks over 20 to 36 GHz. The model's own f0 and Q_D come from a fit of its response, and stand in rows of their own, so a slip in the circuit that moves the section also moves a figure of the model. The model bench's figures at each corner are in the tables above.

.. image:: datasheet_model.png
   :alt: group delay of the Verilog-A model against the extracted macro at typical and slow

The model also carries long records of frequency-coded pulses through one section and a cascade of four (``make pulses``, outside CI). In the run of 2026-12-21 at typical, made before infol and bias were drawn, 2000 Gaussian tone bursts with carriers from 20 to 36 GHz arrived within 0.54 ps of the model's group delay at their carrier through one section, and within 2.1 ps through four. The 24 GHz pulses arrived 8.1 ps after the 32 GHz pulses through one section and 31.9 ps after them through four. Five pulses through the extracted transistors at typical arrived within 0.34 ps of the model's pulses from 20 to 32 GHz and 0.81 ps later at 36 GHz, where the fitted model's group delay lies 0.8 ps below the transistors'. The pulse record (doc/pulses.rst) gives the settings and every figure.

Layout
------

The macro is 218.46 by 173.49 um (37901 um2). One klayout.db script places the six drawn cells as instances and joins them with straight metal, and the macro passes DRC, LVS against circuit/anotau.spice and the lef check of its abstract in its own sign-off configuration (``signoff run signoff/macro.toml`` of 2026-12-24, SIGNOFF PASS). Each cell also passes DRC and LVS in its own configuration. ``make layout`` writes the GDS to build/gds/anotau.gds and the LEF to build/lef/anotau.lef.

.. image:: layout_anotau.png
   :alt: anotau hard macro, leaves as named frames, with the macro's wiring and pins

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 26 24

   * - Pin
     - Edge
     - Metal
     - Place (um from the lower left corner)
     - DC level at typical
   * - in
     - left
     - TopMetal2, 2 um wide
     - y = 160.56
     - none inside the macro, AC-coupled
   * - out
     - right
     - TopMetal2, 2 um wide
     - y = 160.56, level with in
     - 0.58 V
   * - la
     - top
     - TopMetal2, 4 um pad
     - x = 83.06
     - 1.15 V, Q1's base
   * - lb
     - top
     - TopMetal2, 4 um pad
     - x = 99.06
     - 1.15 V through the coil
   * - iref
     - top
     - Metal3, 0.4 um
     - x = 1.60
     - 0.38 V
   * - trim2, trim1, trim0
     - top
     - Metal3, 0.4 um
     - x = 61.06, 69.06, 77.06
     - static logic, 0 V when open
   * - vdd
     - bottom
     - TopMetal1 rail, 6 um, the whole width
     - y = 0 to 6
     - 1.35 to 1.65 V
   * - vss
     - bottom
     - TopMetal1 rail, 6 um, the whole width
     - y = 7.64 to 13.64
     - 0 V

Integrating the macro
~~~~~~~~~~~~~~~~~~~~~

Place the coil outside the macro and land its two ends on the la and lb pads at the top edge, 16 um apart. The figures assume 30 um of TopMetal2 lead from each pad to the coil, 3 fF each, which the benches add in their fixture. A longer lead lowers f0 by about 0.3 GHz a femtofarad on lb, which the trim takes up within its spare codes.

Two macros placed side by side join out to in by abutment, because both pins lie on TopMetal2 at the same height. Nothing else meets the left and right edges, and the pads, iref and the trim pins all leave from the top edge.

The rails run along the whole bottom edge, and their pins cover their whole length. Tie vss to your ground grid along the rail, as the vss drop figures assume. Inside the macro every cell's vss and the substrate are one net. Qr returns to the input follower's sink strap on a line of its own, so the follower sinks' current mirrors see 0.52 mV (input) and 0.12 mV (output) of vss drop against the reference, by the hand figure in layout/anotau.py.

The xschem symbol circuit/anotau.sym has the subcircuit's pins in their order. It has no schematic of its own, so xschem writes an empty ``.subckt anotau`` beside the instance. Delete it from your netlist and include circuit/anotau.spice with the leaves' files.

The drawn cells:

.. list-table::
   :header-rows: 0

   * - .. image:: layout_bias.png
          :alt: bias reference layout
     - .. image:: layout_infol.png
          :alt: input follower layout
     - .. image:: layout_apcore.png
          :alt: apcore layout
   * - .. image:: layout_trim.png
          :alt: trim bank layout
     - .. image:: layout_outbuf.png
          :alt: output follower layout
     - .. image:: layout_railf.png
          :alt: supply filter layout

Changes from the SiGe original
------------------------------

The SiGe original (A Millimeter-Wave Second-Order All-Pass Delay Network in BiCMOS) is a single section in a 130 nm SiGe BiCMOS process, with transmission-line inductors and no tuning (its Sections II and IV). anotau keeps its core and its layout-focused optimization, and changes the following.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Change
     - Reason
     - Effect on the figures
   * - Supply 1.35 to 1.65 V, set by breakdown
     - The npn13G2's BVCEO is 1.4 V minimum, and every HBT's Vce must stay under 1.5 V at 1.65 V with a signal present. Each stage is AC-coupled with its own base bias, so no two Vbe stack on the low rail.
     - Vce is at most 1.27 V at 1.65 V. The followers and the separate biasing add current, so the supply power is 14.6 mW at typical, against 9.3 mW for the original (its Table I). The low rail limits Q1's swing, but the input P1dB is still -5.8 dBm at slow.
   * - Lumped coils outside the drawn core
     - The original's tank inductors are transmission lines over deep trench, modelled from its kit's PCells (its Section II). Here the coil is a lumped 641 pH element with a Q of 8 at 28 GHz and pads on TopMetal2 at the core's edge, so the core can be drawn and extracted without an electromagnetic model.
     - The coil's loss is part of the tank, so Q_D is lower than the original's 3.6: 1.97 at typical and 1.62 at slow. The coil is not extracted. A coil that differs from 641 pH moves f0 by half its relative error, which the trim can take only within what the corners leave of its range.
   * - A 3-bit trim bank across the tank
     - rppd spreads by plus or minus 10 % and MIM by plus or minus 10 % between corners. The original measured its f0 6.23 GHz away from simulation, blamed on resistor tolerance and unmodelled parasitics (its Section III). Here the untrimmed f0 spreads from 26.9 to 29.2 GHz over the corners.
     - With the best code f0 lies within 27.7 to 28.2 GHz at every corner. The bank adds about 10 ohm of tank loss and 18 fF of stray capacitance, which lower Q_D and which miss the bank's own budgets (see below).
   * - Input and output followers
     - The section must drive the next section directly and be driven from a 50 ohm source.
     - The followers add the flat delay tau0 of about 7.3 ps and a roll-off pole near 68 GHz, and the section's gain is K of about -0.26.

Equalizing amplifier
--------------------

The eqamp (``circuit/eqamp.spice``) follows a section in the four-section chain and restores its loss. It is an AC-coupled common-emitter stage: a 1 pF input MIM, Q1 (npn13G2, six emitters) at 4.15 mA, and a load that is a parallel tank, the 400 pH coil of ``circuit/eqcoil.spice`` (Q of 8 at 28 GHz) on the lc and lt pads with 500 ohm across it inside the cell. An 8 ohm rppd joins the collector to lc. The load top lt has its own 55 ohm and 0.8 pF, which take Q1's DC drop. The base is biased through 500 ohm from a replica, Qr with 1.44 kohm and 150 kohm in its base, which repeats Q1's Vbe plus its 60 ohm emitter drop from the 200 uA fed into iref and holds the current at the hot corners.

The 3-bit gain code acts on two separate factors. Bits 0 and 1 short the 6 and 12.2 ohm of a series chain that a 2.3 pF MIM hangs on the emitter, with 200 um sg13_lv_nmos switches whose sources sit at 0 V. Bit 2 turns off a 7.3 um sg13_lv_pmos that shunts the load through 0.2 pF and 90 ohm, its source and n-well on lt, so that an open pin leaves the shunt on. Open pins read as code 0, the lowest gain, and code 7 is the highest. The code moves no DC. The cell is drawn by ``layout/eqamp.py`` at the macro's height, 32.92 by 173.49 um (5712 um2), with in and out on TopMetal2 at the macro's pin height, so that a macro, an eqamp and the next macro abut.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Use
   * - in
     - left, TopMetal2 at y = 160.56
     - from the section's out, AC-coupled
   * - out
     - right, TopMetal2 at y = 160.56
     - to the next section's in
   * - lc, lt
     - top, 4 um TopMetal2 pads at x = 30.33 and 5.00
     - the coil, its collector end on lc
   * - iref
     - top, Metal3 at x = 0.80
     - 200 uA into the pin, which sits at 1.10 to 1.15 V
   * - g0, g1, g2
     - top, Metal3 at x = 9.63, 13.07 and 16.51
     - static gain code from the 1.2 V domain, 0 when open
   * - vdd, vss
     - bottom, the macro's rails
     - 4.15 mA at typical

The gain at 28 GHz from a 25 ohm source into the load copy, and the gate figure (code 7 driven by a copy of the section's output follower), on the extracted eqamp (eqamp sign-off run of 2026-12-21, ``signoff run signoff/eqamp.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 7
     - Change from 20 to 36 GHz at code 7
     - Gate, code 7
     - Idle Vbc
     - Supply current
   * - typical
     - 11.26 dB
     - 16.49 dB
     - +0.61 dB
     - 16.58 dB
     - -0.096 V
     - 4.16 mA
   * - slow
     - 10.14 dB
     - 13.78 dB
     - -0.69 dB
     - 13.87 dB
     - +0.055 V
     - 4.03 mA
   * - slow_cold
     - 11.41 dB
     - 15.90 dB
     - -0.17 dB
     - 16.02 dB
     - +0.078 V
     - 3.74 mA
   * - fast
     - 11.62 dB
     - 18.43 dB
     - +1.83 dB
     - 18.50 dB
     - -0.273 V
     - 4.15 mA

The pair is one section followed by its eqamp on the 1 nH feed, the load copy on the eqamp's output, the section driven by a copy of the eqamp at the same gain code. Its bench (``benches/pair.py``) picks the trim code from the section's own ratio at gain code 4, as the section's bench does, then the gain code whose pair gain at 28 GHz lies nearest 0 dB. The figures are from the chain's sign-off run of 2026-12-24 (``signoff run signoff/chain.toml``, extracted macro and eqamp):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain code
     - Pair gain at 28 GHz
     - Gain over the codes
     - Ripple 20 to 36 GHz
     - Section in the pair
   * - typical
     - 2
     - 6
     - -0.25 dB
     - -3.21 to +0.52 dB
     - 5.63 dB
     - -15.55 dB
   * - slow
     - 3
     - 7
     - -4.62 dB
     - -7.07 to -4.62 dB
     - 6.31 dB
     - -18.28 dB
   * - fast
     - 3
     - 1
     - +0.12 dB
     - -0.57 to +4.83 dB
     - 3.80 dB
     - -12.27 dB

.. image:: datasheet_pair.png
   :alt: pair gain at the eight gain codes at typical and slow, with the section's own ratio

The pair's gain row (within 0.75 dB of 0 dB) is met at typical and fast and missed at slow, where the top code lacks about 4 dB. Its ripple row (1.2 dB) is missed at every corner, because the drawn tank peaks near 27 GHz in the band. The eqamp's largest Vce at 1.65 V is 1.30 V, and after a supply ramp and an input spike at code 7 the pair's output moves by 0.035 mV at typical, 0.307 mV at slow and 0.052 mV at fast in the late window. Note that the gain steps are not monotonic at slow and typical between codes 3 and 4, where the emitter bits open and the load shunt turns off at once. The design notes give the eqamp's input impedance against the section's output (the sum stays capacitive from 2 to 60 GHz, with at least 4.9 ohm of resistance) and the pair at the passive crossings, and the project's pending list the attempts.

Application notes
-----------------

Biasing the iref pin
~~~~~~~~~~~~~~~~~~~~

Feed 200 uA into iref from vdd through a PMOS mirror or any current source that works down to 0.95 V of headroom. The pin sits near 0.4 V (0.37 to 0.42 V over the corners). The stages' bias is derived from this current, so its accuracy sets the section's currents. Keep the 200 uA flowing whenever vdd is up, and power the section down by its supply, not by its reference. Without iref the stages carry almost no current, so Q1's collector rises to vdd and its Vce exceeds 1.5 V at a 1.65 V supply.

Driving the trim pins
~~~~~~~~~~~~~~~~~~~~~

Drive trim0 to trim2 from static 1.2 V logic. The benches drive each pin through 1 kohm with 100 ps edges. Each pin and each switch node is held at vss through an rppd, so an open pin reads as 0 and open pins give code 0, the highest f0. The ac bench records this at every corner: it drives the pins to code 7, cuts the drivers off through 1 Tohm and fits f0 again. The row open_pins in the tables holds that f0 to the code-0 f0 within 0.05 GHz.

Choosing the code
~~~~~~~~~~~~~~~~~

Each code step lowers f0 by 0.38 to 0.75 GHz. Code 3 is the untrimmed setting. Measure the section's transfer from 20 to 36 GHz once per die, fit the all-pass to it as the ac bench does, and choose the code whose fitted f0 lies nearest 28 GHz. Note that the group-delay peak lies 0.7 to 1.9 GHz below f0 over the corners (on the ac bench's 0.25 GHz steps), so it cannot stand in for f0. The tables give f0 for every code at every corner. At every corner the best code lies between 1 and 5, so each end of the bank keeps a code to spare for mismatch and the coil's tolerance.

Cascading sections
~~~~~~~~~~~~~~~~~~

Connect one section's out to the next section's in. Each section loses about 12.0 dB (K near -0.25), so a cascade of four loses about 48 dB and needs gain between sections in a real front end. The eqamp above is the gain this project provides, and at slow it restores only part of the loss. Note that the benches drive in from 50 ohm and load out with a follower copy. Driven from the previous section's follower, a section sees another source impedance, and this project has not simulated a cascade on transistors. Trim each section on its own, in place.

Host supply
~~~~~~~~~~~

The benches feed vdd through 0.5 ohm and 1 nH, as a bond wire and package would, and the section damps its own rail with C3 (8 pF) and a series rppd. The rows marked stiff repeat the ac figures with a 1 pH feed, so the section works with a low-impedance on-chip rail too. A supply ramp, a 10 % dip, an iref step and an input spike leave less than 0.1 mV of ringing at the output at every corner.

Each stage draws its supply through its own RC in the railf cell: R2's top through 23 ohm and 3.0 pF ahead of the core's own 10 ohm and 2.5 pF, and each follower through 6.5 ohm with 3.8 pF (input) or 2.4 pF (output). A signal on your rail reaches out at -35.7 dB or less from 20 to 36 GHz, and the section puts its own signal on the rail at -43.9 dB or less of its input, both on the 1 nH feed at the worst corner (fast) and the worst trim code. The filters drop 53 mV on R2's top and 27 and 16 mV on the followers at typical, all inside the macro, so the pins see none of it.

Open items
----------

The trim bank misses the architecture's budgets of 3 ohm of added tank loss at code 7 and 10 fF of stray capacitance at code 0 (9.9 ohm and 18.5 fF at typical, extracted cell). The sg13_lv_nmos switch's on-resistance and off capacitance set both figures against the tuning range the passive crossings need. Both rows stand unmet in the project's pending list, with their recorded attempts. The drawn macro adds 3.3 fF to lb and 6.5 fF to the collector net, against the plan's 2 and 5 fF, because the coil lead must cross the band that holds trim. C1 takes up the difference and every row is met, and the budget stands in the pending list. The stretch row on dtau (35 ps) is met at every corner. The stretch row on ripple (1.5 dB) is missed at slow (2.09 dB) and with slow transistors and fast passives (1.98 dB).

The eqamp misses its gate at slow and slow_cold (13.87 and 16.02 dB against 16.3 dB) and its 0.8 dB step row at every corner, and the pair misses its gain and code rows at slow and its ripple row at every corner, as given above. The eqamp also misses the plan's budgets for monotonic steps and for its tilt at slow. All stand in the pending list, each row with three recorded attempts.
