* common-mode feedback

.subckt cmfb outp outn vcm cmc vbp vdd vss

* tails, 5.5 uA each
xmt1 ta vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; half a gm1 tail
xmt2 tb vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* differential-difference pairs, outputs against vcm
xma1 x outp ta vdd sg13_lv_pmos w=4u l=0.5u ng=1        ; small gate load on nodes A and B
xma2 y vcm ta vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmb1 x outn tb vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmb2 y vcm tb vdd sg13_lv_pmos w=4u l=0.5u ng=1

* vcm side diode and its copy out of the sense node
* Three quarters of the vcm side's current is taken from x, so the sense diode carries a quarter of
* the x side's current and sees 1.75 times its signal. Every finger runs at the same current density,
* so x and y sit at the same voltage.
xmy y y vss vss sg13_lv_nmos w=2u l=0.5u ng=4           ; four sense fingers
xmk x y vss vss sg13_lv_nmos w=1.5u l=0.5u ng=3         ; three of them, 4.1 uA

* sense diode and fast mirror, twice the sense current into the transconductor's cmc diode
* The mirror is short because the sense node's pole costs about 10 degrees of margin at l=1u.
xmx x x vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1         ; 1.4 uA
xmm cmc x vss vss sg13_lv_nmos w=1u l=0.5u ng=2         ; 2.75 uA, sets the crossover

* slow mirror, 14 times the sense current behind a low-pass near 0.5 MHz
* It raises the loop gain below the pole only, so the crossover and its margin stay with the fast mirror.
xmr x vdd s vss sg13_lv_nmos w=0.15u l=10u ng=1         ; triode, about 300 kohm
xmc vdd s vdd vdd sg13_lv_pmos w=20u l=5u ng=2          ; gate capacitor, about 1.2 pF in inversion
xms cmc s vss vss sg13_lv_nmos w=7u l=0.5u ng=14        ; 19.25 uA

.ends cmfb
