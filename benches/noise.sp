output noise over the passband at the g1 word nearest 50 MHz

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

* save everything, because .noise saves nothing once a .save list narrows the output
.save all
.include benches/guesses.spice
.include benches/word50.spice

.control
set num_threads=1

* -3 dB passband at that word
alterparam g1w = $word
reset
let fa = $fword*0.55
let fb = $fword*1.8
set fa = $&fa
set fb = $&fb
ac dec 200 $fa $fb
let m = vm(outp, outn)
meas ac peak max m
let edge = peak/sqrt(2)
let flow = 0
let fhigh = 0
meas ac flow when m=edge rise=1
meas ac fhigh when m=edge fall=last
if flow = 0 | fhigh = 0
  echo "no -3 dB edge on both sides"
  quit
end
set flow = $&flow
set fhigh = $&fhigh

* integrate the differential output noise over it, the total is in the last plot
* The default solver is kept, because KLU breaks .noise. A linear sweep ends exactly at the upper
* edge, where a sweep by decades stops at its last whole step below it.
noise v(outp, outn) vsp lin 300 $flow $fhigh
let total = onoise_total*1e6
echo "output_noise_uvrms = $&total"
.endc
.end
