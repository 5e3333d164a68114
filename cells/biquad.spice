* dormer-biquad, second-order Gm-C bandpass

* integrating capacitors and the wiring of nodes A and B
.subckt biquad_nodes ap an bp bn vss

* C1 across node A, halves with opposite bottom plates
* The series rppd adds a lead that grows with frequency like the folding-node lag, and cancels it.
* Each half gives up 1.3 fF to the bottom plates of the buffer's coupling capacitors, and its rppd is
* 0.8 % longer, so that node A's capacitance and the lead stay as they were without the coupling.
xc1a ap r1a cap_cmim w=14.87u l=14.87u                  ; 0.33 pF, C1 about 1.8 pF with the node parasitics
xr1a r1a an vss rppd w=2u l=12.6u b=0                   ; 1.6 kohm, sets the lead
xc1b an r1b cap_cmim w=14.87u l=14.87u
xr1b r1b ap vss rppd w=2u l=12.6u b=0

* C2 across node B, at the size of C1 before the coupling
xc2a bp r2a cap_cmim w=14.9u l=14.9u
xr2a r2a bn vss rppd w=2u l=12.5u b=0
xc2b bn r2b cap_cmim w=14.9u l=14.9u
xr2b r2b bp vss rppd w=2u l=12.5u b=0

* estimated wire loads between the blocks
xwa1 ap vss cparasitic c=30f
xwa2 an vss cparasitic c=30f
xwa3 ap vss cparasitic c=5.3f                          ; bottom plate of the buffer's coupling capacitor
xwa4 an vss cparasitic c=5.3f
xwb1 bp vss cparasitic c=20f
xwb2 bn vss cparasitic c=20f

.ends biquad_nodes

.subckt biquad inp inn outp outn g1b0 g1b1 g1b2 g1b3 g2b0 g2b1 g2b2 g2b3 vcm vdd vss

* bias
xbias vbp vbn vbcn vbcp vcm vbuf vdd vss bias

* input and damping, g2 word
xgin inp inn ap an ap an g2b0 g2b1 g2b2 g2b3 vcm vbp vbn vbcn vbcp vdd vss gm2
xgdamp an ap ap an ap an g2b0 g2b1 g2b2 g2b3 vcm vbp vbn vbcn vbcp vdd vss gm2

* integrator loop, g1 word
xgint ap an bp bn bp bn g1b0 g1b1 g1b2 g1b3 vcm vbp vbn vbcn vbcp vdd vss gm1
xgfb bn bp ap an ap an g1b0 g1b1 g1b2 g1b3 vcm vbp vbn vbcn vbcp vdd vss gm1

* C1, C2 and the node wiring
xnodes ap an bp bn vss biquad_nodes

* output buffer on node A
xbuf ap an outp outn vbp vbuf vdd vss buffer

.ends biquad
