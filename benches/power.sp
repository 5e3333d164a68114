supply power with both words 1111

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=15 g2w=15
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp vcm 0
vsn sn vcm 0
.save i(vdd) v(vdd)

.control
set num_threads=1
tran 0.1n 60n 0 0.1n

* stop without a figure when the transient ended early
let last = time[length(time) - 1]
if last < 59.9e-9
  echo "transient stopped at $&last s"
  quit
end

* average power over the last 20 ns
meas tran current avg i(vdd) from=40n to=60n
meas tran supply avg v(vdd) from=40n to=60n
let power = -current*supply*1e3
echo "power_mw = $&power"
.endc
.end
