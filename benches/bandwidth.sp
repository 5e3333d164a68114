bandwidth at the g1 word nearest 50 MHz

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

* bisect for the last g1 word below 50 MHz, f0 from the phase zero
* Word 0000 is measured first, so it is compared fairly when no word lies below 50 MHz.
set word = 0
alterparam g1w = 0
reset
ac dec 20 10e6 200e6
let phase = ph(v(outp) - v(outn))
meas ac fz when phase=0 fall=1
set fword = $&fz
foreach b 8 4 2 1
  let trial = $word + $b
  set trialword = $&trial
  alterparam g1w = $trialword
  reset
  ac dec 20 10e6 200e6
  let phase = ph(v(outp) - v(outn))
  meas ac fz when phase=0 fall=1
  let fmhz = fz/1e6
  echo "g1 word $trialword: f0 $&fmhz MHz"
  if fz <= 50e6
    set word = $trialword
    set fword = $&fz
  end
end

* compare with the next word up
if $word < 15
  let next = $word + 1
  set nextword = $&next
  alterparam g1w = $nextword
  reset
  ac dec 20 10e6 200e6
  let phase = ph(v(outp) - v(outn))
  meas ac fz when phase=0 fall=1
  let fmhz = fz/1e6
  echo "g1 word $nextword: f0 $&fmhz MHz"
  if fz - 50e6 < 50e6 - $fword
    set word = $nextword
    set fword = $&fz
  end
end
echo "g1 word nearest 50 MHz: $word"

* -3 dB bandwidth at both ends of the g2 word
alterparam g1w = $word
let fa = $fword*0.55
let fb = $fword*1.8
set fa = $&fa
set fb = $&fb
foreach damp 0 15
  alterparam g2w = $damp
  reset
  ac dec 200 $fa $fb
  let m = vm(outp, outn)
  meas ac peak max m
  let edge = peak/sqrt(2)
  meas ac flow when m=edge rise=1
  meas ac fhigh when m=edge fall=last
  let bw = (fhigh - flow)/1e6
  if $damp = 0
    set narrowest = $&bw
  else
    set widest = $&bw
  end
end
echo "narrowest_mhz = $narrowest"
echo "widest_mhz = $widest"
.endc
.end
