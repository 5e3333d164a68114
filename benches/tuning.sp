tuning range at g2 word 1000

.include cells/gm1.spice
.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8
.options method=gear reltol=1e-4
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save v(outp) v(outn)
.save v(xdut.ap) v(xdut.bp) v(vcm) v(xdut.xgint.cmc) v(xdut.vbp) v(xdut.vbn)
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

* find f0 at both ends of the g1 word
foreach word 0 15
  alterparam g1w = $word
  reset
  ac dec 100 8e6 200e6
  let slope = deriv(vm(outp, outn))
  meas ac f0 when slope=0 fall=1
  let mhz = f0/1e6
  if $word = 0
    set lowest = $&mhz
  else
    set highest = $&mhz
  end
end
echo "f0_lowest_mhz = $lowest"
echo "f0_highest_mhz = $highest"
.endc
.end
