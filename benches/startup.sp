bias generator start-up

.options method=gear reltol=1e-4

* supply ramp from zero
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
vsense supply vdd 0

xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias

* gate load of the whole filter
* Values from an AC probe of each bias net in the biquad at typical (vbp 61 pF, vbn 27 pF, vbcp 1.1 pF,
* vbcn 0.53 pF, vcm 0.47 pF). PMOS gates return to the supply, NMOS gates to ground.
xcbp vbp supply cap_cmim w=200u l=200u
xcbn vbn 0 cap_cmim w=134u l=134u
xcbcp vbcp supply cap_cmim w=27u l=27u
xcbcn vbcn 0 cap_cmim w=19u l=19u
xcvcm vcm 0 cap_cmim w=18u l=18u

* The operating point must land in the conducting state even with a broken start-up circuit.
.nodeset v(xbias.ngate)=0.4 v(xbias.pgate)={vdd-0.45}

.control
set num_threads=1

* designed current at full supply
op
let design = i(vsense)*1e6
echo "designed bias current $&design uA"
set designed = $&design

* start-up from zero
tran 10n 20u 0 10n uic
let current = i(vsense)*1e6

* Vector arithmetic instead of meas, so a missing crossing cannot leave a stale value.
let window = time ge 19u
let final = mean(current*window)/mean(window)
echo "final bias current $&final uA"

* last time outside the 2 % band, from the end of the ramp
let outside = abs(current - final) gt 0.02*abs(final)
let settling = (vecmax(time*outside) - 1u)*1e6
if settling lt 0
  let settling = 0
end

* A generator that never started also settles, on its leakage.
let deviation = abs(final/$designed - 1)
if deviation gt 0.1
  echo "bias generator did not start: final current $&final uA, designed $designed uA"
  let settling = 1000
end

echo "settling_us = $&settling"
.endc

.end
