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
xmy y y vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1         ; keeps the vcm devices at the x side's Vds

* sense diode and mirror, four times the sense current into the transconductor's cmc diode
* The mirror is short because the sense node's pole costs about 10 degrees of margin at l=1u.
* Raising the gain further moves the crossover past 60 MHz, where the loop already lags 120 degrees.
xmx x x vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1         ; carries the whole sense current, no bleed
xmm cmc x vss vss sg13_lv_nmos w=2u l=0.5u ng=2         ; four times xmx, 22 uA

.ends cmfb
