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
.include benches/peak.spice

.control
set num_threads=1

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
