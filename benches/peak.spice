* response peak at the g1 word nearest 50 MHz
* Included after benches/word50.spice, which leaves the word in $word and its phase zero in $fword. Leaves
* the peak frequency in $f0, the differential gain there in $gain and the input amplitude that gives
* 200 mVpp at the output in $amp, and stops ngspice, so the bench prints no figure, when no peak is found.

.control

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
set gain = $&gain
set amp = $&amp
.endc
