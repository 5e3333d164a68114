bandwidth at the g1 word nearest 50 MHz

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=8
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save v(outp) v(outn)

.include benches/guesses.spice
.include benches/word50.spice

.control
set num_threads=1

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
  let flow = 0
  let fhigh = 0
  meas ac flow when m=edge rise=1
  meas ac fhigh when m=edge fall=last
  if flow = 0 | fhigh = 0
    echo "no -3 dB edge on both sides at g2 word $damp"
    quit
  end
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
