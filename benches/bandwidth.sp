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
