output offset with both words 0000

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w=0
* KLU gives the same figures as the default solver, most runs in about half the time
.options method=gear reltol=1e-4 klu
vsp sp vcm 0
vsn sn vcm 0
.save v(outp) v(outn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(vcm) v(xdut.vbuf) v(xdut.xbuf.gp) v(xdut.xbuf.gn)

.control
set num_threads=1

* operating point
op
let gate_p = abs(v(xdut.xbuf.gp) - v(xdut.vbuf))*1e3
let gate_n = abs(v(xdut.xbuf.gn) - v(xdut.vbuf))*1e3
let common_a = abs((v(xdut.ap) + v(xdut.an))/2 - v(vcm))*1e3
let common_b = abs((v(xdut.bp) + v(xdut.bn))/2 - v(vcm))*1e3
let op_offset = (v(outp) - v(outn))*1e3
let op_node_a = (v(xdut.ap) - v(xdut.an))*1e3
set offset_value = "$&op_offset"
set node_a_value = "$&op_node_a"
echo "follower gates from vbuf: $&gate_p and $&gate_n mV"
echo "nodes A and B from vcm: $&common_a and $&common_b mV"

* A failed operating point silently becomes a transient one, which can leave the coupling capacitors
* charging or a common-mode loop in a wrong state. At a true operating point the rhigh resistors carry
* only the follower's gate current (about 11 uV of drop at tt), so the follower gates sit at vbuf,
* and the CMFB holds both nodes near vcm.
if gate_p gt 0.1 or gate_n gt 0.1
  echo "operating point not converged: follower gates off vbuf"
  quit
end
if common_a gt 30 or common_b gt 30
  echo "operating point in a wrong state: nodes A and B off vcm"
  quit
end

* confirm that the operating point holds in a short transient from it
tran 0.1n 20n 0 0.1n
let last = time[length(time) - 1]
if last < 19.9e-9
  echo "transient stopped at $&last s"
  quit
end
let vd = v(outp) - v(outn)
meas tran late avg vd from=10n to=20n
let drift = abs(late*1e3 - $offset_value)
echo "offset drift from the operating point over 20 ns: $&drift mV"
if drift gt 0.05
  echo "operating point does not hold in the transient"
  quit
end

echo "offset_mv = $offset_value"
echo "node_a_offset_mv = $node_a_value"
.endc
.end
