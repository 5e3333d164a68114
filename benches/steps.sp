f0 over every g1 word at g2 word 1000

.include cells/gm1.spice
.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8
.options method=gear reltol=1e-4
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save v(outp) v(outn) v(xdut.ap) v(xdut.bp) v(vcm) v(xdut.xgint.cmc) v(xdut.vbp) v(xdut.vbn)
.save v(xdut.vbcn) v(xdut.vbcp) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xgint.xf1.t1) v(xdut.xgin.xf1.t)

.control
set num_threads=1

* take the starting guesses of every later operating point from the first
* Every later operating point would otherwise start from the fixed guesses and may need gmin stepping.
op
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
let guess_tail1 = v(xdut.xgint.xf1.t1)
alterparam guess_tail1 = $&guess_tail1
let guess_tail2 = v(xdut.xgin.xf1.t)
alterparam guess_tail2 = $&guess_tail2

* f0 of each word from the phase zero
* f0 rises with the word, so each sweep starts just below the last f0.
set fa = 8e6
set fb = 100e6
set f0list = ( )
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g1w = $word
  reset
  ac dec 80 $fa $fb
  let phase = ph(v(outp) - v(outn))
  meas ac fz when phase=0 fall=1
  let fmhz = fz/1e6
  echo "g1 word $word: f0 $&fmhz MHz"
  set f0list = ( $f0list $&fz )
  let fa = fz*0.95
  let fb = fz*1.5
  set fa = $&fa
  set fb = $&fb
end
echo $f0list > f0.txt
.endc
.end
