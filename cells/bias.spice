* bias generator

.subckt bias vbp vbn vbcn vbcp vcm vbuf vdd vss

* beta multiplier
xm1 pgate pgate vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2      ; gm1 input device at its 11 uA, so the pairs' gm follows 1/R
xm2 ngate pgate degen degen sg13_lv_pmos w=48u l=0.5u ng=8  ; four times xm1, own well
xr1 vdd degen vss rppd w=0.5u l=14.5u b=0                   ; gm of xm1 167 uS at tt
xm3 ngate ngate vss vss sg13_lv_nmos w=4u l=3u ng=1         ; long, for the Vds difference to xm4
xm4 pgate ngate vss vss sg13_lv_nmos w=4u l=3u ng=1

* start-up
xm5 kick vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1         ; 0.5 uA pull-up
xm6 kick ngate vss vss sg13_lv_nmos w=2u l=3u ng=1          ; ten times xm5 once the core runs
xm7 pgate kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* vbp, tail replica under a load cascode
xm8 vbp ngate vss vss sg13_lv_nmos w=8u l=3u ng=2           ; two tails' current, halves the settling of vbp
xm9 ptail vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8
xm10 vbp vbcp ptail vdd sg13_lv_pmos w=16u l=0.5u ng=4

* vbp pull-down at start-up
* xm13 only conducts while vbp is above its final value, and is reverse biased by 0.4 V in operation.
xm11 slew vbp vdd vdd sg13_lv_pmos w=5u l=2u ng=1           ; 1.3 times the xm12 current or more at the final vbp
xm12 slew ngate vss vss sg13_lv_nmos w=1u l=3u ng=1
xm13 vss slew vbp vbp sg13_lv_pmos w=8u l=0.13u ng=1        ; own well, keeps its drive as vbp falls

* vbcp, drop on xr2 plus a cascode Vgs
xr2 vdd pload vss rppd w=0.5u l=115u b=0                    ; load Vds 0.18 V at slow
xm14 pload pload vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1     ; short for its low Vth, limits the drop at fast
xm15 vbcp vbcp pload vdd sg13_lv_pmos w=4u l=0.5u ng=1      ; half a load cascode at half its current
xm16 vbcp ngate vss vss sg13_lv_nmos w=2u l=3u ng=1

* vbcn and the wide cascode gate, both from the folding-node reference
xm17 cfeed vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xm18 vbcn vbcp cfeed vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm19 wfeed vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xm20 cwide vbcp wfeed vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm21 vbcn vbcn nfold vss sg13_lv_nmos w=2u l=0.15u ng=1     ; half a folding cascode at half its current
xm22 cwide cwide nfold vss sg13_lv_nmos w=10u l=0.15u ng=1  ; density of xm28
xr3 nfold vss vss rppd w=0.5u l=57u b=0                     ; folding node 0.16 V at slow
xm23 nfold nfold vss vss sg13_lv_nmos w=5u l=2u ng=1        ; clamps the folding node near 0.21 V at tt and fast

* vbn, two gm1 half circuits
* Both pair devices sit on vcm and xm29 on the unit's folding-node voltage, so the sink copies twice the real tail current.
* xm28 is wide with its own gate, because at fast vbn is less than a unit cascode's Vdsat above the folding node.
xm24 rtail vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=8         ; two tails
xm25 rsrc vss rtail vdd sg13_lv_pmos w=8u l=0.13u ng=4      ; two switches
xm26 rfold vcm rsrc vdd sg13_lv_pmos w=12u l=0.5u ng=2
xm27 vbn vcm rsrc vdd sg13_lv_pmos w=12u l=0.5u ng=2
xm28 vbn cwide rfold vss sg13_lv_nmos w=40u l=0.15u ng=4    ; weak inversion, Vdsat near 4 kT/q
xm29 rfold vbn vss vss sg13_lv_nmos w=20u l=2u ng=4

* vbn pull-up at start-up
xm30 rise pgate vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1
xm31 rise vbn vss vss sg13_lv_nmos w=5u l=2u ng=1           ; 3.5 times the xm30 current at the final vbn
xm32 vdd rise vbn vss sg13_lv_nmos w=2u l=0.13u ng=1

* vcm, mid-window below one pair |Vgs|, and vbuf from the same string
xm33 pdiode pdiode vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1    ; pair device density at 6 uA
xr4 pdiode vcm vss rppd w=0.5u l=117u b=0
xr5 vcm vbuf vss rppd w=0.5u l=20u b=0                      ; vcm at 0.52 of the diode voltage
xr6 vbuf vss vss rppd w=0.5u l=108u b=0                     ; vbuf at 0.85 of vcm, 0.25 V at slow

.ends bias
