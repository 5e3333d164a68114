* pair on the kit's standard cells, written by tools/top_netlist.py from tests/cases/top_known.json
.subckt pair clk rst_n d0 d1 q0 q1 vdd vss
x1 stage d0 vdd vss lib_inv
x2 n8 clk rst_n stage vdd vss lib_dffr
x3 q0 n8 vdd vss lib_inv
x4 n10 n9 d1 vdd vss lib_nand2
x5 n9 vdd vss lib_tiehi
x6 q1 clk rst_n n10 vdd vss lib_dffr
.ends pair

.subckt lib_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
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

.subckt lib_nand2 Y B A VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1 mid B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt lib_tiehi H VDD VSS
XP0 H n1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN0 n1 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
