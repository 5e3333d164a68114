* code bit driver

* Each bit comes from a CMOS inverter, so the unit enables see real levels and edges.
.subckt codedrv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends codedrv
