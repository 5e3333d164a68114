* gm1 unit array, 4 fixed units and binary groups of 1, 2, 4 and 8

.subckt gm1_array inp inn outp outn b0 b1 b2 b3 cmc vbp vbn vbcn vbcp vdd vss

* fixed section
xf1 inp inn outp outn vdd cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xf2 inp inn outp outn vdd cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xf3 inp inn outp outn vdd cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xf4 inp inn outp outn vdd cmc vbp vbn vbcn vbcp vdd vss gm1_unit

* bit 0, 1 unit
xb0u1 inp inn outp outn b0 cmc vbp vbn vbcn vbcp vdd vss gm1_unit

* bit 1, 2 units
xb1u1 inp inn outp outn b1 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb1u2 inp inn outp outn b1 cmc vbp vbn vbcn vbcp vdd vss gm1_unit

* bit 2, 4 units
xb2u1 inp inn outp outn b2 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb2u2 inp inn outp outn b2 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb2u3 inp inn outp outn b2 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb2u4 inp inn outp outn b2 cmc vbp vbn vbcn vbcp vdd vss gm1_unit

* bit 3, 8 units
xb3u1 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u2 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u3 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u4 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u5 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u6 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u7 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit
xb3u8 inp inn outp outn b3 cmc vbp vbn vbcn vbcp vdd vss gm1_unit

* cmc diode from the unit's own cmc device, so narrow-width effects track
xmd cmc cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8  ; eight gm1 unit cmc devices at 2.75 uA

.ends gm1_array

* gm1 transconductor, the unit array and one CMFB for all 19 units
* The CMFB senses senp and senn, which the level above joins to the outputs, so a bench can open the loop.
.subckt gm1 inp inn outp outn senp senn b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd vss
xunits inp inn outp outn b0 b1 b2 b3 cmc vbp vbn vbcn vbcp vdd vss gm1_array
xcm senp senn vcm cmc vbp vdd vss cmfb
.ends gm1
