CMFB loop phase margin over all codes

.include cells/gm2.spice
.include cells/biquad.spice
.include benches/codedrv.spice

* Direct Newton from the guesses further down can take more than the default 100 iterations.
* The default sparse solver: with KLU the first operating point on the extracted gm1 failed every
* stepping and the transient fallback. rshunt puts 1 pS on every node, because with the extracted
* bias and the coupled buffer every stepping failed at slow and slow_bcs and each operating point
* fell back to a transient one.
.options itl1=200 rshunt=1e12

* supply and bias
vdd vdd 0 {vdd}
xbias vbp vbn vbcn vbcp vcm vbuf vdd 0 bias

* code drivers, each inverter input at vdd for a 0 bit and at 0 for a 1 bit
vc10 c10 0 {vdd}
vc11 c11 0 {vdd}
vc12 c12 0 {vdd}
vc13 c13 0 {vdd}
vc20 c20 0 {vdd}
vc21 c21 0 {vdd}
vc22 c22 0 {vdd}
vc23 c23 0 {vdd}
xd10 c10 g1b0 vdd 0 codedrv
xd11 c11 g1b1 vdd 0 codedrv
xd12 c12 g1b2 vdd 0 codedrv
xd13 c13 g1b3 vdd 0 codedrv
xd20 c20 g2b0 vdd 0 codedrv
xd21 c21 g2b1 vdd 0 codedrv
xd22 c22 g2b2 vdd 0 codedrv
xd23 c23 g2b3 vdd 0 codedrv

* input held at vcm through the 100 ohm source
vsp sp vcm 0
vsn sn vcm 0
rsp sp inp 50
rsn sn inn 50

* common-mode injection at the sense inputs
* Node A's three CMFBs share the sense pair sap and san, node B's CMFB has sbp and sbn.
* One source drives both sides of a pair, so the injection is purely common mode.
vinja inja 0 dc 0 ac 0
einjap sap ap inja 0 1
einjan san an inja 0 1
vinjb injb 0 dc 0 ac 0
einjbp sbp bp injb 0 1
einjbn sbn bn injb 0 1

* transconductors as the filter joins them, sensing through the injection
xin inp inn ap an sap san g2b0 g2b1 g2b2 g2b3 vcm vbp vbn vbcn vbcp vdd 0 gm2
xdamp an ap ap an sap san g2b0 g2b1 g2b2 g2b3 vcm vbp vbn vbcn vbcp vdd 0 gm2
xint ap an bp bn sbp sbn g1b0 g1b1 g1b2 g1b3 vcm vbp vbn vbcn vbcp vdd 0 gm1
xfb bn bp ap an sap san g1b0 g1b1 g1b2 g1b3 vcm vbp vbn vbcn vbcp vdd 0 gm1

* C1, C2 and the node wiring
xnodes ap an bp bn 0 biquad_nodes

* buffer and ADC load on node A
xbuf ap an outp outn vbp vbuf vdd 0 buffer
cl outp outn 0.5p

* operating point guesses, scaled with the supply until the first operating point replaces them
* Every ac analysis starts its operating point from the last ac solution, so Newton needs guesses on the
* unit tails, or it falls back to gmin stepping at slow (about 13 s an operating point, 26 min a corner).
* The tails of gm1 are the only nets inside gm1 below its own level that the bench names.
.param nodea={0.389+0.75*(vdd-1.2)} nodeb={0.381+0.75*(vdd-1.2)} common={0.389+0.75*(vdd-1.2)}
.param pbias={0.678+1.23*(vdd-1.2)} nbias={0.323-0.33*(vdd-1.2)}
.param ncascode={0.682-0.1*(vdd-1.2)} pcascode={0.407+0.45*(vdd-1.2)}
.param ngate=0.42 pgate={vdd-0.452} controlgm2={0.69+1.42*(vdd-1.2)} controlgm1={0.69+1.42*(vdd-1.2)}
.param tailgm2={0.985+0.654*(vdd-1.2)} tailgm1={0.89+0.475*(vdd-1.2)}
* The CMFB's sense nodes sit near 0.36 V at tt and 0.46 V at slow. Without a guess on them the first
* operating point at slow_bcs failed every stepping and was still in the transient fallback after 8 min.
.param sense=0.4
.nodeset v(xbias.ngate)={ngate} v(xbias.pgate)={pgate}
.nodeset v(ap)={nodea} v(an)={nodea} v(sap)={nodea} v(san)={nodea}
.nodeset v(bp)={nodeb} v(bn)={nodeb} v(sbp)={nodeb} v(sbn)={nodeb}
.nodeset v(vcm)={common} v(inp)={common} v(inn)={common}
.nodeset v(vbp)={pbias} v(vbn)={nbias} v(vbcn)={ncascode} v(vbcp)={pcascode}
.nodeset v(xin.cmc)={controlgm2} v(xdamp.cmc)={controlgm2} v(xint.cmc)={controlgm1} v(xfb.cmc)={controlgm1}
.nodeset v(xin.xcm.x)={sense} v(xin.xcm.y)={sense} v(xin.xcm.s)={sense} v(xdamp.xcm.x)={sense} v(xdamp.xcm.y)={sense}
+ v(xdamp.xcm.s)={sense} v(xint.xcm_x)={sense} v(xint.xcm_y)={sense} v(xint.xcm_s)={sense} v(xfb.xcm_x)={sense}
+ v(xfb.xcm_y)={sense} v(xfb.xcm_s)={sense}
.nodeset v(xin.xunits.xf1.t)={tailgm2} v(xin.xunits.xf2.t)={tailgm2} v(xin.xunits.xf3.t)={tailgm2} v(xin.xunits.xf4.t)={tailgm2} v(xin.xunits.xb0u1.t)={tailgm2} v(xin.xunits.xb1u1.t)={tailgm2}
+ v(xin.xunits.xb1u2.t)={tailgm2} v(xin.xunits.xb2u1.t)={tailgm2} v(xin.xunits.xb2u2.t)={tailgm2} v(xin.xunits.xb2u3.t)={tailgm2} v(xin.xunits.xb2u4.t)={tailgm2} v(xin.xunits.xb3u1.t)={tailgm2}
+ v(xin.xunits.xb3u2.t)={tailgm2} v(xin.xunits.xb3u3.t)={tailgm2} v(xin.xunits.xb3u4.t)={tailgm2} v(xin.xunits.xb3u5.t)={tailgm2} v(xin.xunits.xb3u6.t)={tailgm2} v(xin.xunits.xb3u7.t)={tailgm2}
+ v(xin.xunits.xb3u8.t)={tailgm2}
.nodeset v(xdamp.xunits.xf1.t)={tailgm2} v(xdamp.xunits.xf2.t)={tailgm2} v(xdamp.xunits.xf3.t)={tailgm2} v(xdamp.xunits.xf4.t)={tailgm2} v(xdamp.xunits.xb0u1.t)={tailgm2} v(xdamp.xunits.xb1u1.t)={tailgm2}
+ v(xdamp.xunits.xb1u2.t)={tailgm2} v(xdamp.xunits.xb2u1.t)={tailgm2} v(xdamp.xunits.xb2u2.t)={tailgm2} v(xdamp.xunits.xb2u3.t)={tailgm2} v(xdamp.xunits.xb2u4.t)={tailgm2} v(xdamp.xunits.xb3u1.t)={tailgm2}
+ v(xdamp.xunits.xb3u2.t)={tailgm2} v(xdamp.xunits.xb3u3.t)={tailgm2} v(xdamp.xunits.xb3u4.t)={tailgm2} v(xdamp.xunits.xb3u5.t)={tailgm2} v(xdamp.xunits.xb3u6.t)={tailgm2} v(xdamp.xunits.xb3u7.t)={tailgm2}
+ v(xdamp.xunits.xb3u8.t)={tailgm2}
* unit tails of the extracted gm1, found by their devices (make extract)
.include build/layout/gm1_guesses_cmfb.spice


.save v(ap) v(an) v(sap) v(san) v(bp) v(bn) v(sbp) v(sbn)
.save v(xin.cmc) v(xint.cmc) v(xin.xunits.xf1.t) v(xint.xunits_xb0u1_t1) v(xin.xcm.x)
.save v(vdd) v(vcm) v(vbp) v(vbn) v(vbcn) v(vbcp) v(xbias.ngate) v(xbias.pgate)

.control
set num_threads=1

* settle the all-zero code, and seed later operating points from it
op
let supply = v(vdd)
set supply = $&supply
let offset = floor(1e4*((v(ap) + v(an))/2 - v(vcm)) + 0.5)/10
echo "node A common mode at both words 0000: $&offset mV from vcm"
let offset = floor(1e4*((v(bp) + v(bn))/2 - v(vcm)) + 0.5)/10
echo "node B common mode at both words 0000: $&offset mV from vcm"
let guess = v(ap)
alterparam nodea = $&guess
let guess = v(bp)
alterparam nodeb = $&guess
let guess = v(vcm)
alterparam common = $&guess
let guess = v(vbp)
alterparam pbias = $&guess
let guess = v(vbn)
alterparam nbias = $&guess
let guess = v(vbcn)
alterparam ncascode = $&guess
let guess = v(vbcp)
alterparam pcascode = $&guess
let guess = v(xbias.ngate)
alterparam ngate = $&guess
let guess = v(xbias.pgate)
alterparam pgate = $&guess
let guess = v(xin.cmc)
alterparam controlgm2 = $&guess
let guess = v(xint.cmc)
alterparam controlgm1 = $&guess
let guess = v(xin.xunits.xf1.t)
alterparam tailgm2 = $&guess
let guess = v(xint.xunits_xb0u1_t1)
alterparam tailgm1 = $&guess
let guess = v(xin.xcm.x)
alterparam sense = $&guess
reset

set least = 1000
set leastgain = 1000
set failures = 0

* g1 words at g2 0000 and 1111, then g2 words at g1 0000 and 1111
foreach sweep 1 2
  if $sweep = 1
    set words = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set words = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
  end
  foreach other 0 15
    foreach word $words

      * set the code at the driver inputs
      if $sweep = 1
        let g1 = $word
        let g2 = $other
      else
        let g1 = $other
        let g2 = $word
      end
      set g1bits = ""
      set g2bits = ""
      foreach k 3 2 1 0
        let bit = floor(g1/2^$k) - 2*floor(g1/2^($k+1))
        let level = $supply*(1 - bit)
        alter vc1$k dc = $&level
        set g1bits = "$g1bits$&bit"
        let bit = floor(g2/2^$k) - 2*floor(g2/2^($k+1))
        let level = $supply*(1 - bit)
        alter vc2$k dc = $&level
        set g2bits = "$g2bits$&bit"
      end

      foreach node 1 2
        * inject at one node, the other loop stays closed
        if $node = 1
          setcs name = A
          alter vinja acmag = 1
          alter vinjb acmag = 0
        else
          setcs name = B
          alter vinja acmag = 0
          alter vinjb acmag = 1
        end
        ac dec 10 1k 10g
        if $node = 1
          let loop = -(v(ap) + v(an))/(v(sap) + v(san))
        else
          let loop = -(v(bp) + v(bn))/(v(sbp) + v(sbn))
        end

        * find unity gain and the phase there
        * The loop gain is minus the real node over its sense node, both common mode. Its phase is
        * unwrapped from 1 kHz, where negative feedback puts it near 0.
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
          let lowgain = gain[0]
          let shown = floor(margin*10 + 0.5)/10
          let megahertz = floor(crossing/1e5 + 0.5)/10
          let decibels = floor(lowgain*10 + 0.5)/10
          echo "node $name g1 $g1bits g2 $g2bits: $&shown deg, crossover $&megahertz MHz, loop gain $&decibels dB at 1 kHz"
          if margin < $least
            set least = $&margin
            setcs worst = "node $name, g1 $g1bits, g2 $g2bits, crossover $&megahertz MHz"
          end
          if lowgain < $leastgain
            set leastgain = $&lowgain
            setcs weakest = "node $name, g1 $g1bits, g2 $g2bits"
          end
        else
          echo "node $name g1 $g1bits g2 $g2bits: no clean unity-gain crossing"
          let count = $failures + 1
          set failures = $&count
        end
      end
    end
  end
end

* report the least margin and the least low-frequency loop gain
if $failures = 0
  echo "least margin at $worst"
  echo "phase_margin_deg = $least"
  echo "least loop gain at $weakest"
  echo "dc_loop_gain_db = $leastgain"
else
  echo "no figure, loops without a clean unity-gain crossing: $failures"
end
.endc

.end
