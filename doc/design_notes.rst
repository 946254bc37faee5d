Design notes
============

Each note is a failure met while the channel was built, with its cause and the fix in the circuit or bench. Figures are from the schematic at the typical corner unless a note says otherwise. They came from the ac bench (``signoff sim signoff/anotau.toml ac``) or from sweeps of the same deck over one element, made while designing and not kept.

NMOS beta helper leaves no room on the iref pin
-----------------------------------------------
An sg13_lv_nmos helper puts iref at Vbe + Vgs. At slow_cold its Vgs with the source 0.6 V above the substrate was 0.60 V, so iref would need about 1.5 V on a 1.35 V supply. A first PMOS follower (10 um by 0.5 um at 100 uA) had 0.72 V of Vsg and drove Qr into saturation at 0.1 V. The helper is now an 80 um by 0.3 um PMOS at about 75 uA, with its n-well tied to its source. Its Vsg is 0.43 V at typical, and iref sits at 0.37 to 0.42 V at every corner.

Operating point lost with an ideal reference
--------------------------------------------
The load copy's bias was fed from an ideal 200 uA source. Before its mirror conducts, that source drives the open node to any voltage, and the operating point failed with NaN in an HBT's self-heating. The fixture now feeds both references through sg13_lv_pmos mirrors from their supplies, which also gives the reference a real compliance.

Gain capacitor tilted the response
----------------------------------
With C2 at 60 fF the emitter degeneration fell away inside the band, and abs(T) rose by 7 dB from 24 to 50 GHz, a ripple of 6.8 dB. C2 is now a 1.7 um square MIM of about 4.6 fF, which leaves the ripple at 0.50 dB in the final design.

Host rail entered the all-pass balance
--------------------------------------
On a stiff host rail the ripple was 1.81 dB against 0.91 dB on the 1 nH feed, and Qz fell from 1.84 to 1.58. The input follower's collector current and R2's top shared the rail, which is a few ohms at 28 GHz. R2's top and the follower's collector now each have a 10 ohm feed and a local MIM, and at typical the two feeds now agree within 0.06 in Q_D and 0.02 dB in ripple.

Zero and pole pairs apart
-------------------------
The fit's rms error was 0.6 dB, three times the project's 0.2 dB row, with a dip below f0 and a peak above it. A fit with separate zero and pole frequencies matched within 0.005 dB and put the poles 5 % above the zeros (27.1 and 28.6 GHz). Collector capacitance moved the poles up, not down, and the lb wire load moved both pairs together. The input follower's drive impedance moves only the poles. A series inductance of 50 pH in the drive brought the poles down to 27.0 GHz, onto the zeros at 27.1 GHz. The same effect is made with a base stopper in the input follower, whose output impedance then rises with frequency. At 150 ohm the fast corner still left 0.25 dB once the wire loads were added, so the stopper is 180 ohm and R1 was raised from 93 to 100 ohm to keep the balance. The fit error is now 0.03 dB at typical and 0.14 dB at the fast corner.

Trim bits smaller than drawn
----------------------------
With 3.2 fF units and switches of 1, 2 and 4 um, one LSB moved f0 by only 0.21 to 0.25 GHz, close to the 0.2 GHz row. At 28 GHz the switch's on-resistance was comparable to the unit's reactance. The unit is now 5 fF and the switches 2, 4 and 8 um, which gives steps of 0.30 to 0.50 GHz at every corner.

Planted fault did not move delay Q far enough
---------------------------------------------
The first planned slips were Q1 drawn with one emitter and R2 at twice its value. They moved Q_D from 1.86 to 1.71 and 1.67, which still passes the 1.0 row, because the pole Q here is set mostly by the tank and the drive. R1 at three times its value gave 1.28. The planted fault is now C1 tied to vss instead of the collector, which loses the bridge, and the fitted Q_D at the best code turns negative.
