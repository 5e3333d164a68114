* one g1 unit and a CMFB tail, as the extraction writes them, with layout net names
.subckt gm1 inp inn outp outn senp senn b0 vcm vbp vbn vbcn vbcp vdd vss
X0 net_1 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
X1 vdd vbp net_2 vdd sg13_lv_pmos w=16u l=2u ng=4
X2 net_3 net_9 net_1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
X3 net_4 b0 net_1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
X4 net_5 net_9 net_2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
X5 net_6 b0 net_2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
X6 net_9 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
X7 net_9 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
X8 net_7 vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3
X9 outn vbcp net_7 vdd sg13_lv_pmos w=8u l=0.5u ng=2
X10 net_7 cmc vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
X11 xcm_ta vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
X12 net_8 senp xcm_ta vdd sg13_lv_pmos w=4u l=0.5u ng=1
C0 net_1 vss 2f
.ends gm1
