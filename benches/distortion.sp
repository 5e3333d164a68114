distortion at the g1 word nearest 50 MHz, 200 mVpp out

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8 amp=0 ftone=50e6
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp vcm dc 0 ac 0.5 sin(0 {amp/2} {ftone})
vsn sn vcm dc 0 ac -0.5 sin(0 {-amp/2} {ftone})
.save v(outp) v(outn)

.include benches/guesses.spice
.include benches/word50.spice

.control
set num_threads=1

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
let f0 = 0
meas ac f0 when slope=0 fall=1
if f0 = 0
  echo "no response peak near the phase zero"
  quit
end
meas ac gain find m at=f0
let amp = 0.1/gain
set f0 = $&f0
set amp = $&amp

* tone at f0, sized for 200 mVpp at the output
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
