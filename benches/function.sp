three equal tones at f0/3, f0 and 3 f0 through the whole filter

.include cells/gm1.spice
.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8 amp=0 ftone=50e6
.options method=gear reltol=1e-4
vsp sp sp2 dc 0 ac 0.5 sin(0 {amp/2} {ftone/3})
vsp2 sp2 sp3 sin(0 {amp/2} {ftone})
vsp3 sp3 vcm sin(0 {amp/2} {3*ftone})
vsn sn sn2 dc 0 ac -0.5 sin(0 {-amp/2} {ftone/3})
vsn2 sn2 sn3 sin(0 {-amp/2} {ftone})
vsn3 sn3 vcm sin(0 {-amp/2} {3*ftone})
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

* centre frequency and gain at that word
alterparam g1w = $word
reset
let fa = $fword*0.94
let fb = $fword*1.1
set fa = $&fa
set fb = $&fb
ac lin 50 $fa $fb
let m = vm(outp, outn)
let slope = deriv(m)
meas ac f0 when slope=0 fall=1
meas ac gain find m at=f0
let amp = 0.1/gain
set f0 = $&f0
set amp = $&amp

* equal tones, 200 mVpp at the output from the centre tone alone
alterparam ftone = $f0
alterparam amp = $amp
reset
let settle = 150e-9
let stop = settle + 6/$f0
set stop = $&stop
tran 0.1n $stop 0 0.1n
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata wave.txt vd
echo "$f0 150e-9" > tone.txt
.endc
.end
