* starting guesses from a first operating point
* Included after the filter fixture and before a bench's own control block, which runs after this one.

.save v(xdut.ap) v(xdut.bp) v(vcm) v(xdut.xgint.cmc) v(xdut.vbp) v(xdut.vbn)
.save v(xdut.vbcn) v(xdut.vbcp) v(xdut.xbias.ngate) v(xdut.xbias.pgate)
.save v(xdut.xgint.xunits_xb0u1_t1) v(xdut.xgin.xunits.xf1.t)

.control
set num_threads=1

* settle the bench's starting words
* Every later operating point would otherwise start from the fixed guesses and may need gmin stepping.
op

* replace the fixed guesses
let guess_a = v(xdut.ap)
alterparam guess_a = $&guess_a
let guess_b = v(xdut.bp)
alterparam guess_b = $&guess_b
let guess_vcm = v(vcm)
alterparam guess_vcm = $&guess_vcm
let guess_cmc = v(xdut.xgint.cmc)
alterparam guess_cmc = $&guess_cmc
let guess_vbp = v(xdut.vbp)
alterparam guess_vbp = $&guess_vbp
let guess_vbn = v(xdut.vbn)
alterparam guess_vbn = $&guess_vbn
let guess_vbcn = v(xdut.vbcn)
alterparam guess_vbcn = $&guess_vbcn
let guess_vbcp = v(xdut.vbcp)
alterparam guess_vbcp = $&guess_vbcp
let guess_ngate = v(xdut.xbias.ngate)
alterparam guess_ngate = $&guess_ngate
let guess_pgate = v(xdut.xbias.pgate)
alterparam guess_pgate = $&guess_pgate
let guess_tail1 = v(xdut.xgint.xunits_xb0u1_t1)
alterparam guess_tail1 = $&guess_tail1
let guess_tail2 = v(xdut.xgin.xunits.xf1.t)
alterparam guess_tail2 = $&guess_tail2
reset
.endc
