* flat channel as an extraction writes it, one subcircuit

.subckt anotau vdd vss in out iref
X0 vdd xinput_base drive vss npn13g2 nx=4
X1 drive xinput_tap vss vss npn13g2 nx=10
X2 drive xinput_tap vss vss npn13g2 nx=10
X3 iref xbias_qbase vss vss npn13g2 nx=1
X4 vdd xoutput_base out vss npn13g2 nx=3
X5 out xoutput_tap vss vss npn13g2 nx=6
Cw0 drive vss 5.2e-15
.ends anotau
