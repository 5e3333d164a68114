CMFB loop phase margin over all codes

.include cells/gm1.spice
.include cells/gm2.spice
.include cells/biquad.spice

* Direct Newton from the guesses further down can take more than the default 100 iterations.
.options klu itl1=200

* supply and bias
vdd vdd 0 {vdd}
xbias vbp vbn vbcn vbcp vcm vdd 0 bias

* code bits, each 0 or 1 times vdd
eg1b0 g1b0 0 vdd 0 0
eg1b1 g1b1 0 vdd 0 0
eg1b2 g1b2 0 vdd 0 0
eg1b3 g1b3 0 vdd 0 0
eg2b0 g2b0 0 vdd 0 0
eg2b1 g2b1 0 vdd 0 0
eg2b2 g2b2 0 vdd 0 0
eg2b3 g2b3 0 vdd 0 0

* input held at vcm through the 100 ohm source
vsp sp vcm 0
vsn sn vcm 0
rsp sp inp 50
rsn sn inn 50

* common-mode injection
* The CMFB inputs sit on sense nodes, one pair for node A and one for node B.
* One source drives both sides of a pair, so the injection is purely common mode.
vinja inja 0 dc 0 ac 0
einjap sap ap inja 0 1
einjan san an inja 0 1
vinjb injb 0 dc 0 ac 0
einjbp sbp bp injb 0 1
einjbn sbn bn injb 0 1

* transconductors, each unit array with its CMFB sensing through the injection
xin inp inn ap an g2b0 g2b1 g2b2 g2b3 cmcin vbp vbn vbcn vbcp vdd 0 gm2_array
xincm sap san vcm cmcin vbp vdd 0 cmfb
xdamp an ap ap an g2b0 g2b1 g2b2 g2b3 cmcdamp vbp vbn vbcn vbcp vdd 0 gm2_array
xdampcm sap san vcm cmcdamp vbp vdd 0 cmfb
xint ap an bp bn g1b0 g1b1 g1b2 g1b3 cmcint vbp vbn vbcn vbcp vdd 0 gm1_array
xintcm sbp sbn vcm cmcint vbp vdd 0 cmfb
xfb bn bp ap an g1b0 g1b1 g1b2 g1b3 cmcfb vbp vbn vbcn vbcp vdd 0 gm1_array
xfbcm sap san vcm cmcfb vbp vdd 0 cmfb

* C1, C2 and the node wiring
xnodes ap an bp bn 0 biquad_nodes

* buffer and ADC load on node A
xbuf ap an outp outn vbp vdd 0 buffer
cl outp outn 0.5p

* operating point guesses, scaled with the supply until the first operating point replaces them
* The unit tails and the bias generator's gates are set as well, because without them Newton
* fails at the slow and fast corners and gmin stepping can fail too.
.param nodea={0.389+0.75*(vdd-1.2)} nodeb={0.381+0.75*(vdd-1.2)} common={0.389+0.75*(vdd-1.2)}
.param controlgm2={vdd-0.5} controlgm1={vdd-0.5} pbias={0.678+1.23*(vdd-1.2)} nbias={0.323-0.33*(vdd-1.2)}
.param ncascode={0.682-0.1*(vdd-1.2)} pcascode={0.407+0.45*(vdd-1.2)} tailgm2=0.86 tailgm1=0.86
.param ngate=0.42 pgate={vdd-0.452}
.nodeset v(xbias.ngate)={ngate} v(xbias.pgate)={pgate}
.nodeset v(ap)={nodea} v(an)={nodea} v(sap)={nodea} v(san)={nodea}
.nodeset v(bp)={nodeb} v(bn)={nodeb} v(sbp)={nodeb} v(sbn)={nodeb}
.nodeset v(vcm)={common} v(inp)={common} v(inn)={common}
.nodeset v(cmcin)={controlgm2} v(cmcdamp)={controlgm2} v(cmcint)={controlgm1} v(cmcfb)={controlgm1}
.nodeset v(vbp)={pbias} v(vbn)={nbias} v(vbcn)={ncascode} v(vbcp)={pcascode}
.nodeset v(xin.xf1.t)={tailgm2} v(xin.xf2.t)={tailgm2} v(xin.xf3.t)={tailgm2} v(xin.xf4.t)={tailgm2} v(xin.xb0u1.t)={tailgm2} v(xin.xb1u1.t)={tailgm2}
+ v(xin.xb1u2.t)={tailgm2} v(xin.xb2u1.t)={tailgm2} v(xin.xb2u2.t)={tailgm2} v(xin.xb2u3.t)={tailgm2} v(xin.xb2u4.t)={tailgm2} v(xin.xb3u1.t)={tailgm2}
+ v(xin.xb3u2.t)={tailgm2} v(xin.xb3u3.t)={tailgm2} v(xin.xb3u4.t)={tailgm2} v(xin.xb3u5.t)={tailgm2} v(xin.xb3u6.t)={tailgm2} v(xin.xb3u7.t)={tailgm2}
+ v(xin.xb3u8.t)={tailgm2}
.nodeset v(xdamp.xf1.t)={tailgm2} v(xdamp.xf2.t)={tailgm2} v(xdamp.xf3.t)={tailgm2} v(xdamp.xf4.t)={tailgm2} v(xdamp.xb0u1.t)={tailgm2} v(xdamp.xb1u1.t)={tailgm2}
+ v(xdamp.xb1u2.t)={tailgm2} v(xdamp.xb2u1.t)={tailgm2} v(xdamp.xb2u2.t)={tailgm2} v(xdamp.xb2u3.t)={tailgm2} v(xdamp.xb2u4.t)={tailgm2} v(xdamp.xb3u1.t)={tailgm2}
+ v(xdamp.xb3u2.t)={tailgm2} v(xdamp.xb3u3.t)={tailgm2} v(xdamp.xb3u4.t)={tailgm2} v(xdamp.xb3u5.t)={tailgm2} v(xdamp.xb3u6.t)={tailgm2} v(xdamp.xb3u7.t)={tailgm2}
+ v(xdamp.xb3u8.t)={tailgm2}
.nodeset v(xint.xf1.t1)={tailgm1} v(xint.xf1.t2)={tailgm1} v(xint.xf2.t1)={tailgm1} v(xint.xf2.t2)={tailgm1} v(xint.xf3.t1)={tailgm1} v(xint.xf3.t2)={tailgm1}
+ v(xint.xf4.t1)={tailgm1} v(xint.xf4.t2)={tailgm1} v(xint.xb0u1.t1)={tailgm1} v(xint.xb0u1.t2)={tailgm1} v(xint.xb1u1.t1)={tailgm1} v(xint.xb1u1.t2)={tailgm1}
+ v(xint.xb1u2.t1)={tailgm1} v(xint.xb1u2.t2)={tailgm1} v(xint.xb2u1.t1)={tailgm1} v(xint.xb2u1.t2)={tailgm1} v(xint.xb2u2.t1)={tailgm1} v(xint.xb2u2.t2)={tailgm1}
+ v(xint.xb2u3.t1)={tailgm1} v(xint.xb2u3.t2)={tailgm1} v(xint.xb2u4.t1)={tailgm1} v(xint.xb2u4.t2)={tailgm1} v(xint.xb3u1.t1)={tailgm1} v(xint.xb3u1.t2)={tailgm1}
+ v(xint.xb3u2.t1)={tailgm1} v(xint.xb3u2.t2)={tailgm1} v(xint.xb3u3.t1)={tailgm1} v(xint.xb3u3.t2)={tailgm1} v(xint.xb3u4.t1)={tailgm1} v(xint.xb3u4.t2)={tailgm1}
+ v(xint.xb3u5.t1)={tailgm1} v(xint.xb3u5.t2)={tailgm1} v(xint.xb3u6.t1)={tailgm1} v(xint.xb3u6.t2)={tailgm1} v(xint.xb3u7.t1)={tailgm1} v(xint.xb3u7.t2)={tailgm1}
+ v(xint.xb3u8.t1)={tailgm1} v(xint.xb3u8.t2)={tailgm1}
.nodeset v(xfb.xf1.t1)={tailgm1} v(xfb.xf1.t2)={tailgm1} v(xfb.xf2.t1)={tailgm1} v(xfb.xf2.t2)={tailgm1} v(xfb.xf3.t1)={tailgm1} v(xfb.xf3.t2)={tailgm1}
+ v(xfb.xf4.t1)={tailgm1} v(xfb.xf4.t2)={tailgm1} v(xfb.xb0u1.t1)={tailgm1} v(xfb.xb0u1.t2)={tailgm1} v(xfb.xb1u1.t1)={tailgm1} v(xfb.xb1u1.t2)={tailgm1}
+ v(xfb.xb1u2.t1)={tailgm1} v(xfb.xb1u2.t2)={tailgm1} v(xfb.xb2u1.t1)={tailgm1} v(xfb.xb2u1.t2)={tailgm1} v(xfb.xb2u2.t1)={tailgm1} v(xfb.xb2u2.t2)={tailgm1}
+ v(xfb.xb2u3.t1)={tailgm1} v(xfb.xb2u3.t2)={tailgm1} v(xfb.xb2u4.t1)={tailgm1} v(xfb.xb2u4.t2)={tailgm1} v(xfb.xb3u1.t1)={tailgm1} v(xfb.xb3u1.t2)={tailgm1}
+ v(xfb.xb3u2.t1)={tailgm1} v(xfb.xb3u2.t2)={tailgm1} v(xfb.xb3u3.t1)={tailgm1} v(xfb.xb3u3.t2)={tailgm1} v(xfb.xb3u4.t1)={tailgm1} v(xfb.xb3u4.t2)={tailgm1}
+ v(xfb.xb3u5.t1)={tailgm1} v(xfb.xb3u5.t2)={tailgm1} v(xfb.xb3u6.t1)={tailgm1} v(xfb.xb3u6.t2)={tailgm1} v(xfb.xb3u7.t1)={tailgm1} v(xfb.xb3u7.t2)={tailgm1}
+ v(xfb.xb3u8.t1)={tailgm1} v(xfb.xb3u8.t2)={tailgm1}

.save v(ap) v(an) v(sap) v(san) v(bp) v(bn) v(sbp) v(sbn)
.save v(vcm) v(cmcin) v(cmcint) v(vbp) v(vbn) v(vbcn) v(vbcp) v(xin.xf1.t) v(xint.xf1.t1)
.save v(xbias.ngate) v(xbias.pgate)

.control
set num_threads=1

* settle the all-zero code, and seed later operating points from it
op
let guess = v(ap)
alterparam nodea = $&guess
let guess = v(bp)
alterparam nodeb = $&guess
let guess = v(vcm)
alterparam common = $&guess
let guess = v(cmcin)
alterparam controlgm2 = $&guess
let guess = v(cmcint)
alterparam controlgm1 = $&guess
let guess = v(vbp)
alterparam pbias = $&guess
let guess = v(vbn)
alterparam nbias = $&guess
let guess = v(vbcn)
alterparam ncascode = $&guess
let guess = v(vbcp)
alterparam pcascode = $&guess
let guess = v(xin.xf1.t)
alterparam tailgm2 = $&guess
let guess = v(xint.xf1.t1)
alterparam tailgm1 = $&guess
let guess = v(xbias.ngate)
alterparam ngate = $&guess
let guess = v(xbias.pgate)
alterparam pgate = $&guess
reset

set least = 1000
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

      * set the code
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
        alter eg1b$k gain = $&bit
        set g1bits = "$g1bits$&bit"
        let bit = floor(g2/2^$k) - 2*floor(g2/2^($k+1))
        alter eg2b$k gain = $&bit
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
          let shown = floor(margin*10 + 0.5)/10
          let megahertz = floor(crossing/1e5 + 0.5)/10
          echo "node $name g1 $g1bits g2 $g2bits: $&shown deg, crossover $&megahertz MHz"
          if margin < $least
            set least = $&margin
            setcs worst = "node $name, g1 $g1bits, g2 $g2bits, crossover $&megahertz MHz"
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

* report the least margin
if $failures = 0
  echo "least margin at $worst"
  echo "phase_margin_deg = $least"
else
  echo "no figure, loops without a clean unity-gain crossing: $failures"
end
.endc

.end
