three equal tones at f0/3, f0 and 3 f0 through the top cell, with the words loaded by the register

.include cells/gm2.spice
.include cells/biquad.spice
.include cells/top.spice
.include benches/top.spice
.param g1w=0 g2w=8 amp=0 ftone=50e6
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp sp2 dc 0 ac 0.5 sin(0 {amp/2} {ftone/3})
vsp2 sp2 sp3 sin(0 {amp/2} {ftone})
vsp3 sp3 vcm sin(0 {amp/2} {3*ftone})
vsn sn sn2 dc 0 ac -0.5 sin(0 {-amp/2} {ftone/3})
vsn2 sn2 sn3 sin(0 {-amp/2} {ftone})
vsn3 sn3 vcm sin(0 {-amp/2} {3*ftone})
.save v(outp) v(outn)

.include benches/guesses_top.spice
.include benches/word50.spice
.include benches/peak.spice

.control
set num_threads=1

* reset and load through the register under equal tones, 200 mVpp at the output from the centre tone alone
* The register copies the words on the third clock edge after the rise of load, at 64 ns. The tones run
* from the start, so the window opens 150 ns after the copy.
alterparam reset_first = 1
alterparam hold_words = 0
alterparam ftone = $f0
alterparam amp = $amp
reset
let loaded = 64e-9
let settle = loaded + 150e-9
let stop = settle + 6/$f0
set settle = $&settle
set stop = $&stop

* Steps are limited to 0.2 ns, twice the output grid, to keep the run within its minutes. At typical the
* figure moved by 0.01 dB against 0.1 ns.
tran 0.1n $stop 0 0.2n
linearize v(outp) v(outn) v(vdd) v(xtop.g1b0) v(xtop.g1b1) v(xtop.g1b2) v(xtop.g1b3) v(xtop.g2b0) v(xtop.g2b1) v(xtop.g2b2) v(xtop.g2b3)

* bits in the reset word before the copy and at the words at the end
let supply = v(vdd)[0]
* the sample at 50 ns, after the release of reset and before the copy, on the linearized grid
let before = floor(50e-9/(time[1] - time[0]) + 0.5)
let last = length(time) - 1
let bad = 0
foreach k 0 1 2 3
  let reset1 = floor(7/2^$k) - 2*floor(7/2^($k+1))
  let reset2 = floor(8/2^$k) - 2*floor(8/2^($k+1))
  let want1 = floor($word/2^$k) - 2*floor($word/2^($k+1))
  let want2 = floor(8/2^$k) - 2*floor(8/2^($k+1))
  if abs(v(xtop.g1b$k)[before]/supply - reset1) > 0.1
    let bad = bad + 1
  end
  if abs(v(xtop.g2b$k)[before]/supply - reset2) > 0.1
    let bad = bad + 1
  end
  if abs(v(xtop.g1b$k)[last]/supply - want1) > 0.1
    let bad = bad + 1
  end
  if abs(v(xtop.g2b$k)[last]/supply - want2) > 0.1
    let bad = bad + 1
  end
end
if bad > 0
  echo "register bits differ from the reset word at 50 ns or from g1 word $word and g2 word 8 at the end"
  quit
end

let vd = v(outp) - v(outn)
wrdata wave.txt vd
echo "$f0 $settle" > tone.txt
.endc
.end
