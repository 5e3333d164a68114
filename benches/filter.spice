* filter under test with its code drivers, source resistance and load

.func bit(w, k) = floor(w/2^k) - 2*floor(w/2^(k+1))

* code drivers
* The words are g1w and g2w, and change to g1next and g2next at tswitch where a bench sets them.
.include benches/codedrv.spice

.param g1next=-1 g2next=-1 tswitch=1
.func level(w, k) = vdd*(1-bit(w, k))
.func after1(k) = level(g1next < 0 ? g1w : g1next, k)
.func after2(k) = level(g2next < 0 ? g2w : g2next, k)
vc10 c10 0 pwl(0 {level(g1w,0)} {tswitch} {level(g1w,0)} {tswitch+100p} {after1(0)})
vc11 c11 0 pwl(0 {level(g1w,1)} {tswitch} {level(g1w,1)} {tswitch+100p} {after1(1)})
vc12 c12 0 pwl(0 {level(g1w,2)} {tswitch} {level(g1w,2)} {tswitch+100p} {after1(2)})
vc13 c13 0 pwl(0 {level(g1w,3)} {tswitch} {level(g1w,3)} {tswitch+100p} {after1(3)})
vc20 c20 0 pwl(0 {level(g2w,0)} {tswitch} {level(g2w,0)} {tswitch+100p} {after2(0)})
vc21 c21 0 pwl(0 {level(g2w,1)} {tswitch} {level(g2w,1)} {tswitch+100p} {after2(1)})
vc22 c22 0 pwl(0 {level(g2w,2)} {tswitch} {level(g2w,2)} {tswitch+100p} {after2(2)})
vc23 c23 0 pwl(0 {level(g2w,3)} {tswitch} {level(g2w,3)} {tswitch+100p} {after2(3)})
xd10 c10 g1b0 vdd 0 codedrv
xd11 c11 g1b1 vdd 0 codedrv
xd12 c12 g1b2 vdd 0 codedrv
xd13 c13 g1b3 vdd 0 codedrv
xd20 c20 g2b0 vdd 0 codedrv
xd21 c21 g2b1 vdd 0 codedrv
xd22 c22 g2b2 vdd 0 codedrv
xd23 c23 g2b3 vdd 0 codedrv

* filter
vdd vdd 0 {vdd}
xdut inp inn outp outn g1b0 g1b1 g1b2 g1b3 g2b0 g2b1 g2b2 g2b3 vcm vdd 0 biquad

* 100 ohm differential source, the deck's vsp and vsn drive sp and sn about vcm
rsp sp inp 50
rsn sn inn 50

* ADC load
cl outp outn 0.5p

* starting guesses near the operating point
* Without them Newton fails on the four common-mode loops and ngspice falls back to a slow transient.
* A bench that runs many operating points can set these from its first one with alterparam.
.param guess_a={0.389+0.75*(vdd-1.2)} guess_b={0.381+0.75*(vdd-1.2)} guess_vcm={0.389+0.75*(vdd-1.2)}
.param guess_cmc={vdd-0.5} guess_vbp={0.678+1.23*(vdd-1.2)} guess_vbn={0.323-0.33*(vdd-1.2)}
.param guess_vbcn={0.682-0.1*(vdd-1.2)} guess_vbcp={0.407+0.45*(vdd-1.2)}
.param guess_ngate=0.42 guess_pgate={vdd-0.452} guess_tail1={vdd-0.34} guess_tail2=0.86
.nodeset v(xdut.ap)={guess_a} v(xdut.an)={guess_a} v(xdut.bp)={guess_b} v(xdut.bn)={guess_b} v(vcm)={guess_vcm}
.nodeset v(xdut.xgin.cmc)={guess_cmc} v(xdut.xgdamp.cmc)={guess_cmc} v(xdut.xgint.cmc)={guess_cmc} v(xdut.xgfb.cmc)={guess_cmc}
.nodeset v(xdut.vbp)={guess_vbp} v(xdut.vbn)={guess_vbn} v(xdut.vbcn)={guess_vbcn} v(xdut.vbcp)={guess_vbcp}
.nodeset v(xdut.xbias.ngate)={guess_ngate} v(xdut.xbias.pgate)={guess_pgate}

* unit tails of the extracted gm1, found by their devices (make extract)
.include build/layout/gm1_guesses.spice

* unit tails
.nodeset v(xdut.xgin.xunits.xf1.t)={guess_tail2} v(xdut.xgin.xunits.xf2.t)={guess_tail2} v(xdut.xgin.xunits.xf3.t)={guess_tail2} v(xdut.xgin.xunits.xf4.t)={guess_tail2} v(xdut.xgin.xunits.xb0u1.t)={guess_tail2}
.nodeset v(xdut.xgin.xunits.xb1u1.t)={guess_tail2} v(xdut.xgin.xunits.xb1u2.t)={guess_tail2} v(xdut.xgin.xunits.xb2u1.t)={guess_tail2} v(xdut.xgin.xunits.xb2u2.t)={guess_tail2} v(xdut.xgin.xunits.xb2u3.t)={guess_tail2}
.nodeset v(xdut.xgin.xunits.xb2u4.t)={guess_tail2} v(xdut.xgin.xunits.xb3u1.t)={guess_tail2} v(xdut.xgin.xunits.xb3u2.t)={guess_tail2} v(xdut.xgin.xunits.xb3u3.t)={guess_tail2} v(xdut.xgin.xunits.xb3u4.t)={guess_tail2}
.nodeset v(xdut.xgin.xunits.xb3u5.t)={guess_tail2} v(xdut.xgin.xunits.xb3u6.t)={guess_tail2} v(xdut.xgin.xunits.xb3u7.t)={guess_tail2} v(xdut.xgin.xunits.xb3u8.t)={guess_tail2}
.nodeset v(xdut.xgdamp.xunits.xf1.t)={guess_tail2} v(xdut.xgdamp.xunits.xf2.t)={guess_tail2} v(xdut.xgdamp.xunits.xf3.t)={guess_tail2} v(xdut.xgdamp.xunits.xf4.t)={guess_tail2} v(xdut.xgdamp.xunits.xb0u1.t)={guess_tail2}
.nodeset v(xdut.xgdamp.xunits.xb1u1.t)={guess_tail2} v(xdut.xgdamp.xunits.xb1u2.t)={guess_tail2} v(xdut.xgdamp.xunits.xb2u1.t)={guess_tail2} v(xdut.xgdamp.xunits.xb2u2.t)={guess_tail2} v(xdut.xgdamp.xunits.xb2u3.t)={guess_tail2}
.nodeset v(xdut.xgdamp.xunits.xb2u4.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u1.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u2.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u3.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u4.t)={guess_tail2}
.nodeset v(xdut.xgdamp.xunits.xb3u5.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u6.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u7.t)={guess_tail2} v(xdut.xgdamp.xunits.xb3u8.t)={guess_tail2}
