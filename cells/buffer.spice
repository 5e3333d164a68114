* output buffer, PMOS source followers coupled to node A

.subckt buffer inp inn outp outn vbp vbuf vdd vss

* coupling to node A, bottom plates on node A
xccp gp inp cap_cmim w=20.5u l=20.5u                        ; 0.63 pF, 30 times the gate's 18.6 fF at 50 MHz with bcs MIM
xccn gn inn cap_cmim w=20.5u l=20.5u

* gate resistors to vbuf, 1.55 Mohm at tt, corner 0.26 MHz at fast
* Each resistor lies in its follower's well, so its body capacitance follows the output. On the substrate it
* loaded the gate with 7 fF and a conductance that follows the resistor corner, which spread the bandwidth
* taken at 50 MHz by 0.06 MHz. Four pieces, because the body capacitance is spread along the line and the
* kit's model puts each piece's share at its ends.
xrgp1 gp gp1 outp rhigh w=0.5u l=120u b=0
xrgp2 gp1 gp2 outp rhigh w=0.5u l=120u b=0
xrgp3 gp2 gp3 outp rhigh w=0.5u l=120u b=0
xrgp4 gp3 vbuf outp rhigh w=0.5u l=120u b=0
xrgn1 gn gn1 outn rhigh w=0.5u l=120u b=0
xrgn2 gn1 gn2 outn rhigh w=0.5u l=120u b=0
xrgn3 gn2 gn3 outn rhigh w=0.5u l=120u b=0
xrgn4 gn3 vbuf outn rhigh w=0.5u l=120u b=0

* current sources, 100 uA each, nine gm1 tails on vbp
xmsp outp vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18
xmsn outn vbp vdd vdd sg13_lv_pmos w=144u l=2u ng=18

* followers, wells tied to their sources
xmfp vss gp outp outp sg13_lv_pmos w=40u l=0.15u ng=8       ; 6 mV offset at 3 sigma, |Vgs| 0.55 V at slow_bcs
xmfn vss gn outn outn sg13_lv_pmos w=40u l=0.15u ng=8

* estimated loads on the outputs
xwo1 outp vss cparasitic c=20f                              ; wire to the pads
xwo2 outn vss cparasitic c=20f
xww1 outp vss cparasitic c=80f                              ; well of a follower and its resistors, about 700 um2
xww2 outn vss cparasitic c=80f

.ends buffer
