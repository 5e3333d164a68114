* gm1 unit transconductor

.subckt gm1_unit inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss

* enable inverter
xmie enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; minimum, drives four switch gates
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; minimum

* split tail sources, 11 uA each, always on vbp
xmt1 t1 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4      ; same density as the loads, Vds 0.2 V at slow
xmt2 t2 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* steering switches, input pair when en is high, dummy pair when low
xms1 s1 enb t1 vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; 25 mV drop at 11 uA
xms2 s2 enb t2 vdd sg13_lv_pmos w=4u l=0.13u ng=2           ; as xms1
xmd1 d1 en t1 vdd sg13_lv_pmos w=4u l=0.13u ng=2            ; as xms1
xmd2 d2 en t2 vdd sg13_lv_pmos w=4u l=0.13u ng=2            ; as xms1

* parking switches
* The idle pair's sources go to ground, so no node of the unit floats at any code.
xmq1 s1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; minimum, carries no current
xmq2 s2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmq3 d1 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmq4 d2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* input pair, gm/Id about 15, gm R/2 about 1 with the degeneration
xm1 fn inp s1 vdd sg13_lv_pmos w=12u l=0.5u ng=2            ; gm/Id 15 at 11 uA, 6 um2
xm2 fp inn s2 vdd sg13_lv_pmos w=12u l=0.5u ng=2
xrdeg s1 s2 vss rppd w=0.5u l=17u b=0                  ; 9 kohm, G1u 41.5 uS with the body effect

* dummy pair, each device split into halves that feed both folding nodes
xm1a fn inp d1 vdd sg13_lv_pmos w=6u l=0.5u ng=1            ; half the input device
xm1b fp inp d1 vdd sg13_lv_pmos w=6u l=0.5u ng=1
xm2a fp inn d2 vdd sg13_lv_pmos w=6u l=0.5u ng=1
xm2b fn inn d2 vdd sg13_lv_pmos w=6u l=0.5u ng=1

* Cgd neutralization, input to the opposite folding node
xcx1 inp fp cap_cmim w=1.75u l=1.75u                     ; equal to the input device's Cgd
xcx2 inn fn cap_cmim w=1.75u l=1.75u

* folding sinks, 22 uA
xmn1 fp vbn vss vss sg13_lv_nmos w=20u l=2u ng=4       ; 40 um2 for offset, Vdsat 0.14 V
xmn2 fn vbn vss vss sg13_lv_nmos w=20u l=2u ng=4            ; as xmn1

* NMOS cascodes, short for the folding-node pole
xmc1 outn vbcn fn vss sg13_lv_nmos w=4u l=0.15u ng=1        ; gm/Id about 20, little folding-node capacitance
xmc2 outp vbcn fp vss sg13_lv_nmos w=4u l=0.15u ng=1

* PMOS cascodes
xmp1 outn vbcp l1 vdd sg13_lv_pmos w=8u l=0.5u ng=2         ; Vds 0.15 V or more at slow
xmp2 outp vbcp l2 vdd sg13_lv_pmos w=8u l=0.5u ng=2

* loads, three quarters on vbp, one quarter on the CMFB line
xml1 l1 vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3       ; 24 um2 for offset
xml2 l2 vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=3            ; as xml1
xmk1 l1 cmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1      ; 1 um2 for offset, W/L 4 holds the cmc line's voltage
xmk2 l2 cmc vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1          ; as xmk1

.ends gm1_unit
