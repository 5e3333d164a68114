Design notes
============

Each note records a failure met while sizing the first circuit, its cause and
the fix. Figures are from development runs at typical unless a corner is
named.

Common-mode accuracy against CMFB loop gain
-------------------------------------------

With bias lines from plain diodes, nodes A and B sat 140 mV and 50 mV above
vcm. The sinks and loads disagreed by about 5 % in current, and a CMFB whose
gain is low enough for a stable loop near 100 MHz moves the common mode by
tens of millivolts for such an error. The fix is in the bias generator. vbn
comes from a replica of two g1 half circuits with their pairs on vcm and the
sink drain at the folding-node voltage, so the sink copies twice the real tail
current at the real drain voltages (ratio 2.00 to 2.02 over the corners). Node
A and node B now sit within 1 to 8 mV of vcm at typical. The CMFB carries a
bleed current into its sense diode, which halves its gain.

The cmfb bench shows the cost of that low gain. The loops cross at 9 to 21 MHz
with 101 to 121 degrees of margin, and their DC loop gain is only 16 to 20 dB,
so nodes A and B sit 20 mV and 32 mV below vcm at slow. Scaling the measured
loop by a flat factor of 2 would still leave 81 degrees, so the next revision
should raise the gain, for example with a larger cmc share of the unit loads.
Node B, with a single CMFB, is the weakest loop at every corner.

Narrow cmc devices in the g2 unit
---------------------------------

The g2 unit's cmc devices were first 0.2 um wide and conducted as much as the
1 um devices of the g1 unit at the same gate voltage, so the three CMFBs of
node A ran against their limits. The cmc diode of each transconductor is now
made of fingers of its own unit's cmc device, placed beside the CMFB in
cells/gm1.spice and cells/gm2.spice.

Sink-to-tail ratio of the g2 unit
---------------------------------

A 4 um g2 sink against the 5 um fingers of the g1 sink gave a sink-to-tail
ratio of 1.79 to 1.91 instead of 2. The g2 unit was rescaled to a quarter of
the g1 unit, with one g1 sink finger and two g1 tail fingers, at 11 uA a unit.
The g2 transconductors draw 0.42 mA against the 0.35 mA of the budget.

Sink in triode
--------------

A 14/3 um sink at 22 uA had a Vdsat near 0.19 V and sat at the edge of
saturation with its drain at 0.17 V, adding 18 fF of intrinsic drain
capacitance and 20 uS of output conductance. It is now 20/2 um (40 um2,
Vdsat 0.14 V at typical).

Folding-node pole
-----------------

The folding node carries 48 fF (sink overlap and junction, input and dummy
drains, the neutralizing MIM and the cascode source) against a cascode gm of
240 uS, so its pole is at 800 MHz instead of the 1.5 GHz of the budget. The
budget is not met. The series rppd of C1 and C2 was first raised from 340 ohm to
1.4 kohm so that its lead cancels the lag at typical. Before that change the
integrator excess phase had narrowed the bandwidth at g1 1111 to 2.3 MHz,
against 11.6 MHz after it.
At fast the residual lag is larger. With 1.4 kohm the ringdown bench gave a
decay ratio of 0.75 at g1 1111, g2 0000 at fast (0.35 at typical and 0.25 at
slow), which missed the loop_stability row. The resistor is now 1.6 kohm,
which gives 0.44 at fast, and the narrowest bandwidth at fast grows from 6.9
to 7.7 MHz against its 8 MHz row. At 1.8 kohm the decay ratio at fast was
0.26 but the narrowest bandwidth reached 8.6 MHz. Both margins stay thin until
the folding-node pole and the unit output conductance improve.

Unit output conductance
-----------------------

The g1 unit's differential output conductance is 0.55 uS against a G of
42 uS, a DC gain of 38 dB against the 55 dB of the budget. The NMOS side
dominates: the 0.15 um cascode has an intrinsic gain of 9 and the sink sits
50 mV above its Vdsat. The loss adds about 2 MHz to every bandwidth at
typical instead of 0.8 MHz. The budget is not met in this circuit.

Degeneration and the body effect
--------------------------------

The input devices sit in wells at vdd, so the body effect adds to the source
degeneration and G was 35 uS with 12 kohm. The resistor is 9 kohm, which
gives 42 uS at typical.

Parasitic share of C1 and C2
----------------------------

The unit inputs, outputs and wiring add about 0.9 pF to each differential
node, so the MIM halves were cut from 0.65 pF to 0.33 pF to bring f0 to 19.6
to 84.7 MHz at typical. More than half of C1 and C2 is now device
capacitance, which does not follow the MIM corner.

Operating point convergence
---------------------------

The operating point of the whole filter failed gmin and source stepping and
fell back to a transient operating point of 60 to 100 s in every analysis, and
some mismatch samples failed outright. The idle pair of each unit left its
sources floating, so parking switches now pull the idle pair's sources to
ground. The benches set starting guesses (.nodeset) on nodes A and B, the cmc
lines, the bias lines, the beta multiplier and every unit tail, and a bench
that needs several operating points takes those guesses from its first one
(alterparam, then reset, in benches/guesses.spice). Later operating points then converge in a few
Newton iterations, and the whole sign-off run went from 31 to about 12
minutes on 8 cores. The start-up speed-up paths of the bias generator make
convergence harder, and are kept because they halve the start-up time at
slow.

The cmfb bench first used fixed typical guesses and left out the beta
multiplier's gates. Raising the lead resistor from 1.4 to 1.6 kohm then made its first
operating point at slow fail gmin stepping, source stepping and the transient
fallback, and the bench ran out of time in the sign-off run. Its guesses now
scale with the supply like those of the filter fixture and include the beta
multiplier's gates. The first operating point at slow converges in dynamic
gmin stepping, and the bench takes about 3 minutes at each corner.

Common-mode kick at a code change
---------------------------------

The retune run (``make retune``, record in runs/retune_tt.txt) changes both
words from 0111 to 1000 under a 50 MHz tone. Nodes A and B dip by 83 mV and
85 mV and settle within 5 mV in about 30 ns. The parking switches hold the
idle pair's sources at ground, so a unit that turns on must first charge its
pair sources from 0 to about 0.85 V from its own tail, and the folding nodes
lose that current meanwhile. Parking the idle sources near their operating
voltage, or steering the tail into the dummy pair without grounding it, would
remove most of the kick. No row of the specification bounds the excursion yet.
