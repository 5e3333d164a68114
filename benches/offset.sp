output offset with both words 0000

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=0
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp vcm 0
vsn sn vcm 0
.save v(outp) v(outn)

.control
set num_threads=1

* An operating point can settle in a wrong state without notice, so the offset comes from a transient.
tran 0.1n 120n 0 0.1n

* stop without a figure when the transient ended early
let last = time[length(time) - 1]
if last < 119.9e-9
  echo "transient stopped at $&last s"
  quit
end

* offset over the last 30 ns
let vd = v(outp) - v(outn)
meas tran early avg vd from=60n to=90n
meas tran late avg vd from=90n to=120n
let drift = abs(late - early)*1e3
echo "offset drift over the last 30 ns: $&drift mV"
let offset = late*1e3
echo "offset_mv = $&offset"
.endc
.end
