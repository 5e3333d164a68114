* g1 word nearest 50 MHz at the bench's g2 word
* Included after the starting guesses. Leaves the word in $word and its f0 in $fword, and stops
* ngspice, so the bench prints no figure, when a phase zero is missing.

.control

* f0 of word 0000 from the phase zero
* Word 0000 is measured first, so it is compared fairly when no word lies below 50 MHz.
set word = 0
alterparam g1w = 0
reset
ac dec 20 10e6 200e6
let phase = ph(v(outp) - v(outn))
let fz = 0
meas ac fz when phase=0 fall=1
if fz = 0
  echo "no phase zero between 10 and 200 MHz at g1 word 0"
  quit
end
set fword = $&fz

* bisect for the last word below 50 MHz
* Each f0 is kept in the const plot, which outlives the analyses, so the word above the result is not
* simulated twice.
setplot const
let word50_f0 = vector(16)*0
foreach b 8 4 2 1
  let trial = $word + $b
  set trialword = $&trial
  alterparam g1w = $trialword
  reset
  ac dec 20 10e6 200e6
  let phase = ph(v(outp) - v(outn))
  let fz = 0
  meas ac fz when phase=0 fall=1
  if fz = 0
    echo "no phase zero between 10 and 200 MHz at g1 word $trialword"
    quit
  end
  let const.word50_f0[$trialword] = fz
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
  let fz = const.word50_f0[$nextword]
  if fz = 0
    alterparam g1w = $nextword
    reset
    ac dec 20 10e6 200e6
    let phase = ph(v(outp) - v(outn))
    let fz = 0
    meas ac fz when phase=0 fall=1
    if fz = 0
      echo "no phase zero between 10 and 200 MHz at g1 word $nextword"
      quit
    end
  end
  let fmhz = fz/1e6
  echo "g1 word $nextword: f0 $&fmhz MHz"
  if fz - 50e6 < 50e6 - $fword
    set word = $nextword
    set fword = $&fz
  end
end
echo "g1 word nearest 50 MHz: $word"
.endc
