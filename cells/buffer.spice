* output buffer, PMOS source followers

.subckt buffer inp inn outp outn vbp vdd vss

* current sources, 100 uA each, nine gm1 tails on vbp
xmsp outp vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18
xmsn outn vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18

* followers, wells tied to their sources
* Wide and short for |Vgs| under 0.58 V at slow, which leaves the source 0.1 V.
xmfp vss inp outp outp sg13_lv_pmos w=40u l=0.2u ng=8
xmfn vss inn outn outn sg13_lv_pmos w=40u l=0.2u ng=8

* estimated wire loads to the pads
xwo1 outp vss cparasitic c=20f
xwo2 outn vss cparasitic c=20f

.ends buffer
