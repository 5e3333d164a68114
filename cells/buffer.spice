* output buffer, PMOS source followers coupled to node A

.subckt buffer inp inn outp outn vbp vbuf vdd vss

* coupling to node A, bottom plates on node A
xccp gp inp cap_cmim w=20u l=20u                            ; 0.6 pF, about 30 times the follower's input
xccn gn inn cap_cmim w=20u l=20u
xrgp gp vbuf vss rhigh w=0.5u l=240u b=0                    ; 0.78 Mohm, corner 0.34 MHz at tt
xrgn gn vbuf vss rhigh w=0.5u l=240u b=0

* current sources, 100 uA each, nine gm1 tails on vbp
xmsp outp vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18
xmsn outn vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18

* followers, wells tied to their sources
* Wide and short for |Vgs| under 0.58 V at slow, which leaves the source 0.1 V.
xmfp vss gp outp outp sg13_lv_pmos w=40u l=0.2u ng=8
xmfn vss gn outn outn sg13_lv_pmos w=40u l=0.2u ng=8

* estimated wire loads to the pads
xwo1 outp vss cparasitic c=20f
xwo2 outn vss cparasitic c=20f

.ends buffer
