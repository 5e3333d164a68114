* gm2 unit transconductor

.subckt gm2_unit inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss

* enable inverter
xmie enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; minimum
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; minimum

* tail, 5.5 uA, two gm1 tail fingers on vbp
xmt t vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2               ; two gm1 tail fingers

* steering switches
xms s enb t vdd sg13_lv_pmos w=1.5u l=0.13u ng=1            ; near the gm1 switch density
xmd d en t vdd sg13_lv_pmos w=1.5u l=0.13u ng=1             ; as xms

* parking switches
* The idle pair's source goes to ground, so no node of the unit floats at any code.
xmq1 s enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         ; minimum, carries no current
xmq2 d en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input pair, gm/Id about 8.5 for G2u = 0.28 G1u
* Left undegenerated, because the third harmonics of GM_IN and GM_DAMP cancel at f0.
xm1 fn inp s vdd sg13_lv_pmos w=1.5u l=1u ng=1              ; sized for G2u near 11.6 uS
xm2 fp inn s vdd sg13_lv_pmos w=1.5u l=1u ng=1

* dummy pair halves
xm1a fn inp d vdd sg13_lv_pmos w=0.75u l=1u ng=1            ; half the input device
xm1b fp inp d vdd sg13_lv_pmos w=0.75u l=1u ng=1
xm2a fp inn d vdd sg13_lv_pmos w=0.75u l=1u ng=1
xm2b fn inn d vdd sg13_lv_pmos w=0.75u l=1u ng=1

* Cgd neutralization
* Below the smallest MIM, so an off PMOS with source and drain tied gives twice its overlap.
xmx1 fp inp fp vdd sg13_lv_pmos w=0.75u l=0.13u ng=1        ; half the input width
xmx2 fn inn fn vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* folding sinks, 5.5 uA, one gm1 sink finger each so the sink-to-tail ratio tracks
xmn1 fp vbn vss vss sg13_lv_nmos w=5u l=2u ng=1             ; one gm1 sink finger
xmn2 fn vbn vss vss sg13_lv_nmos w=5u l=2u ng=1

* cascodes
xmc1 outn vbcn fn vss sg13_lv_nmos w=1u l=0.15u ng=1        ; gm1 cascode density
xmc2 outp vbcn fp vss sg13_lv_nmos w=1u l=0.15u ng=1
xmp1 outn vbcp l1 vdd sg13_lv_pmos w=2u l=0.5u ng=1         ; gm1 cascode density
xmp2 outp vbcp l2 vdd sg13_lv_pmos w=2u l=0.5u ng=1

* loads, three quarters on vbp, one quarter on the CMFB line
xml1 l1 vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1             ; three quarters of the load current
xml2 l2 vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1
xmk1 l1 cmc vdd vdd sg13_lv_pmos w=0.25u l=0.25u ng=1       ; one quarter, narrow like the gm2 cmc diode fingers
xmk2 l2 cmc vdd vdd sg13_lv_pmos w=0.25u l=0.25u ng=1

* estimated wire loads
xwo1 outp vss cparasitic c=3f
xwo2 outn vss cparasitic c=3f

.ends gm2_unit
