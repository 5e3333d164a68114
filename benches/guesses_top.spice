* starting guesses from a first operating point
* Included after the top cell fixture and before a bench's own control block, which runs after this one.

.save v(xtop.xfilter.ap) v(xtop.xfilter.bp) v(vcm) v(xtop.xfilter.xgint.cmc) v(xtop.xfilter.vbp) v(xtop.xfilter.vbn)
.save v(xtop.xfilter.vbcn) v(xtop.xfilter.vbcp) v(xtop.xfilter.xbias.ngate) v(xtop.xfilter.xbias.pgate)
.save v(xtop.xfilter.xgint.xunits_xb0u1_t1) v(xtop.xfilter.xgin.xunits.xf1.t)

.control
set num_threads=1

* settle the bench's starting words
* Every later operating point would otherwise start from the fixed guesses and may need gmin stepping.
op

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
