* pair drive: a copy of the eqamp at the same gain code, as the previous pair drives a section in the chain

* its reference from the eqamp's mirror
XMe3 dref ediode vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=8.0p as=8.0p pd=44u ps=44u
Xdrive vdd 0 in sin dref g0 g1 g2 dlc dlt eqamp
Xdcoil dlc dlt eqcoil
Cw_dlc dlc 0 3f
Cw_dlt dlt 0 3f
