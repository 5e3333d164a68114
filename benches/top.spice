* top cell under test with its clock, reset, load and word drivers, source resistance and load

.func bit(w, k) = floor(w/2^k) - 2*floor(w/2^(k+1))

* register drivers
* The words g1w and g2w sit on g1_in and g2_in. With reset_first=0 rst_n is high and clk and load are low at
* the operating point, and with hold_words=1 keepers hold the register at the words.
* The clock stops after nclock edges, by default five, one past the copy at 64 ns, because every edge costs
* run time. A second load, for the retune run, rises at tload2 after g1_in and g2_in change to g1next and
* g2next at tword; by default both lie past the end of every bench and the words stay.
.param reset_first=0 hold_words=1 trelease=2n tload=6n tdrop=56n tfirst=4n tperiod=20n nclock=5
.param g1next=-1 g2next=-1 tword=1 tload2=1 tdrop2=1.05
.func next1(k) = bit(g1next < 0 ? g1w : g1next, k)
.func next2(k) = bit(g2next < 0 ? g2w : g2next, k)
vclk clk 0 pulse(0 {vdd} {tfirst} 100p 100p {tperiod/2-100p} {tperiod} {nclock})
vrst rst_n 0 pwl(0 {vdd*(1-reset_first)} {trelease} {vdd*(1-reset_first)} {trelease+100p} {vdd})
vload load 0 pwl(0 0 {tload} 0 {tload+100p} {vdd} {tdrop} {vdd} {tdrop+100p} 0
+ {tload2} 0 {tload2+100p} {vdd} {tdrop2} {vdd} {tdrop2+100p} 0)
vg10 g1_in0 0 pwl(0 {vdd*bit(g1w,0)} {tword} {vdd*bit(g1w,0)} {tword+100p} {vdd*next1(0)})
vg11 g1_in1 0 pwl(0 {vdd*bit(g1w,1)} {tword} {vdd*bit(g1w,1)} {tword+100p} {vdd*next1(1)})
vg12 g1_in2 0 pwl(0 {vdd*bit(g1w,2)} {tword} {vdd*bit(g1w,2)} {tword+100p} {vdd*next1(2)})
vg13 g1_in3 0 pwl(0 {vdd*bit(g1w,3)} {tword} {vdd*bit(g1w,3)} {tword+100p} {vdd*next1(3)})
vg20 g2_in0 0 pwl(0 {vdd*bit(g2w,0)} {tword} {vdd*bit(g2w,0)} {tword+100p} {vdd*next2(0)})
vg21 g2_in1 0 pwl(0 {vdd*bit(g2w,1)} {tword} {vdd*bit(g2w,1)} {tword+100p} {vdd*next2(1)})
vg22 g2_in2 0 pwl(0 {vdd*bit(g2w,2)} {tword} {vdd*bit(g2w,2)} {tword+100p} {vdd*next2(2)})
vg23 g2_in3 0 pwl(0 {vdd*bit(g2w,3)} {tword} {vdd*bit(g2w,3)} {tword+100p} {vdd*next2(3)})

* top cell
vdd vdd 0 {vdd}
xtop inp inn outp outn clk rst_n load g1_in0 g1_in1 g1_in2 g1_in3 g2_in0 g2_in1 g2_in2 g2_in3 vcm vdd 0 top

* 100 ohm differential source, the deck's vsp and vsn drive sp and sn about vcm
rsp sp inp 50
rsn sn inn 50

* ADC load
cl outp outn 0.5p

* register nets at the words, or in reset where reset_first is 1, and keepers on its flops (make top)
* A flop's state at an operating point is whatever Newton lands on, and Newton fails on the kit's flops from
* a zero start. The gmin stepping behind it ignores nodesets, but not the keepers.
.include build/top/tune_reg_state.spice

* starting guesses near the operating point
.param guess_a={0.389+0.75*(vdd-1.2)} guess_b={0.381+0.75*(vdd-1.2)} guess_vcm={0.389+0.75*(vdd-1.2)}
.param guess_cmc={vdd-0.5} guess_vbp={0.678+1.23*(vdd-1.2)} guess_vbn={0.323-0.33*(vdd-1.2)}
.param guess_vbcn={0.682-0.1*(vdd-1.2)} guess_vbcp={0.407+0.45*(vdd-1.2)}
.param guess_ngate=0.42 guess_pgate={vdd-0.452} guess_tail1={vdd-0.34} guess_tail2=0.86
.nodeset v(xtop.xfilter.ap)={guess_a} v(xtop.xfilter.an)={guess_a} v(xtop.xfilter.bp)={guess_b} v(xtop.xfilter.bn)={guess_b} v(vcm)={guess_vcm}
.nodeset v(xtop.xfilter.xgin.cmc)={guess_cmc} v(xtop.xfilter.xgdamp.cmc)={guess_cmc} v(xtop.xfilter.xgint.cmc)={guess_cmc} v(xtop.xfilter.xgfb.cmc)={guess_cmc}
.nodeset v(xtop.xfilter.vbp)={guess_vbp} v(xtop.xfilter.vbn)={guess_vbn} v(xtop.xfilter.vbcn)={guess_vbcn} v(xtop.xfilter.vbcp)={guess_vbcp}
.nodeset v(xtop.xfilter.xbias.ngate)={guess_ngate} v(xtop.xfilter.xbias.pgate)={guess_pgate}

* unit tails of the extracted gm1 (make top)
.include build/top/gm1_guesses_top.spice

* unit tails
.nodeset v(xtop.xfilter.xgin.xunits.xf1.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xf2.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xf3.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xf4.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb0u1.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgin.xunits.xb1u1.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb1u2.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb2u1.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb2u2.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb2u3.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgin.xunits.xb2u4.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u1.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u2.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u3.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u4.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgin.xunits.xb3u5.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u6.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u7.t)={guess_tail2} v(xtop.xfilter.xgin.xunits.xb3u8.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgdamp.xunits.xf1.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xf2.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xf3.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xf4.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb0u1.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgdamp.xunits.xb1u1.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb1u2.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb2u1.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb2u2.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb2u3.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgdamp.xunits.xb2u4.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u1.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u2.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u3.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u4.t)={guess_tail2}
.nodeset v(xtop.xfilter.xgdamp.xunits.xb3u5.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u6.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u7.t)={guess_tail2} v(xtop.xfilter.xgdamp.xunits.xb3u8.t)={guess_tail2}
