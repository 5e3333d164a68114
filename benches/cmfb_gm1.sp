CMFB loop phase margin of gm1 alone over every g1 word

* gm1 and bias come from the configuration, biquad_nodes from the filter
.include cells/biquad.spice

* Direct Newton from the guesses can take more than the default 100 iterations. rshunt puts 1 pS
* on every node, because without it KLU finds the extracted folding nodes singular at slow.
.options klu itl1=200 rshunt=1e12

* supply and bias
vdd vdd 0 {vdd}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias

* code bits through CMOS inverters, each inverter input 0 or vdd
.include benches/codedrv.spice
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
xd0 c0 b0 vdd 0 codedrv
xd1 c1 b1 vdd 0 codedrv
xd2 c2 b2 vdd 0 codedrv
xd3 c3 b3 vdd 0 codedrv

* inputs held at vcm through the 100 ohm source
rsp vcm inp 50
rsn vcm inn 50

* common-mode injection at the sense inputs
* One source drives both sense inputs, so the injection is purely common mode.
vinj inj 0 dc 0 ac 1
einjp sbp bp inj 0 1
einjn sbn bn inj 0 1

* transconductor under test on node B, its CMFB sensing through the injection
xdut inp inn bp bn sbp sbn b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd 0 gm1

* GM_FB as node B's load, with its own loop closed on node A
xfb bn bp ap an ap an b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd 0 gm1

* C1 and C2 with the node wiring
xnodes ap an bp bn 0 biquad_nodes

* starting guesses, scaled with the supply
.param guess_node={0.385+0.75*(vdd-1.2)} guess_cmc={vdd-0.5} guess_vbp={0.678+1.23*(vdd-1.2)}
.param guess_vbn={0.323-0.33*(vdd-1.2)} guess_vbcn={0.682-0.1*(vdd-1.2)} guess_vbcp={0.407+0.45*(vdd-1.2)}
.nodeset v(ap)={guess_node} v(an)={guess_node} v(bp)={guess_node} v(bn)={guess_node}
.nodeset v(sbp)={guess_node} v(sbn)={guess_node} v(vcm)={guess_node} v(inp)={guess_node} v(inn)={guess_node}
.nodeset v(vbp)={guess_vbp} v(vbn)={guess_vbn} v(vbcn)={guess_vbcn} v(vbcp)={guess_vbcp}
.nodeset v(xdut.cmc)={guess_cmc} v(xfb.cmc)={guess_cmc}
.nodeset v(xbias.ngate)=0.42 v(xbias.pgate)={vdd-0.452}

* unit tails of the extracted gm1, found by their devices (make extract)
* Without them every operating point at slow went through gmin stepping.
.param guess_tail={vdd-0.34}
.include build/layout/gm1_guesses_gm1.spice

.save v(bp) v(bn) v(sbp) v(sbn) v(vdd)

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
set least = 1000
set failures = 0

foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * set the code, bit k high when its inverter input is low
  let code = $word
  set bits = ""
  foreach k 3 2 1 0
    let bit = floor(code/2^$k) - 2*floor(code/2^($k+1))
    let level = $supply*(1 - bit)
    alter vc$k dc = $&level
    set bits = "$bits$&bit"
  end

  ac dec 10 1k 10g
  let loop = -(v(bp) + v(bn))/(v(sbp) + v(sbn))

  * find unity gain and the phase there
  * The phase is unwrapped from 1 kHz, where negative feedback puts it near 0.
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let top = length(gain) - 1
  let crossing = 0
  let lastcrossing = 0
  meas ac crossing when gain=0 fall=1
  meas ac lastcrossing when gain=0 fall=last
  if crossing > 0 & abs(phase[0]) < 45 & gain[top] < 0
    meas ac firstlag find phase at=$&crossing
    meas ac lastlag find phase at=$&lastcrossing
    let margin = 180 + firstlag
    if lastlag < firstlag
      let margin = 180 + lastlag
    end
    let shown = floor(margin*10 + 0.5)/10
    let megahertz = floor(crossing/1e5 + 0.5)/10
    let lowgain = floor(gain[0]*10 + 0.5)/10
    echo "g1 $bits: $&shown deg, crossover $&megahertz MHz, low-frequency loop gain $&lowgain dB"
    if margin < $least
      set least = "$&margin"
      setcs worst = "g1 $bits, crossover $&megahertz MHz"
    end
  else
    echo "g1 $bits: no clean unity-gain crossing"
    let count = $failures + 1
    set failures = "$&count"
  end
end

* report the least margin
if $failures = 0
  echo "least margin at $worst"
  echo "phase_margin_deg = $least"
else
  echo "no figure, words without a clean unity-gain crossing: $failures"
end
.endc

.end
