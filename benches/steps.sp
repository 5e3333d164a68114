f0 over every g1 word at g2 word 1000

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

.control
set num_threads=1

* f0 of each word from the phase zero
* f0 rises with the word, so each sweep starts just below the last f0.
set fa = 8e6
set fb = 100e6
set f0list = ( )
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g1w = $word
  reset
  ac dec 80 $fa $fb
  let phase = ph(v(outp) - v(outn))
  let fz = 0
  meas ac fz when phase=0 fall=1
  if fz = 0
    echo "no phase zero between $fa and $fb Hz at g1 word $word"
    quit
  end
  let fmhz = fz/1e6
  echo "g1 word $word: f0 $&fmhz MHz"
  set f0list = ( $f0list $&fz )
  let fa = fz*0.95
  let fb = fz*1.5
  set fa = $&fa
  set fb = $&fb
end
echo $f0list > f0.txt
.endc
.end
