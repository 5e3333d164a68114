tuning range at g2 word 1000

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

* find f0 at both ends of the g1 word
foreach word 0 15
  alterparam g1w = $word
  reset
  ac dec 100 8e6 200e6
  let slope = deriv(vm(outp, outn))
  let f0 = 0
  meas ac f0 when slope=0 fall=1
  if f0 = 0
    echo "no response peak between 8 and 200 MHz at g1 word $word"
    quit
  end
  let mhz = f0/1e6
  if $word = 0
    set lowest = $&mhz
  else
    set highest = $&mhz
  end
end
echo "f0_lowest_mhz = $lowest"
echo "f0_highest_mhz = $highest"
.endc
.end
