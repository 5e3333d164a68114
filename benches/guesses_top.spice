* starting guesses from a first operating point
* Included after the top cell fixture and before a bench's own control block, which runs after this one.

.save v(xtop.xfilter.ap) v(xtop.xfilter.bp) v(vcm) v(xtop.xfilter.xgint.cmc) v(xtop.xfilter.vbp) v(xtop.xfilter.vbn)
.save v(xtop.xfilter.vbcn) v(xtop.xfilter.vbcp) v(xtop.xfilter.xbias.ngate) v(xtop.xfilter.xbias.pgate)
.save v(xtop.xfilter.xgint.xunits_xb0u1_t1) v(xtop.xfilter.xgin.xunits.xf1.t)
.save v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)
.save v(g1_in0) v(g1_in1) v(g1_in2) v(g1_in3) v(g2_in0) v(g2_in1) v(g2_in2) v(g2_in3)

.control
set num_threads=1

* settle the bench's starting words
* Every later operating point would otherwise start from the fixed guesses and may need gmin stepping.
op

* check that the register holds the words on its inputs
let supply = v(vdd)
let bad = 0
foreach k 0 1 2 3
  if abs(v(xtop.g1b$k) - v(g1_in$k)) > 0.1*supply
    let bad = bad + 1
  end
  if abs(v(xtop.g2b$k) - v(g2_in$k)) > 0.1*supply
    let bad = bad + 1
  end
end
if bad > 0
  echo "register does not hold the words on g1_in and g2_in at the operating point"
  quit
end

* replace the fixed guesses
let guess_a = v(xtop.xfilter.ap)
alterparam guess_a = $&guess_a
let guess_b = v(xtop.xfilter.bp)
alterparam guess_b = $&guess_b
let guess_vcm = v(vcm)
alterparam guess_vcm = $&guess_vcm
let guess_cmc = v(xtop.xfilter.xgint.cmc)
alterparam guess_cmc = $&guess_cmc
let guess_vbp = v(xtop.xfilter.vbp)
alterparam guess_vbp = $&guess_vbp
let guess_vbn = v(xtop.xfilter.vbn)
alterparam guess_vbn = $&guess_vbn
let guess_vbcn = v(xtop.xfilter.vbcn)
alterparam guess_vbcn = $&guess_vbcn
let guess_vbcp = v(xtop.xfilter.vbcp)
alterparam guess_vbcp = $&guess_vbcp
let guess_ngate = v(xtop.xfilter.xbias.ngate)
alterparam guess_ngate = $&guess_ngate
let guess_pgate = v(xtop.xfilter.xbias.pgate)
alterparam guess_pgate = $&guess_pgate
let guess_tail1 = v(xtop.xfilter.xgint.xunits_xb0u1_t1)
alterparam guess_tail1 = $&guess_tail1
let guess_tail2 = v(xtop.xfilter.xgin.xunits.xf1.t)
alterparam guess_tail2 = $&guess_tail2
reset
.endc
