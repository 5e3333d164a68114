output noise over the passband at the g1 word nearest 50 MHz

.include cells/gm1.spice
.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

.control
set num_threads=1

* bisect for the last g1 word below 50 MHz, f0 from the phase zero
set word = 0
set fword = 0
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
meas ac flow when m=edge rise=1
meas ac fhigh when m=edge fall=last
set flow = $&flow
set fhigh = $&fhigh

* integrate the differential output noise over it, the total is in the last plot
* The default solver is kept, because KLU breaks .noise.
noise v(outp, outn) vsp dec 100 $flow $fhigh
let total = onoise_total*1e6
echo "output_noise_uvrms = $&total"
.endc
.end
