* three fingers of one PMOS drawn S D S D, one NMOS dummy with all terminals on vss, one MIM capacitor
.subckt pair a b g vdd vss
X0 d g s vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 s g d vdd sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 d g s vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=3u w=0.5u l=0.5u pre_layout=0
X4 d a cap_cmim l=1.75u w=1.75u
C0 d vss 1.5f
.ends pair
