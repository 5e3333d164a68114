* small cell library for the netlist converter's tests

.subckt lib_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt lib_nand2 Y B A VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1 mid B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt lib_dffr Q CLK R_N D VDD VSS
XN0 s CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1 m s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 m s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 s m fb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3 fb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN5 s R_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4 Q m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4 Q m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt lib_tiehi H VDD VSS
XP0 H n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN0 n1 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt lib_unused Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
