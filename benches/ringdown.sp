ringdown after an input pulse at g1 word 1111, g2 word 0000

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=15 g2w=0 width=5n
* KLU gives the same figures as the default solver, most runs in about half the time. rshunt puts
* 1 pS on every node, because the operating point at fast, -40 C and 1.32 V otherwise needs the
* transient fallback.
.options method=gear reltol=1e-4 klu rshunt=1e12
vsp sp vcm dc 0 ac 0.5 pulse(0 10m 10n 0.2n 0.2n {width} 1)
vsn sn vcm dc 0 ac -0.5 pulse(0 -10m 10n 0.2n 0.2n {width} 1)
.save v(outp) v(outn)

.include benches/guesses.spice

.control
set num_threads=1

* find f0 from the phase zero
ac dec 40 10e6 300e6
let phase = ph(v(outp) - v(outn))
let f0 = 0
meas ac f0 when phase=0 fall=1
if f0 = 0
  echo "no phase zero between 10 and 300 MHz"
  quit
end
let fmhz = f0/1e6
echo "f0 $&fmhz MHz"
set f0 = $&f0

* pulse half a period wide, then 14 periods of ringing
let width = 0.5/$f0
alterparam width = $&width
reset
let stop = 10.4e-9 + $&width + 14/$f0
set stop = $&stop
let pulseend = 10.4e-9 + $&width
set pulseend = $&pulseend
tran 0.1n $stop 0 0.1n
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
wrdata wave.txt vd
echo "$f0 $pulseend" > tone.txt
.endc
.end
