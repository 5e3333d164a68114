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
A and node B now sit within 1 to 8 mV of vcm at typical.

The first CMFB carried a bleed current into its sense diode, which halved its
gain. Its loops crossed at 9 to 21 MHz with 101 to 121 degrees of margin but
only 16 to 20 dB of DC loop gain, so nodes A and B sat 20 mV and 32 mV below
vcm at slow. The bleed is removed and the cmc mirror is four times the sense
diode, so the cmc current range is now 0 to 2 times its nominal value. The
mirror devices are 0.5 um long, because at 1 um the sense node's pole cost
about 10 degrees. The gain rose by about 6 dB at every corner, to 21 to 27 dB,
with 85 to 90 degrees of margin and nodes A and B within 4 and 10 mV of vcm at
slow (cmfb bench, development runs on the present g1 unit). The 30 dB aimed
for is not reached. Raising the CMFB gain by a further 12.7 dB gave 29 to 33
dB but only 40 to 68 degrees of margin, because the crossover moved to 92 to
100 MHz, where the loop already lags by 120 to 130 degrees whatever the CMFB
does. A lag network at the sense node would need several picofarads, because
that node is a 1/gm node. The DC gain is held down by the units' common-mode
output conductance (per side and 19 units at tt: 20.9 uS for the g1 array,
5.0 uS for the g2 array). A g1 unit with boosted cascodes (see below) gave
node B 65 dB of loop gain, while node A stayed at 28 dB because of the two g2
arrays. Boosters copied into the g2 unit cut its array's conductance to 0.8 uS,
but then the operating points of the cmfb bench fell to gmin stepping, so they
were not kept.

The CMFB now drives the cmc diode through two mirrors. The fast mirror (xmm,
two fingers) sets the crossover. The slow mirror (xms, 14 fingers) takes its
gate from the sense node x through a triode NMOS (xmr, gate on vdd) onto a PMOS
gate capacitor of about 1.2 pF (xmc), so it adds loop gain only below its pole.
The cmc current stays at 22 uA because three quarters of the vcm side's current
is copied out of x (xmy, four fingers, and xmk, three). The sense diode then
carries a quarter of the x side's current, and it sees 1.75 times the pair's
signal current because the copy falls when the x side's current rises. Every
NMOS finger of the sense devices and mirrors is 0.5/0.5 um and runs at the same
current density, so x and y sit at the same voltage and the mirror ratios hold.
The cmc current can swing from 0 to 8 times its nominal value.

Three versions were run with the cmfb bench over every code. The table gives
the least DC loop gain and the least phase margin over both nodes and all 120
loops, the crossover of the loop with the least margin, and the common mode of
nodes A and B at both words 0000.

.. list-table::
   :header-rows: 1

   * - Version
     - Corner
     - Gain (dB)
     - Margin (deg)
     - Crossover (MHz)
     - Node A, node B (mV)
     - CPU (s)
     - Run (UTC)
   * - 2 fast and 14 slow fingers, 5 um triode, extracted
     - tt
     - 38.4
     - 71.7
     - 23.0
     - +2.1, +1.4
     - 534
     - 15:08
   * -
     - slow
     - 39.0
     - 77.5
     - 18.7
     - -1.7, -2.7
     - 496
     - 15:13
   * -
     - fast
     - 37.0
     - 75.0
     - 25.6
     - +3.4, +2.5
     - 453
     - 15:17
   * - 2 fast and 14 slow fingers, 5 um triode, schematic
     - tt
     - 38.4
     - 81.6
     - 30.9
     - +2.1, +1.4
     - 637
     - 15:02
   * -
     - fast
     - 37.0
     - 84.3
     - 34.2
     - +3.4, +2.5
     - 290
     - 15:02
   * - 3 fast and 13 slow fingers, 5 um triode, schematic
     - tt
     - 38.4
     - 75.3
     - 47.4
     - +2.1, +1.3
     - 659
     - 15:44
   * -
     - slow
     - 39.0
     - 79.5
     - 38.9
     - -1.7, -2.7
     - 406
     - 15:55
   * -
     - fast
     - 37.0
     - 77.0
     - 52.9
     - +3.4, +2.5
     - 375
     - 16:02
   * - 2 fast and 14 slow fingers, 10 um triode, extracted
     - tt
     - 38.4
     - 75.3
     - 24.2
     - +2.2, +1.4
     - 553
     - 15:24
   * -
     - slow
     - 39.0
     - 80.7
     - 19.2
     - -1.7, -2.7
     - 552
     - 15:33
   * -
     - fast
     - 37.0
     - 78.0
     - 26.9
     - +4.1, +3.2
     - 441
     - 15:24
   * -
     - slow_bcs
     - 36.6
     - 80.9
     - 22.9
     - -1.9, -2.7
     - 527
     - 15:57
   * -
     - fast_wcs
     - 39.1
     - 76.7
     - 23.1
     - +4.6, +3.6
     - 495
     - 15:32

Runs are of 2026-12-24. The extracted runs use ``signoff sim
signoff/biquad.toml cmfb``, the schematic runs the same bench with the
schematic gm1.

With the 5 um triode (about 150 kohm, pole near 1 MHz) the DC loop gain rose
to 37.0 to 39.0 dB, against 21.0 to 24.0 dB before, but the margin fell from
80.6 to 85.0 degrees to 71.7 to 77.5 degrees. On the schematic the same
version gave 81.6 degrees at tt (38.4 dB, crossover 31 MHz, run of 15:02
UTC). The extracted gm1 moves node B's crossover down to 19 to 26 MHz, closer
to the zero that the slow path forms at about eight times its pole.
A split of three fast and 13 slow fingers raised node B's crossover on the
schematic to 39 to 53 MHz and cut the margin to 75.3 to 79.5 degrees with the
same DC gain, so the two-finger fast mirror was kept.
The 10 um triode (about 300 kohm) halves the pole and the zero, and returned 3
to 4 degrees at tt, slow and fast with the same DC gain. This version is drawn
in gm1 and meets 30 dB and 65 degrees at the five corners. Nodes A and B sit
within 5 mV of vcm, against up to 12 and 18 mV below vcm at fast before. The
CMFB takes 1,318.5 um2 and gm1 75,010 um2, against 71,069 um2 before.

The slow node needs a starting guess. Without one, the first operating point of
the cmfb bench at slow_bcs failed every stepping and was still in the transient
fallback after 8 min, so the bench now sets the CMFB's sense nodes to 0.4 V
before the first operating point and to its result afterwards. At slow_bcs it
then converges in dynamic gmin stepping, and at tt it gave the same figures
within 0.02 degrees (run of 16:14 UTC, 586 CPU seconds). The five corners took
441 to 553 CPU seconds each, 2,568 in all, against 2,360 seconds in the
clean-clone run of 06:51 UTC (see CPU time of the sign-off run), whose seconds
were counted from file times on a shared machine. The following runs of
2026-12-24 compare the drawn version with the previous revision on the
extracted gm1:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures, previous
     - Figures, now
     - CPU (s), previous
     - CPU (s), now
     - Runs (UTC)
   * - power, slow_bcs
     - 2.3004 mW
     - 2.3011 mW
     - 44
     - 45
     - 16:12, 16:05
   * - startup, tt
     - 0.634 us
     - 0.634 us
     - 1.8
     - 1.7
     - 16:12, 16:07
   * - ringdown, tt and its two crossings
     - 0.3085, 0.5864, 0.3624
     - 0.3095, 0.5913, 0.3619
     - 306
     - 292
     - 16:09, 16:07

The filter fixture has no guess on the new nodes, and both power runs reach
their operating point at slow_bcs in dynamic gmin stepping. The startup bench
holds the bias generator only, so it does not see the CMFB. The ringdown
figures and run time stayed as they were.

gm1's own cmfb_gm1 bench gave 86.4 degrees and 41.6 dB at tt (run of 16:14
UTC, 53 CPU seconds) and 94.1 degrees and 40.9 dB at slow_bcs (run of 16:18
UTC, 417 CPU seconds, every operating point in gmin stepping as before).

The g1 unit's cmc devices were then given four times their area (see Output
offset), which puts four times the gate area on gm1's cmc line and lowers that
node's pole. With both changes the cmfb bench gives 37.1 to 39.6 dB of least
loop gain and 67.0 to 71.5 degrees of least margin over the five corners
(67.0 degrees at tt), with nodes A and B within 5.1 mV of vcm at both words
0000 (runs of 16:30 to 16:42 UTC, one corner a run).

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

The retune run (``make retune``) changes both words from 0111 to 1000 under a
50 MHz tone. With grounded parking switches in both unit types, nodes A and B
dipped by 83 mV and 85 mV and settled within 5 mV in about 30 ns at tt. A
unit that turns on must first charge its pair sources from 0 to about 0.85 V
from its own tail, and the folding nodes lose that current meanwhile.

A keeper on each idle source was tried in the g2 unit: a 0.15/80 um PMOS on
vbp that supplies about 3.5 nA, so the idle source sits near 0.68 V. At a
code change the pair that turns off discharges its source into the folding
nodes while the other pair charges its own, and the two charges nearly cancel.
With keepers in both unit types a development run at tt gave dips of 8 and
10 mV, settled in 2.4 ns, and with keepers in the g2 unit alone 57 and 86 mV.
The idle pairs added 0.7 to 1.1 % to G at word 0000. A single long device was
used because two in series left a middle node that sent every cold operating
point to gmin stepping.

The keepers are not in the circuit. Their 3.5 nA sources made every transient
and operating point of the filter 2 to 4 times slower (the steps bench took
4,086 s at typical, the bandwidth bench 260 s a run), which the CPU budget of
the sign-off run cannot carry, so the g2 unit was returned to its grounded
parking switches. The dip stays open until a keeper is found that ngspice
solves quickly, for example a wider device at a few hundred nA with the G
error that it adds taken into the unit's size.

On the extracted gm1 the dip is larger, because the drawn pair sources carry
their wiring too: 111.5 mV at node A and 135.2 mV at node B at tt, 90.5 and
120.8 mV at slow (runs/retune_tt.txt and runs/retune_slow.txt, 23:28 UTC and
later). The tone now leaves a ripple of about 9 mVpp on node A's common mode,
since the drawn gm1 is not perfectly symmetric, so the retune record first
failed its own check that the common mode has stopped moving: it compared
two 50 ns halves of a 100 ns window, 2.5 tone periods each. The window is
now ten tone periods, and the settling time is taken on the mean over one
tone period (24.4 and 26.9 ns at tt).

The retune run now loads both words through the top cell's register, as the
filter is used: reset, a first load of 0111 on both words, and a second load
of 1000 that the register copies at 304 ns on the third clock edge after the
rise of load, with the register's bits checked before and after the copy.
The register's output edges are slower than the ideal 100 ps steps of the
earlier run, and the dips came out a little smaller: 104.2 mV at node A and
129.6 mV at node B at tt, settled within 5 mV in 24.3 and 26.7 ns, and 80.3
and 113.1 mV at slow, in 26.0 and 30.3 ns (runs/retune_tt.txt of 07:30 UTC
and runs/retune_slow.txt of 07:37 UTC, 553 s of transient each).

Several parking schemes were tried in the retune run at tt on the schematic of
both unit types, with gm1 also taken from its schematic (development runs of
2026-12-24, one ngspice thread each, on a machine shared with other runs). On
the schematic the grounded switches give dips of 86.1 and 95.2 mV. The
settling time is that of the common mode's mean over a tone period, within 5
mV of its final value.

.. list-table:: Retune run at tt on the schematic, words 0111 to 1000
   :header-rows: 1

   * - Idle pair sources
     - Dip at A (mV)
     - Dip at B (mV)
     - Settled (ns)
     - CPU (s)
     - Start (UTC)
   * - on ground (before)
     - 86.1
     - 95.2
     - 23.8 and 24.0
     - 550
     - 14:56
   * - on vbp through PMOS switches
     - 37.1
     - 31.4
     - 81.1 and 82.9
     - 607
     - 14:59
   * - on vbcp
     - 67.5
     - 63.7
     - 123 and 130
     - 596
     - 15:06
   * - on an ideal copy of vbcp
     - 55.2
     - 55.8
     - 22.7 and 22.6
     - 701
     - 15:18
   * - on ground through 0.3/2 um switches
     - 101.8
     - 110.0
     - 24.8 and 25.1
     - 628
     - 15:18
   * - on the folding nodes
     - 11.1
     - 17.2
     - 0
     - 642
     - 15:30
   * - input pair on fn, dummy pair on keepers
     - 12.7
     - 14.2
     - 0
     - 631
     - 16:05
   * - input pair on ground, dummy pair on keepers
     - 43.4
     - 49.5
     - 21.7 and 21.8
     - 681
     - 16:16

PMOS switches of 0.5/0.13 um, gated so that they conduct only while their pair
is idle, parked the idle sources on vbp. The dip fell to about a third, but
the charge of the sources that park lands on vbp, and the common mode took 80
ns to settle. The idle pair then sees a source-gate voltage of vbp minus vcm,
0.29 V at tt and 0.35 V at fast. In the unit characterisation deck
(tools/unit/unit.py) an idle input device of the g1 unit carries 16 nA at tt
and 1.13 uA at fast, and an idle unit adds 0.25 uS and 11.5 uS of G, which is
2.2 % and 91 % of G at word 0000. At fast and word 0000 the operating point of
the filter fell to gmin stepping, vbp dropped from 0.829 to 0.643 V, the
supply current rose from 3.7 to 9.9 mA and node A sat 0.2 V below vcm
(operating points of 14:58 UTC, 20.5 s against 10.7 s). This scheme was
dropped.

The NMOS parking switches were then tied to vbcp instead of ground. That line
lies 18 to 126 mV above vcm over the five corners, so the idle pair stays off.
An idle unit adds at most 0.03 uS at fast_wcs (0.3 % of G at word 0000), vbp
moves by 0.1 mV at fast, and the operating points take no longer (8.0 s
against 10.7 s at fast and 7.4 s against 8.3 s at tt, 15:12 UTC). The dip only
fell to 67.5 and 63.7 mV, and the common mode stayed 30 to 44 mV low for 40
ns, because the parked charge lands on vbcp. That line is held by a
diode-connected device (xm15 of the bias generator) and sets vbp and vbcn as
well. The retune record stopped on its own check in this run, since the common
mode still moved in its final window. With an ideal copy of vbcp as the
parking line the dip was 55.2 and 55.8 mV, so a parking level near vcm cuts
the dip by about 40 % at best. Long grounded switches, which leave the pair
that turns off more time to discharge through itself, made the dip larger.

Parking every idle source on a folding node (the input pair on fn, the dummy
pair on fp) returns the charge of the pair that turns off to the folding
nodes, and the dip fell to 11.1 and 17.2 mV with no G from idle units. The
idle dummy sources then load fp of every active unit, which lowers the
folding-node pole from 1.10 to 0.83 GHz and adds 14 mrad of lag at 50 MHz, and
a change from 0000 to 1111 without a tone left a differential step of 119 mV
at the output (15:40 UTC). The grounded switches leave none. With the input
pair alone on fn and the dummy pair on keepers (below), the added lag falls to
1 mrad and the dip is 12.7 and 14.2 mV, but all the charge of a unit that
turns off still goes into fn. A change from 1111 to 0000 without a tone left a
differential step of 109 mV at the output (16:05 UTC). Neither was kept,
because the step lands on the filter's output.

The last scheme keeps the grounded switches on the input pair and holds each
dummy source with a keeper, a 0.3/2 um PMOS on vbp (0.15/2 um in the g2 unit)
that supplies 0.16 uA at slow, 0.27 uA at tt and 0.42 uA at fast. An idle
dummy pair sits just at conduction, so its sources need little charge when the
unit turns off, and both pairs draw from the two folding nodes alike. The
keeper current reaches the folding nodes whether the unit is on or off, and
the sinks must carry it. Without a match nodes A and B rose by 11 mV (15:52
UTC), so the vbn replica in the bias generator took one keeper of its own, the
share of each folding node, which brought nodes A and B back to within 0.2 mV.
G of an active g1 unit falls by less than 0.1 % at tt, fast and fast_wcs, and
an idle unit adds none. At tt the phase of G at 50 MHz and the folding-node
pole (1.10 GHz) do not move, the unit's output conductance rises by 1 % and
its differential input capacitance falls from 29.0 to 27.0 fF. The filter
draws 26 uA more at tt, and its operating points take as long as before (7.7 s
against 7.2 s at tt and 8.3 s against 8.5 s at fast, 16:40 UTC).

This scheme was drawn in gm1 (keepers in the switch row, one park segment
instead of two), where DRC and LVS pass. On the extracted gm1 the dips were
60.4 mV at node A and 79.5 mV at node B at tt, settled within 5 mV in 22.5 and
24.4 ns (record of 16:28 UTC), and 54.9 and 77.7 mV at slow, in 24.3 and 27.6
ns (record of 16:39 UTC), against 104.2 and 129.6 mV and 80.3 and 113.1 mV
with grounded switches. It is not in the circuit, for two reasons. The retune
transient takes longer, 637 s against 552 s on the schematic in two runs
started together at 16:41 UTC, and 729 s against 613 s on the extracted gm1
(runs started at 16:16 and 16:28 UTC). The response moves too. On the
schematic at tt (AC runs of 16:52 UTC, both words alike) f0 rises by 0.6 % at
0000 and by 1.7 % at 1111, and the peak at 1111 rises by 6 % (0.824 against
0.780) as its bandwidth narrows from 26.1 to 24.5 MHz. The ringdown row at g1
1111 has the least margin, so the ringdown and bandwidth benches must judge
the keepers before they go in.

The dip that remains with dummy keepers is the charge of the input pair that
turns on. A parking line that would remove it must sit near vcm, must not be a
bias line and must not take its charge into one folding node only.

With the larger cmc devices and the slow CMFB mirror, and the grounded parking
switches kept, the retune run gives dips of 108.6 mV at node A and 132.4 mV at
node B at tt and 84.4 and 119.5 mV at slow (runs/retune_tt.txt and
runs/retune_slow.txt of 17:10 UTC, 668 and 699 CPU seconds while other runs
shared the machine). Node B at tt now takes 75.8 ns to come within 5 mV, against
26.7 ns before, because the last millivolts are restored by the slow mirror,
whose pole lies near 0.5 MHz.

Integrator at the crossed passive corners
-----------------------------------------

The present integrator misses two rows at the crossed passive corners. At
slow_bcs the loop at g1 1111, g2 0000 rings with a decay ratio of 0.98, and at
fast_wcs the narrowest bandwidth is 9.19 MHz (sign-off run of 14:47 UTC,
before the changes below). The g1 unit has 36 to 40 dB of gain, and its
transconductance lags by 70 to 87 mrad at 50 MHz over the five corners (48 to
61 mrad at the folding node, about 27 mrad from the pair's gate-source
capacitance through the degeneration). The rppd in series with C1 and C2 adds
about 73 mrad of lead at tt, but that lead follows the resistor and MIM
corners while the lag barely moves with the transistors, so the residual has
opposite signs at slow_bcs and fast_wcs. Seven redesigns of the unit were run
on the schematic (development runs with the unit characterisation deck
tools/unit/unit.py and the bandwidth and ringdown benches), and none is in
the circuit yet:

1. A PMOS-pair gain booster on each folding node. The booster pair's drain
   sits at the cascode gate, so it keeps only 0.14 V at tt and leaves
   saturation at fast. Booster gain 12 to 18 dB, folding-node lag still 30 to
   45 mrad. Dropped.
2. A common-gate booster (NMOS on vbcn with its source on the folding node,
   PMOS mirror to the cascode gate). Unit gain 55 to 59 dB at all five
   corners, but the common-gate input draws signal current from the folding
   node, so 12 to 28 mrad of lag remain, and the booster's finite speed turns
   the folding-node capacitance into a negative output conductance (-0.1 to
   -0.9 uS a unit at 50 to 100 MHz).
3. A lead from capacitance across the degeneration. It follows the rppd and
   capacitor corners, so the unit's phase at 50 MHz still spread from -19 to
   +9 mrad, and the lead rolls off above 50 MHz.
4. Attempts 2 and 3 together, without the series rppd of C1 and C2. The loop
   oscillated at slow_bcs (decay ratio 7.2) and the narrowest bandwidth fell
   to 3.85 MHz at fast_wcs, because the net lag at 100 MHz was far larger than
   at 50 MHz.
5. A smaller pair (6/0.25 um) and a 229 ohm series rppd. Decay ratio 0.80 at
   slow_bcs, because the booster's speed followed its bias current (0.42 to
   1.27 uA over the corners).
6. A booster current held by a long sink on vbcn, nearly constant over the
   corners, and the lead moved into the unit (a 12.6 kohm rppd with a gate
   capacitor to vdd on each output). Every row at the five locked corners was
   met: decay ratio 0.13 to 0.34, narrowest bandwidth 6.1 to 7.1 MHz, widest
   21.6 to 26.9 MHz, f0 16.8 to 108 MHz, THD -57.2 dBc at slow, 3.17 mW. The
   crossings failed. At fast and 1.08 V the loop oscillated (decay ratio
   1.08) and at slow and 85 C it reached 0.52, because vcm (0.367 and
   0.328 V) leaves no room for a saturated sink and cascode and the cascode
   falls to 0.1 V. At fast and -40 C the narrowest bandwidth was 8.98 MHz,
   because the booster is faster there and the fixed lead over-corrects.
7. As 6, with the sink narrowed so the booster current leaves GM_INT's common
   mode within the CMFB's range. The output offset rose to 21.4 mV at 3 sigma
   over 30 samples, against 12.95 mV before. Switching the mismatch off device
   by device (40 draws at tt on the unit alone) put the booster first (190 nA
   of the unit's 299 nA output offset current, its PMOS mirror at 0.3/0.18 um
   alone 149 nA), then the sinks (143 nA) and the smaller pair (119 nA). The
   cmfb bench also ran out of its 10 minutes, because it has no starting
   guesses for the 152 booster nodes.

The unit stays as it was while the next revision takes the boosted cascode
of attempt 7 further. It needs a booster mirror of larger area whose pole
stays near 1 GHz, headroom for the NMOS stack at 1.08 V (for example the pair
wells tied to their sources, which lowers vcm's floor), and starting guesses
that reach the extracted gm1. The two rows stand in signoff/pending with
these figures.

Crossings of the present circuit
--------------------------------

Each block's shortest bench was run once at the four crossings of the
specification's ranges that the locked corners leave out (``signoff sim
signoff/biquad.toml BENCH --corner C --at X``, runs of 2026-12-23 19:20 UTC,
with the CMFB and g2 unit of this revision):

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup (us)
     - narrowest bandwidth (MHz)
     - decay ratio
     - CMFB margin (deg)
   * - slow at 85 C
     - 1.02
     - 8.84, missed
     - 0.048
     - 86.9
   * - slow at 1.32 V
     - 0.85
     - 8.10, missed
     - 0.068
     - not finished
   * - fast at 1.08 V
     - 0.46
     - 8.41, missed
     - 0.42
     - 92.2
   * - fast at -40 C
     - 0.39
     - 6.90
     - 0.67, missed
     - 83.3

The ringdown bench at the fast corner, -40 C and 1.08 V gave a decay ratio of
0.9975, close to a sustained oscillation. Every miss is a row of the
project's own configuration and stands in signoff/pending. The widest
bandwidth held at every crossing (22.1 to 28.3 MHz). The causes are those of
the locked-corner misses above.

The table is of the schematic. On the extracted gm1 only the crossing rows of
signoff/biquad.toml were run again, in the sign-off run of 22:22 UTC: the
three bandwidth crossings are met (6.93 MHz at slow and 85 C, 6.60 MHz at
fast and 1.08 V, 6.39 MHz at slow and 1.32 V), because the added lag narrows
them, and the decay
ratio at the fast corner and -40 C rose to 1.324 at 1.08 V and 0.907 at
1.32 V. The start-up and CMFB benches were not run again at the crossings.

With the coupled buffer and the extracted bias, the ringdown bench was run
again at the crossings of the locked corners' supplies (runs/loop_benches.csv,
development runs of 2026-12-25 02:33 to 02:51 UTC). At the fast corner, 85 C
and 1.08 V the decay ratio is 0.536, above 0.5, so that crossing is kept as
the row loop_stability_fast_low_supply of the project's own configuration and
stands in signoff/pending with the other loop rows. The ringdown at slow and
85 C and the bandwidth at fast and -40 C were not run again.

Wiring of the drawn unit
------------------------

The first extraction of the drawn g1 unit found 26 fF of wiring on each
folding node against the schematic's 2 fF, because every net ran on a
full-height metal4 spine beside other signal spines. The rows were reordered
so that the sinks, the NMOS cascodes and the input row are neighbours, each
signal spine lies between supply or bias spines, and the inputs and outputs
leave the unit on metal5 lines across each array row. The folding nodes still
carry 21 to 23 fF and the outputs 12 to 14 fF (``signoff extract`` on the unit
alone, capacitance only), about ten times the estimate, and the whole gm1
adds 290 to 390 fF to each of its inputs and outputs against about 100 fF
estimated. The extracted gm1 was returned to the filter with this wiring
(next note); bringing it down is left to the next revision of the unit.

The extracted gm1 in the filter
-------------------------------

LVS of gm1 matched once the estimated wire loads (kit subcircuit
cparasitic) left the schematics of gm1_unit and gm1_array, and gm1 became a
leaf cell of signoff/biquad.toml with its layout, so every bench simulates
both gm1 instances from the extraction. Three failures were met on the way.

Run time. Magic writes every gate finger as a transistor of its own: 1,657 in
gm1 against 550 devices of the schematic. The power deck of the filter took
68 s in ngspice against 21 s on the schematic. tools/merge_fingers.py merges
the fingers of each device back into one multi-finger transistor (same model,
length, gate, bulk and pair of diffusion nets; widths, finger counts and each
net's diffusion area and perimeter summed), which the kit's PSP wrapper
takes as it is. The same deck then took 29 s and gave 3.09404 mW against
3.09402 mW (ngspice alone on the deck of ``signoff sim ... power --corner
tt``). signoff/biquad.toml names the merged netlist as gm1's extracted view;
signoff/gm1.toml keeps Magic's own.

Operating points. The benches gave Newton a start on every unit tail of the
schematic, by hierarchical name. The extraction names a unit's inner nets by
their place in the layout (only the bit 0 unit's nets keep schematic names),
so those starts were lost, and the first runs on the extracted gm1 ran out of
time: function at tt (10 min), five of ten steps samples at tt (15 min),
distortion at slow (10 min) and tuning at slow_bcs (6 min), each operating
point falling through gmin and source stepping to the transient fallback.
tools/gm1_guesses.py finds the 38 tails by their devices (the drain of a
PMOS on vbp whose other users are the steering switches) and writes a
.nodeset line for each, which the fixture includes. Tuning at slow_bcs then
took 57 s. The cmfb bench still timed out at every corner. With KLU its first
operating point found nodes of the extracted gm1 singular and failed every
stepping; with the default solver it converged only through gmin stepping,
about 60 s for each of its 120 ac analyses at slow_bcs. The cause was its
starting guess of 0.83 V on every gm2 pair source, written when the g2 unit
held its idle sources up with keepers: with the keepers gone, half of those
sources sit at ground through their parking switches. Without that guess the
first operating point converges directly in 7.5 s (ngspice alone on the
bench's deck), and the bench runs on the default solver.

Residual lag. The folding nodes carry about 20 fF more than the schematic,
which lowers the folding-node pole and adds lag to every g1 unit, so the
loop's damping falls at every corner. In the run ``signoff run
signoff/biquad.toml`` of 2026-12-23 22:22 UTC the narrowest bandwidth is now met everywhere (3.55 to 7.61 MHz,
fast_wcs the widest, against 9.19 MHz on the schematic), and so are the three
bandwidth crossings, but the decay ratio at g1 1111, g2 0000 rose to 0.554 at
fast and 1.566 at slow_bcs, where the loop oscillates, and to 1.324 and 0.907
at the fast corner and -40 C (1.08 and 1.32 V). The offset over the 30 locked
samples is 17.38 mV at 3 sigma.

Attempt 8, a series element that follows the transistors. An NMOS in triode
with its gate on vdd took the place of each series rppd of C1 and C2, so that
the lead would follow the transistors rather than the resistor corner.
Development runs of 2026-12-23 21:40 to 22:20 UTC, of the AC response at g2 0000 (bandwidth at g1 words 7 and
15, the sign of the phase slope telling a growing ring from a decaying one)
gave:

.. list-table::
   :header-rows: 1

   * - Series element
     - tt
     - fast_wcs
     - slow_bcs
     - fast
     - slow
   * - rppd 1.6 kohm (the circuit)
     - 6.08 / 4.45
     - 7.33 / 7.75
     - 4.15 / growing
     - 6.47 / 3.17
     - 5.33 / 4.16
   * - rppd 3.2 kohm
     - 11.6 / 17.7
     - 13.1 / 22.9
     - 9.33 / 10.4
     -
     -
   * - NMOS 2/0.5 um
     - 5.68 / 3.55
     - 6.79 / 6.55
     - 3.87 / growing
     - 6.92 / 3.88
     - 4.20 / 2.50
   * - NMOS 1/0.3 um
     - 8.03 / 8.95
     - 8.61 / 11.2
     - 7.15 / 5.61
     - 9.04 / 8.58
     - 7.03 / 8.23

Bandwidths in MHz at g1 words 7 / 15. The NMOS follows the transistors, but
its resistance falls when cold (the mobility rises), while the cold slow
corners need the most lead, and it rises on a low supply and when hot, where
the units also lose the most gain. With 1/0.3 um the bandwidth at slow and
85 C reached 10.1 to 19.2 MHz and at fast and 1.08 V 10.7 to 12.4 MHz over
g1 words 5 to 15. No
size holds both the decay ratio at slow_bcs and the narrowest bandwidth at
fast_wcs and the hot crossings: the spread between the corners comes from the
units' loss (36 to 40 dB of gain, least when hot) and from a lag that is
about twice what any series element can track. The rppd of 1.6 kohm stays.
The rows stand in signoff/pending with these figures; the unit itself must
gain at least 55 dB and a folding-node pole of at least 1.5 GHz, with less
folding-node wiring, as the architecture's budgets ask.

Output offset
-------------

The output offset comes from the g1 units of GM_INT. Their offset currents
flow into node B, and the loop returns them to node A divided by GM_INT's
transconductance at word 0000, which is only the four fixed units. At that
word fifteen of the nineteen units are off, and an off unit still carries its
sinks, its loads and its dummy pair halves, which take the whole tail current
without degeneration. With the 20/2 um sink of 'Sink in triode' the 30 locked
samples gave 17.38 mV at 3 sigma on the extracted gm1 (clean-clone run of
08:26 UTC) and 200 samples 15.06 mV (runs/offset_tt.txt of 23:46 UTC).

The off unit's offset current was split by device group, with the mismatch of
every other group switched off (tools/unit/mismatch.py, 40 draws at tt,
development runs of 15:00 to 15:15 UTC). With all groups the sigma was
230 nA. The sinks gave 135 nA, the dummy halves 95 nA, the cmc devices 88 nA,
the NMOS cascodes 38 nA and the loads 21 nA.

1. The cmc devices went from 1/0.25 um to 2/0.5 um, the same W/L at four
   times the area, and gm1's cmc diode from 8/0.25 um to 16/0.5 um in its
   eight fingers. The cmc group fell to 46 nA and the whole unit to 206 nA,
   and the 30 locked samples gave 12.95 mV (``signoff sim ... offset``,
   14:52 UTC, 1,316 CPU seconds). Over 200 samples the offset is 13.46 mV at
   3 sigma about a mean of 0.32 mV, with 4 samples beyond 10 mV and none
   beyond 15 mV (``make offset`` of 15:38 UTC, 9,086 CPU seconds). The cmc
   line now carries four times the gate area, so the CMFB margin at tt fell
   from 80.6 to 70.7 degrees at 22.8 dB of loop gain (cmfb bench, 14:57 UTC, 506 CPU seconds), and 70.7 to 75.2 degrees over
   the five corners. The wider drains load the PMOS cascode sources, so the
   decay ratio at g1 1111, g2 0000 rose from 1.566 to 1.611 at slow_bcs,
   from 0.554 to 0.559 at fast and from 1.324 to 1.344 at fast, -40 C and
   1.08 V (``signoff run signoff/biquad.toml`` of 15:41 UTC, which met every
   other row it met before). This change is kept, because it lowers the
   offset over 200 samples by a tenth while the ringdown rows were already
   missed.
2. A sink of 24/2.5 um, the same Vdsat with a longer channel, cut the sink
   group from 135 to 116 nA (the bias replica's sink left at 20/2 um in this
   mismatch run). It also lowered the folding-node pole from 1.10
   to 1.00 GHz and added 6.4 mrad of lag to G at 50 MHz (tools/unit/unit.py,
   fast at 1.08 V, 15:05 UTC), while the narrowest bandwidth at fast_wcs
   allows less than 4 mrad more. It was not kept.
3. A sink of 28/2 um, wider at the same length, gave 168 nA. In strong
   inversion the mismatch current goes with the square root of the current
   over the length and does not fall with the width, so only a longer sink
   helps, and at fast and 1.08 V the sink already sits 10 mV above its Vdsat.

The slow CMFB mirror (see 'Common-mode accuracy against CMFB loop gain')
changes gm1's device list, so the locked row's 30 samples draw new values.
With it the offset bench gave 15.42 mV at 3 sigma, one sample beyond 15 mV
(``signoff sim ... offset``, 16:47 UTC, 1,289 CPU seconds). A 3 sigma taken
from 30 samples has a standard error of about 13 %, so a design whose 3 sigma
over 200 samples is 13.5 mV still misses the row on some draws. The same
200 samples on the gm1 with the slow mirror give 13.06 mV at 3 sigma about a
mean of -0.11 mV, with 5 samples beyond 10 mV and none beyond 15 mV
(``make offset``, runs/offset_tt.txt of 19:07 UTC, 8,775 CPU seconds).

The 10 mV design target needs the sinks at about twice their length, which
the NMOS stack under vcm cannot hold at 1.08 V, or less capacitance on the
folding nodes to pay for their wider drains.
The offset was then taken out of node A's path by architecture: see
'Coupled buffer'.

Coupled buffer
--------------

The output offset of 'Output offset' is node A's DC offset, which the
followers of the buffer passed to the output. Each follower gate is now joined
to node A through a MIM coupling capacitor and held at vbuf by rhigh
resistors, so node A's offset stops at the capacitor and the output's
differential DC is the buffer's own offset.

- Coupling capacitors: cap_cmim of 20.5 by 20.5 um, 0.63 pF at tt (570 to
  697 fF over the passive corners), bottom plate on node A. The bottom plate
  adds about 5.3 fF to each side of node A, so each C1 half went from 14.9 to
  14.87 um square and its rppd from 12.5 to 12.6 um, which keeps node A's
  capacitance and the lead as they were (bandwidth_widest holds less than
  1 % of margin at slow).
- Gate resistors: four rhigh pieces of 0.5/120 um per side, 1.55 Mohm at tt,
  each in its follower's well, so that the body capacitance follows the
  output. Four pieces, because the kit's model puts each piece's body
  capacitance at its ends and the body is spread along the line.
- vbuf: a tap of the vcm divider in the bias at 0.85 of vcm, 0.248 V at
  slow_bcs to 0.412 V at fast_wcs, which leaves the followers' current
  sources 0.231 V at slow_bcs at the peak of 200 mVpp differential. The
  README's port table gives the output common mode at each corner.
- Followers: 40/0.15 um in 8 fingers (from 40/0.2 um).

The admittance run (``make admittance``, runs/admittance.csv of 2026-12-25
00:36 UTC, 216 s wall and 190 s CPU) drives node A with the buffer, its
coupling capacitors, its gate resistors and the 0.5 pF load, and takes node
A's capacitance from the model's block runs on the extracted gm1. At the five
locked corners and the four crossings it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - G at 50 MHz (uS)
     - Bandwidth taken at 50 MHz (MHz)
     - Coupling corner (MHz)
     - Loss at 25 MHz (dB)
     - C_c over the gate's capacitance
   * - tt
     - -1.351
     - 0.1185
     - 0.156
     - 0.209
     - 33.2
   * - slow
     - -1.428
     - 0.1219
     - 0.098
     - 0.205
     - 35.4
   * - fast
     - -1.247
     - 0.1133
     - 0.264
     - 0.205
     - 31.7
   * - slow_bcs
     - -1.293
     - 0.1188
     - 0.198
     - 0.225
     - 30.2
   * - fast_wcs
     - -1.403
     - 0.1185
     - 0.130
     - 0.194
     - 36.2
   * - fast, 1.08 V
     - -1.302
     - 0.1163
     - 0.264
     - 0.215
     - 30.3
   * - fast, -40 C
     - -1.232
     - 0.1131
     - 0.198
     - 0.225
     - 30.6
   * - slow, 85 C
     - -1.460
     - 0.1216
     - 0.130
     - 0.194
     - 35.6
   * - slow, 1.32 V
     - -1.336
     - 0.1150
     - 0.098
     - 0.197
     - 37.2

The bandwidth taken spreads by 0.0088 MHz over the nine, against 0.2 MHz and
a spread of 0.05 MHz; the followers on node A directly took 0.18 to 0.19 MHz.

The follower's gate area trades the offset against the admittance. Over 200
mismatch samples of the buffer alone at tt (tools/buffer_offset.py,
development runs of 00:33 to 00:49 UTC) and the admittance at tt, slow_bcs
and fast (tools/admittance.py with ``--follower``, build/admittance/, same
runs):

.. list-table::
   :header-rows: 1

   * - Followers (8 fingers)
     - Offset at 3 sigma, buffer alone (mV)
     - Bandwidth taken at 50 MHz (MHz)
     - C_c over the gate's capacitance
   * - 40/0.15 um (kept)
     - 5.62
     - 0.113 to 0.119
     - 30.2 to 33.2
   * - 40/0.2 um
     - 3.72
     - 0.175 to 0.184
     - 27.5 to 30.3
   * - 40/0.3 um
     - 3.06
     - 0.304 to 0.315
     - 22.5 to 24.7

The 0.2 um follower meets the bandwidth bound but not the 30 times ratio; the
0.15 um follower meets both with the offset at about half the 10 mV target.

Offset. The offset bench reads the operating point, and checks it (see
'Offset bench on a checked operating point'). The 30 locked samples give
5.26 mV at 3 sigma about the mean (sigma 1.74 mV, samples from -3.87 to
4.53 mV), and node A's offset has a sigma of 4.23 mV, 12.7 mV at 3 sigma
against its 30 mV (``signoff sim signoff/biquad.toml offset --corner tt``,
00:38 UTC). Over 200 samples the output's offset is 4.93 mV at 3 sigma about
a mean of -0.02 mV, from -3.98 to 4.59 mV, none beyond 10 mV, and node A's
12.90 mV (``make offset``, runs/offset_tt.txt of 00:54 UTC, 6 min 26 s and
2,334 CPU seconds by ``time``), so the 10 mV design target is met.

Noise. The kit's rhigh makes thermal noise in .noise: with node A held, the
gates' noise at 1 kHz equals the Nyquist noise of the gates' own impedance
to within 0.2 % at every corner (the admittance run checks it to 5 %, and
reads 227.1 nV/sqrt(Hz) at tt). Over the passband of the noise bench at tt
(45.58 to 59.45 MHz) the coupling capacitors shunt it to node A: the gates
carry 4.59 uVrms differential, and the whole buffer with node A held puts
26.2 uVrms at the output (development run of 00:41 UTC, the admittance
deck with a .noise sweep over that passband). Added in power to the noise
bench's 282.73 uVrms (``signoff sim signoff/biquad.toml noise --corner tt``,
00:38 UTC), the gate resistors add 0.04 uVrms. The bench gave 294.51 uVrms
before the coupling; it now gives less, because the passband and the
buffer's followers changed with it, and the noise stays above the stretch
goal of 250 uVrms.

Ringdown at g1 1111, g2 0000, before the coupling (clean-clone run of
2026-12-24 17:29 UTC) and after it (``signoff sim signoff/biquad.toml
ringdown --corner C``, development runs of 2026-12-25 00:38 to 00:48 UTC):

.. list-table::
   :header-rows: 1

   * - Corner
     - Decay ratio before
     - Decay ratio after
   * - tt
     - 0.314
     - 0.306
   * - slow
     - 0.262
     - 0.256
   * - fast
     - 0.567
     - 0.551
   * - slow_bcs
     - 1.617
     - 1.564
   * - fast_wcs
     - 0.081
     - 0.079
   * - fast, -40 C, 1.08 V
     - 1.362
     - 1.321
   * - fast, -40 C, 1.32 V
     - 0.919
     - 0.892

The coupled followers take about 0.07 MHz less bandwidth from node A, and the
ring decays a little faster at every corner; the loop's stability is the
subject of the next change of the g1 unit.

Other rows of the same development runs, after the coupling: bandwidth_widest
18.20 MHz at slow (18.16 before) and bandwidth_narrowest 7.64 MHz at fast_wcs
(7.61 before), the slow crossings 6.97, 4.88 and 6.47 MHz and the fast_wcs
crossings 7.64 and 7.03 MHz; THD -50.29 dBc at slow (-51.6 before); the
function row 19.44 dB at tt on the top cell (19.55 before).

Settling after a code change. The retune run now also loads g1 0111 and g2
1000 and then both words 0000 through the top cell's register, on mismatch
seed 1 with no tone, and follows the output to 5.3 us. Node A's differential
moves from -2.58 to -3.56 mV at tt and from -2.47 to -3.42 mV at slow; the
output departs from its final value by 11.14 and 9.30 mV in the code change's
common-mode kick and settles within 1 mV in 0.17 and 0.25 us, and the
output's common mode within 1 mV in 0.24 and 0.56 us (``python3
tools/retune.py --corner tt`` and ``--corner slow``, runs/retune_tt.txt and
runs/retune_slow.txt of 2026-12-25 00:58 UTC, 645 s for each first transient).
A larger step of node A, up to its 12.9 mV at 3 sigma, decays with the
coupling time constant of 0.6 to 1.6 us and needs up to about 4 us at slow to
fall within 1 mV; no bench reads DC after a load through tune_reg. With the
coupling the code change dips nodes A and B by 110.5 and 134.4 mV at tt and
86.8 and 122.2 mV at slow, against 108.1 and 132.5 mV at tt before (see
'Common-mode kick at a code change').

Failures met:

1. With the gate resistors' bodies on the substrate, each rhigh body loaded
   its gate with about 7 fF and a conductance that follows the resistor
   corner. The gate carried 25.2 to 26.7 fF, the ratio fell to 21.4 to 27.7,
   the loss at 25 MHz rose to 0.31 to 0.43 dB, and the bandwidth taken
   spread by 0.0555 MHz, from -0.0096 MHz at fast to 0.0459 MHz at slow
   (tools/admittance.py on a copy of the cell with the bodies on vss,
   build/admittance/body_vss.csv, development run of 00:50 UTC). Fix: each
   resistor lies in its follower's well, whose potential follows the output,
   so the body capacitance is bootstrapped; the well adds about 80 fF to each
   output, which the cell carries as an estimated load.
2. The first sizes (C_c 20 um square, one rhigh of 0.5/240 um per side on
   the substrate, followers 40/0.2 um) gave the offset row 4.19 mV at 3 sigma
   (development run of 2026-12-24 23:25 UTC), but 40/0.2 um followers fall
   below the 30 times ratio at slow_bcs and fast (27.5 and 29.2 with the
   larger capacitor and the bootstrapped resistors, table above). Fix:
   40/0.15 um followers and a 20.5 um capacitor.
3. The first clean-clone run with the extracted bias and the coupled buffer
   (``.ci/run`` of 2026-12-25 01:12 UTC) ran out of the sign-off's time at
   the cmfb bench at slow and slow_bcs: every operating point went through
   gmin and source stepping to the transient fallback, and the run took
   30 min 53 s. The first operating point of that deck at slow converged
   directly with the bias schematic and the coupled buffer, and with the
   extracted bias and the buffer before the coupling, but not with both
   (development runs of 01:45 UTC). Fix: rshunt=1e12 (1 pS on every node),
   as the cmfb_gm1 bench already had. The whole deck then ran at slow in
   7 min 34 s and at slow_bcs in 6 min 56 s with no stepping failure, and
   least margins of 71.30 and 71.09 degrees (development runs of 01:52 UTC).
   The ringdown bench's operating point at fast, -40 C and 1.32 V, which
   also needed the transient fallback, gets the same option, and its decay
   ratios do not move (0.5512, 1.3207 and 0.8922 at fast and its two cold
   crossings, development run of 01:55 UTC).

Offset bench on a checked operating point
-----------------------------------------

With the coupling capacitors the output's DC settles with the coupling time
constant, 0.6 to 1.6 us over the corners (the coupling corner of the
admittance run), so a transient of the old offset bench would need at least
10 us to read it, and a failed operating point silently becomes a transient
one that starts with the capacitors uncharged. The offset bench now reads
the operating point and checks it before it prints a figure:

- each follower gate within 0.1 mV of vbuf, since at a true operating point
  the gate resistors carry only the gate current (about 11 uV of drop at tt);
- the common mode of nodes A and B within 30 mV of vcm, since the CMFB holds
  them there and a wrong state of a common-mode loop moves them;
- the differential output over 10 to 20 ns of a transient started from the
  operating point within 0.05 mV of it.

A sample that fails a check prints no offset_mv, and the sign-off counts it as
a run without a value. A sample takes 14 to 23 s, 561 s for the 30 locked
samples of the development run of 00:38 UTC (from each run folder's deck to
its log, with other runs sharing the machine), against 1,395 s for the
transient bench on the extracted gm1 in the CPU table below.

Layout generator traps
----------------------

- The kit's transistor generator with its guard ring and without the bottom
  gate contact fails pSD.i and pSD.j, so the devices are drawn without guard
  rings, with gate contacts on top only and the script's own tap stripes.
- Fingers narrower than 1 um with source and drain vias fail M1.d, M2.b and
  V1.b inside the generator's cell, so their via sits on a metal1 extension
  below the diffusion.
- Fingers shorter than 0.2 um with separate gates collide (M1.b), so such
  fingers share one gate net.
- Magic writes no EXTBlock (111/0) for rppd, and the resistor lost its pSD
  once the unit was placed inside gm1. The script writes a one-rectangle GDS
  cell with both layers and reads it back read-only over each resistor.
- The cap_cmim cell's fixed bounding box becomes a 189/4 boundary, and 38 of
  them in the flattened GDS stopped Magic's GDS read, so the property is
  removed. The MIM's top plate needs at least about 1.55 um for its via.
- Magic refuses "/" in labels, and netgen names the inner nets of only one
  unit in the extracted netlist, so starting guesses on unit tails cannot
  reach the extracted gm1.
- LVS refuses the estimated wire loads (kit subcircuit cparasitic) of the
  schematic as ideal elements. It matches on copies of the schematics
  without them (``signoff run build/layout/split.toml --only drc,lvs``, a
  configuration outside the project), and the lines leave the schematic when
  the extracted gm1 is returned to the filter.

Bias layout
-----------

The bias generator is drawn by layout/bias.tcl from the kit's device
generators, with the row, track and spine procedures that it shares with gm1
(layout/rows.tcl). ``make layout`` writes build/layout/bias.gds, and
``make extract`` writes the sign-off's extraction (build/extracted/bias.spice)
and a copy with each transistor's fingers merged for the benches of the filter
(build/layout/bias_merged.spice, 87 fingers into 40 transistors, dummies
included). The cell is 58.26 x 137.26 um, 7,996.8 um² in the LVS of the run
below, and carries 503.6 fF of extracted wiring.

.. image:: bias_layout.png

The devices stand in nine rows, each closed at both ends by a shorted dummy
finger on the row's rail, which LVS drops. Every finger is the schematic's
width over its ng, so the schematic is unchanged. The two wells of their own
lie between NMOS rows, and the start-up devices sit in the rows on either side
of the resistor strings.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Devices
     - Arrangement
   * - 1, NMOS
     - xm12, xm16, xm8, xm4, xm3
     - xm4 and xm3 share their source between the two fingers of xm8
   * - 2, PMOS, well on degen
     - xm2
     - eight fingers
   * - 3, NMOS
     - xm31, xm29, xm23
     - xm31 at the end of the xm29 fingers
   * - 4, PMOS
     - xm33, xm1, xm26, xm27
     - xm26 and xm27 interleaved ABBA
   * - 5, PMOS
     - xm11, xm17, xm9, xm24, xm19
     - xm9 and xm24 in pairs, ABAB BABA, between the two fingers of xm17
   * - 6, PMOS
     - xm10, xm15, xm18, xm20, xm5, xm14, xm25, xm30
     - the start-up pull-up xm5 (0.3/20 um) in the middle
   * - 7, rppd
     - xr1 to xr6
     - 22 strips between two dummy strips on vss
   * - 8, NMOS
     - xm6, xm7, xm28, xm22, xm21, xm32
     - the start-up devices xm6 and xm7 at the left end
   * - 9, PMOS, well on vbp
     - xm13
     - one finger of 8 um

Each string is cut into strips of about 20 um, bottom-aligned 1.2 um apart and
joined on metal2 at alternate ends. The lengths of xr5 and xr6, which set the
vbuf tap, are the single line ``set tap {20 108}`` of the script, and their
strips follow from it. Every strip past the first adds two 70 ohm heads of the
kit's rppd model, 1.2 % on xr2.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Ends
     - Length (um)
     - Strips (um)
   * - xr1
     - vdd, degen
     - 14.5
     - 14.5
   * - xr2
     - vdd, pload
     - 115
     - 5 x 19.16 and 19.2
   * - xr3
     - nfold, vss
     - 57
     - 3 x 19
   * - xr4
     - pdiode, vcm
     - 117
     - 6 x 19.5
   * - xr5
     - vcm, vbuf
     - 20
     - 20
   * - xr6
     - vbuf, vss
     - 108
     - 5 x 21.6

Every net runs on a vertical metal4 spine. The ports are spines over the whole
height, labelled at the top edge (y = 136.96 um). The inner nets are labelled
on their spines as well, so that a probe such as v(xbias.ngate) still reaches
the extraction under a layout fault.

.. list-table::
   :header-rows: 1

   * - Port
     - x (um)
   * - vss
     - 2.17
   * - vbcp
     - 9.205
   * - vbp
     - 18.58
   * - vbcn
     - 25.615
   * - vbn
     - 42.025
   * - vcm
     - 51.4
   * - vbuf
     - 53.745
   * - vdd
     - 56.09

In the run ``signoff run signoff/bias.toml`` of 2026-12-24 23:36 UTC, DRC has
no error, LVS matches, and bias_startup is met on the extraction at the five
locked corners. The verdict is FAIL only because the pending list still holds
the row bias:spec:bias_startup, under which nothing fails now, and which must
be removed. The crossings come from ``signoff sim signoff/bias.toml startup
--corner C --at X`` on the same layout (23:35 UTC).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (us)
     - Bias current (uA)
   * - tt
     - 0.615
     - 90.99
   * - slow
     - 1.222
     - 58.72
   * - fast
     - 0.355
     - 127.72
   * - slow_bcs
     - 0.883
     - 75.03
   * - fast_wcs
     - 0.565
     - 101.01
   * - slow, 85 C
     - 1.015
     - 85.09
   * - fast, -40 C
     - 0.375
     - 95.72
   * - fast, 1.08 V
     - 0.455
     - 116.77
   * - slow, 1.32 V
     - 0.823
     - 68.12

On the schematic the same bench gives 0.634 us at tt and 1.227 us at slow
(``--schematic``, 23:35 UTC). The operating points of the two netlists at tt
(ngspice alone, with the bench's model lines, 1.2 V and 27 C, 23:35 UTC)
differ by at most 3.0 mV:

.. list-table::
   :header-rows: 1

   * - Output
     - Schematic
     - Extraction
   * - vbp (mV)
     - 677.60
     - 677.64
   * - vbn (mV)
     - 322.73
     - 322.66
   * - vbcn (mV)
     - 681.68
     - 683.20
   * - vbcp (mV)
     - 406.67
     - 403.65
   * - vcm (mV)
     - 389.43
     - 389.17
   * - vbuf (mV)
     - 328.01
     - 328.31
   * - supply current (uA)
     - 91.05
     - 90.99

vbcp falls most, because xr2's extra heads raise its drop. The merged copy
gives the same operating point to 20 nV.

The planted fault bias_dead_startup draws the drain of the start-up pull-down
xm7 on ngate instead of pgate. In the run above it is caught by bias_startup
at slow, where the generator settles at 4.24 uA against 58.72 uA designed,
and at slow_bcs (5.06 uA against 75.03 uA). At tt, fast and fast_wcs the
generator still starts. LVS fails on it as well, with ngate and pgate
unmatched (``signoff run signoff/bias.toml --only lvs`` in a copy of the
project with the patch, 23:37 UTC).

Five failures were met on the way.

- Strip counts. The first build cut xr2, xr4 and xr6 into five strips and
  xr3 into two, because Tcl divides integers as integers (115 / 20 is 5). The
  lengths are now taken as reals.
- Resistors without EXTBlock. The first LVS found no rppd in the layout, and
  DRC found pSD.b and EXTB.c. The marks cell of EXTBlock and pSD (Layout
  generator traps) holds only layers that Magic does not know, so Magic takes
  its box as a point at its origin. Placed with a rotation, getcell puts that
  box's corner, which is the rectangle's centre, at the given lower-left
  corner, and the marks lay half a strip off. They are now placed at the
  strip's centre.
- Rppd.d. With the rotation kept, the 24 strips still failed Rppd.d (EXTBlock
  enclosure of GatPoly at least 0.18 um) at their bottom ends by 5 nm,
  because the rotated cell landed 5 nm above its strip. Rounding the centres
  to 10 nm did not help. The marks procedure now writes the rectangle
  upright for a vertical strip, and the cell is placed without rotation.
- M2.d. 32 Metal2 area errors at the joined strip ends, where the generator's
  metal2 over the end via is smaller than 0.144 um². The joins moved from
  metal1 to metal2, which covers both ends.
- Finger widths. The first layout drew xm3 and xm4 as two fingers of 2 um
  each, interleaved ABBA, and xm8 as four, with their ng raised to match in
  the schematic. The kit's PSP model applies its narrow-width effects per
  finger, and with xm3's fingers as narrow as xm16's the copy that sets vbcp
  changed: at tt vbcp fell from 406.7 to 379.7 mV on the schematic (ngspice
  operating point, 23:33 UTC). The schematic's finger counts are kept, and
  the layout draws the 4 um fingers that they give, so xm3 and xm4 share a
  source instead of ABBA. Equal fingers throughout the mirror would match
  better, but only with the copies to vbcp and the other lines sized again.

The model against the transistors
---------------------------------

The model (model/) builds the nodal equations of the source, node A and node
B from block runs at the same corner: gm1 (extracted) and gm2 at words 0000
and 1111 with their inputs and outputs held at vcm, the buffer into its 0.5 pF
load, and the C1 and C2 networks. A word's array is the 0000 run plus one
fifteenth of the difference per switched unit that its own map enables, so a
wiring slip in biquad is never absorbed. The first bench took the
transistors' f0 with the steps deck, whose sweep moves from word to word;
under the planted fault (bits 1 and 2 swapped) f0 jumps by 1.6 times from
word 0001 to 0010, past the sweep's window, and ngspice stopped with no figure.
The bench now sweeps 8 to 160 MHz at 50 points a decade for every word and
finds the phase zero with a cubic through the four points around it, which
lands within 0.03 % of the steps deck's narrow sweep at every word at tt. In
development runs (``signoff sim signoff/biquad.toml model --corner C``, 02:57
to 03:24 UTC) the largest error
was 0.34 % at tt, 0.38 % at slow, 0.51 % at fast, 0.69 % at slow_bcs and
0.35 % at fast_wcs, the model always slightly high, and the fault gave
32.8 % at tt. A bench run took about 215 CPU seconds a corner, of which the
block runs took 37. With KLU in the block and filter decks (not in the noise
deck, since KLU breaks .noise) it takes 142 s at fast and 190 s at slow, the
f0 unchanged to a part in a million and the largest error 0.49 % at fast and
0.34 % at slow.

The model records (``make model-codes``, ``make model-steps``,
``make model-noise``) show what the locked rows sample only at a few words.
At slow_bcs the model puts a pole pair in the right half-plane at g1 1101 to
1111 with g2 0000 and at 1110 and 1111 with g2 0001, and a peak gain above 2 at
g1 1011 and above with the lowest g2 words, the same lag that fails the
ringdown row there (runs/model_codes.csv of 17:14 UTC). Over 10,000 draws of
the 38 g1 units, with the unit transconductance sigma of 0.81 % from 120 units
at tt, the smallest step ratio has a median of 0.971 and a least of 0.911, the
largest a median of 1.038 and a greatest of 1.079 (runs/model_steps.txt of
17:19 UTC); the steps bench gave 0.9725 to 1.0426 over its 10 samples. The
model's output noise at the word nearest 50 MHz is 295.1 uVrms against the
noise bench's 289.7 uVrms, and varies from 294.8 to 303.6 uVrms over the g1
words (runs/model_noise_tt.csv of 17:21 UTC).

Phase of the loop by term
-------------------------

The loop's damping at g1 1111, g2 0000 is the sum of a few terms, and
``make decomposition`` (tools/decomposition.py) states each of them at 50 MHz
at the five locked corners and the four crossings, from short AC runs on the
extracted gm1 and bias. It runs the model's block deck at each corner, which
gives gm1, gm2, the C1 and C2 networks and the buffer, and one more deck of
gm1 at word 0001 with its inputs and outputs held, which injects a
differential current at the folding nodes of the bit 0 unit (xunits_xb0u1_fn
and xunits_xb0u1_fp, the only unit nets that keep their schematic names in
the extraction, and ``--fold`` names others) and then drives the inputs.
The buffer's admittance is taken from the admittance run (runs/admittance.csv),
which must agree with the block run at both ends of its band. The terms are:

.. list-table::
   :header-rows: 1

   * - Term
     - How it is taken
   * - Unit lag
     - phase of one switched unit's share of gm1 (word 1111 less word 0000,
       over 15) against its sign at 2 MHz
   * - Bit 0 unit
     - phase of gm1's y21 at word 0001 less its y21 at word 0000
   * - Folding node
     - phase of gm1's output current per current injected at the bit 0 unit's
       folding nodes
   * - Pair
     - bit 0 unit's lag less its folding node's
   * - Lead of C1, C2
     - real part of node A's (node B's) network over 2 pi f C of the whole
       node, so the share of the parasitics and the other ports is counted
   * - Reverse lead
     - phase of gm1's y21 - y12 against its y21 at word 1111. Each
       integrator's forward current meets the other's feedthrough from output
       to input, so the loop sees the difference
   * - Buffer lag
     - -G/(2 pi f C_A) of the buffer's conductance, for both integrators
       together
   * - Loss of node A, B
     - real part of every array port on the node (outputs and inputs, without
       the damping transconductance) over 2 pi C of the node
   * - Net phase
     - lead of the integrator's own node plus the reverse lead, less gm1's
       lag at word 1111 and half the buffer lag, for GM_INT (into C2) and
       GM_FB (into C1)

The bandwidth is then the nominal G2/(2 pi C_A), plus both losses, plus both
net phases times the frequency, each term taken at the row's own f0, and the
decay ratio is exp(-7 pi BW/f0). This sum is the column "by term" below,
beside the model's own solve and the benches (``signoff sim
signoff/biquad.toml ringdown --corner C --at vdd=V --out
build/signoff/dev.ringdown.C.vdd_V``, and the same for bandwidth, development
runs of 2026-12-25 02:33 to 02:51 UTC, collected in runs/loop_benches.csv by
``make loop-benches``). The terms come from ``python3 tools/decomposition.py``
(runs/decomposition.csv of 2026-12-25 03:24 UTC, 404 CPU seconds of ngspice),
in mrad at 50 MHz, lag positive for the unit, the array and the buffer, lead
positive for the rest:

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit lag
     - Bit 0 unit (folding node + pair)
     - Lead of C1 / C2
     - Reverse lead
     - Buffer lag
     - Net GM_INT / GM_FB
     - Loss A + B (MHz)
     - Largest change from tt
   * - tt
     - 80.61
     - 80.48 (63.70 + 16.78)
     - 59.61 / 71.61
     - 3.92
     - 2.26
     - -3.76 / -15.76
     - 1.355 + 1.091
     - reference
   * - slow
     - 96.18
     - 96.05 (78.97 + 17.08)
     - 75.67 / 90.59
     - 4.29
     - 2.33
     - +2.09 / -12.83
     - 0.936 + 0.740
     - rppd lead +17.5
   * - fast
     - 72.12
     - 72.01 (55.60 + 16.41)
     - 45.92 / 55.35
     - 3.68
     - 2.15
     - -13.43 / -22.86
     - 1.912 + 1.492
     - rppd lead -15.0
   * - slow_bcs
     - 82.83
     - 81.96 (65.24 + 16.72)
     - 45.63 / 54.83
     - 3.81
     - 2.25
     - -24.48 / -33.69
     - 1.305 + 1.061
     - rppd lead -15.4
   * - fast_wcs
     - 82.28
     - 82.14 (66.41 + 15.74)
     - 76.13 / 91.41
     - 4.09
     - 2.27
     - +16.41 / +1.13
     - 1.447 + 1.120
     - rppd lead +18.2
   * - fast, 1.08 V
     - 76.59
     - 76.48 (60.57 + 15.91)
     - 45.20 / 54.54
     - 3.80
     - 2.21
     - -18.88 / -28.22
     - 2.575 + 1.968
     - rppd lead -15.7
   * - fast, -40 C
     - 71.78
     - 71.66 (55.86 + 15.81)
     - 45.47 / 54.79
     - 3.56
     - 2.14
     - -14.00 / -23.32
     - 1.217 + 0.986
     - rppd lead -15.5
   * - slow, 85 C
     - 88.22
     - 88.10 (73.04 + 15.05)
     - 75.27 / 90.27
     - 4.01
     - 2.33
     - +9.80 / -5.20
     - 1.863 + 1.477
     - rppd lead +17.2
   * - slow, 1.32 V
     - 85.43
     - 85.28 (71.04 + 14.24)
     - 76.27 / 91.32
     - 4.12
     - 2.20
     - +13.47 / -1.58
     - 0.860 + 0.678
     - rppd lead +18.2

The rppd lead is the largest term and the one that moves most. It follows the
resistor and MIM corners: C1's lead is 45.2 to 45.9 mrad with bcs passives,
59.6 at tt and 75.3 to 76.3 with wcs passives, which is 0.76 to 1.28 of its
typical value, wider than the 0.82 to 1.2 that the architecture's window
assumed, because the resistor's and the capacitor's corners both enter ωRC.
C2's lead is about 1.2 times C1's, since node A carries the buffer and five
array ports against node B's two. The bit 0 unit lags within 0.8 mrad of the
average unit at every corner, so its split stands for every unit. The lag is
set by the folding node (55.6 to 79.0 mrad); the pair adds 14.2 to 17.1 mrad, the reverse feedthrough gives
back 3.6 to 4.3 mrad and the buffer takes 1.1 mrad from each integrator, all
nearly constant. The lag follows the transistors and the supply, and is
largest at slow (96.2 mrad), least at fast and -40 C (71.8 mrad). On gm1's
schematic at slow_bcs the unit lags 73.1 mrad and its folding node 47.4 mrad
(``python3 tools/decomposition.py --schematic``, development run of 03:08
UTC), so the drawn wiring adds about 18 mrad at the folding node.

Which term dominates at each corner:

- tt: the folding-node lag (63.7 mrad) against the lead (59.6 / 71.6 mrad).
  The net phase lags (-3.8 / -15.8 mrad), and the loss of 2.4 MHz keeps the
  decay ratio at 0.31.
- slow and its crossings at 85 C and 1.32 V: the wcs lead (75 to 91 mrad)
  outgrows the largest lag of all (85 to 96 mrad), so GM_INT leads by 2 to
  13 mrad. At slow the widest bandwidth (18.20 MHz on the bench) is 1.2 mrad
  of net phase from its limit.
- fast, fast at 1.08 V and fast at -40 C: the bcs lead (45 / 55 mrad) falls
  15 mrad short of tt while the lag falls only 4 to 9 mrad, so the net phase
  lags by 13 to 28 mrad. At 85 C the loss (3.4 and 4.5 MHz) nearly
  pays for it (decay ratio 0.55 and 0.54). At -40 C the loss is only 2.2 MHz
  and the ring decays to 0.89.
- slow_bcs: the bcs lead (45.6 / 54.8 mrad) against a slow lag (82 mrad)
  gives the largest net lag, -24.5 / -33.7 mrad, and the loop grows (1.56).
- fast_wcs: the wcs lead (76.1 / 91.4 mrad) over an array lag of 78 mrad gives
  the largest net lead, +16.4 / +1.1 mrad, and the narrowest bandwidth
  (7.64 MHz) is the one closest to its limit.

The loss is far above the architecture's 0.8 MHz for both nodes: from 1.5 MHz
at slow and 1.32 V and 1.7 MHz at slow up to 4.5 MHz at fast and 1.08 V, node
A about 1.25 times node B. Over 25 to 100 MHz it moves by at most 0.3 MHz on
node A (slow at 85 C, 1.80 to 2.10 MHz) and 0.2 MHz on node B. Without it the
net lag at tt would leave 1.5 MHz of bandwidth at f0 and a decay ratio of
about 0.64.

The decay ratio and both bandwidths that these terms predict, by term / by
the model's solve / by the bench. No row covers the ringdown or the widest bandwidth at slow and 85 C,
or the bandwidth at fast and -40 C. The ringdown run at slow and 85 C started
three ngspice runs at once and was stopped, and no bandwidth run was made at
fast and -40 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 at 1111, g2 0000 (MHz)
     - Decay ratio
     - Word nearest 50 MHz
     - Narrowest (MHz)
     - Widest (MHz)
   * - tt
     - 73.803
     - 0.3053 / 0.3114 / 0.3055
     - 1001
     - 5.712 / 5.705 / 5.772
     - 21.386 / 20.955 / 20.977
   * - slow
     - 64.700
     - 0.2585 / 0.2611 / 0.2558
     - 1011
     - 4.795 / 4.810 / 4.882
     - 18.393 / 18.133 / 18.202
   * - fast
     - 84.731
     - 0.5456 / 0.5654 / 0.5512
     - 0111
     - 6.473 / 6.413 / 6.436
     - 24.391 / 23.714 / 23.689
   * - slow_bcs
     - 83.820
     - 1.6273 / 1.6431 / 1.5642
     - 0111
     - 4.145 / 4.060 / 3.571
     - 21.226 / 20.461 / 19.920
   * - fast_wcs
     - 65.491
     - 0.0814 / 0.0762 / 0.0790
     - 1011
     - 7.436 / 7.586 / 7.636
     - 21.771 / 21.735 / 21.733
   * - fast, 1.08 V
     - 80.066
     - 0.5236 / 0.5473 / 0.5362
     - 1000
     - 6.395 / 6.294 / 6.313
     - 22.445 / 21.739 / 21.704
   * - fast, -40 C
     - 90.525
     - 0.9027 / 0.9307 / 0.8922
     - 0111
     - 5.320 / 5.262 / not run
     - 24.877 / 24.141 / not run
   * - slow, 85 C
     - 60.278
     - 0.0882 / 0.0849 / not run
     - 1100
     - 6.826 / 6.917 / 6.973
     - 18.851 / 18.771 / not run
   * - slow, 1.32 V
     - 68.616
     - 0.1437 / 0.1384 / 0.1381
     - 1010
     - 6.280 / 6.378 / 6.473
     - 21.160 / 21.026 / 21.067

The sum of the terms lands within 0.02 of the bench's decay ratio wherever the
ring decays, and within 0.07 at slow_bcs, where it grows. The model's solve is
within 0.04 of the bench wherever the ring decays, high except at fast_wcs, and
0.08 high at slow_bcs.
At slow_bcs the model takes word 0111 as nearest 50 MHz and the bench 1000:
the two words lie 2.2 and 2.1 MHz from 50 MHz on the transistors, and the
model's f0, a little over 0.5 % high there, tips the choice. At the bench's word the model
gives 3.474 MHz against the bench's 3.571 and 19.839 MHz against 19.920.

Map of the model
~~~~~~~~~~~~~~~~

``make model-map`` (model/records.py map) maps the decay ratio and the -3 dB
bandwidth of all 256 code pairs at the same nine corners into
runs/model_map.csv, with the buffer's admittance from the admittance run. A
pole pair in the right half-plane gives a ratio above 1. For each corner it
then adds the same phase, scaled with frequency, to both integrators, and
finds the mean net phase at which each row meets its limit: the decay ratio of
0.5 at g1 1111, g2 0000 and the widest bandwidth of 18 MHz at the word nearest
50 MHz bound it from below, the narrowest of 8 MHz from above. It compares the
decay ratio at g1 1111, g2 0000 with the ringdown bench in
runs/model_map_limits.csv. The run of 2026-12-25 02:56 UTC took 4 min 54 s,
218 CPU seconds of ngspice and 73 of Python. It is not part of CI. For a unit
that is not drawn yet, ``python3 model/records.py map --schematic --out DIR``
and ``python3 tools/decomposition.py --schematic --fold
xunits.xb0u1.fn,xunits.xb0u1.fp --record FILE`` take gm1 from its schematic,
with no bench figure beside it. The net
phase is the mean of both integrators at 50 MHz, in mrad, lead positive:

.. list-table::
   :header-rows: 1

   * - Corner
     - Net phase
     - Least, decay ratio
     - Least, widest
     - Greatest, narrowest
     - Pairs above 0.5
   * - tt
     - -9.8
     - -16.6
     - -36.4
     - +11.2
     - 0
   * - slow
     - -5.4
     - -16.0
     - -6.6
     - +23.3
     - 0
   * - fast
     - -18.1
     - -16.6
     - -71.5
     - -3.0
     - 1
   * - slow_bcs
     - -29.1
     - -13.2
     - -53.1
     - +10.3
     - 15
   * - fast_wcs
     - +8.8
     - -20.9
     - -23.2
     - +12.3
     - 0
   * - fast, 1.08 V
     - -23.6
     - -22.3
     - -56.7
     - -8.1
     - 1
   * - fast, -40 C
     - -18.7
     - -11.1
     - -69.3
     - +4.5
     - 6
   * - slow, 85 C
     - +2.3
     - -28.3
     - -4.6
     - +12.0
     - 0
   * - slow, 1.32 V
     - +6.0
     - -13.6
     - -21.4
     - +20.6
     - 0

Every corner's window is shifted towards lag by the loss, and its width runs
from 13.6 mrad at fast to 34.2 mrad at slow and 1.32 V, so the -5 to +8 mrad
of the architecture's window, which assumed 0.8 MHz of loss, describes no
corner. The present net phase lies outside its window at fast (1.6
mrad short of the decay row), at fast and 1.08 V (1.2 mrad short, a crossing
that no row covers, where the bench gives 0.536), at fast and -40 C (7.5
mrad short) and at slow_bcs (15.9 mrad short, 15 code pairs above 0.5). One
lead added at every corner cannot fit: slow_bcs needs at least 15.9 mrad more
and fast_wcs takes at most 3.6 mrad more. The spread of the mean net phase
between those two corners is 37.9 mrad against the 25.5 mrad that their
limits allow, and 33.5 mrad of it is the lead's own passive spread. With
today's loss, a lead that spans 0.76 to 1.28 of its typical value fits that
span with no margin only if it and the lag it cancels fall to about 45 mrad at
typical. The architecture's 20 mrad budget uses about half the span.

Failures met:

1. The first sum of the terms left out the arrays' reverse feedthrough and
   gave a decay ratio of 0.394 at tt against the model's 0.311 and the
   bench's 0.3055. gm1's y12 at word 1111 is 4.8 uS, nearly all capacitive,
   at 74 MHz, about 6 mrad of lead for each integrator, 0.8 MHz of
   bandwidth at f0. Fix: the loop's transadmittance is y21 - y12, and the
   reverse lead is a term of its own.
2. ``signoff sim ... ringdown --corner tt`` ran three ngspice runs at once,
   because the bench's crossing rows (fast at -40 C, 1.08 and 1.32 V) are run
   at whatever corner is named. Fix: each run gives ``--at vdd=V`` at the
   corner's own supply, which leaves two. The same trick cannot reach slow at
   85 C for the ringdown bench, which stays without a bench figure.

Noise bench sweep
-----------------

The noise bench integrated the output noise with a sweep of 100 points a
decade from the lower -3 dB edge, which ngspice ends at its last whole step
below the upper edge (58.78 MHz against 59.43 MHz at tt), so it left out about
1.5 % of the noise: 289.7 uVrms in the sign-off run of 2026-12-24 01:08 UTC.
The noise curve's own integral over the whole passband gave 294.0 uVrms. The
bench now sweeps linearly with 300 points, which ends exactly at the edge, and
gives 294.3 uVrms at tt (``signoff sim signoff/biquad.toml noise --corner tt``,
03:44 UTC). The stretch row stays missed against its 250 uVrms.

Operating points of the register
--------------------------------

The top cell simulates tune_reg on the PDK's standard-cell transistors. From
a zero start, Newton did not converge on the kit's flops (two flops in a
chain, or one flop with its reset asserted, already gave NaN), so ngspice fell
back to gmin stepping. Gmin stepping ignores the nodesets, and every flop then
came out with Q low whatever word the nodesets asked for. With the filter in
the same circuit the operating point went on to source stepping and took about
150 s at typical (development runs of 03:10 UTC). A nodeset of exactly 0 V on a
flop's storage node also made Newton fail.

tools/top_netlist.py therefore writes a nodeset for every net of the register
and for the storage nodes of every flop, 50 mV inside the rails, at the levels
that the logic settles to with the bench's words held, or in reset. Newton then
converges directly, in about 15 s with the filter, and the register holds the
word of the nodesets (development runs of 03:12 UTC at typical, g1 word 1001).

Nodesets alone were not enough at slow. One trial word of the 50 MHz search
still fell to gmin stepping, read 37.1 MHz at g1 word 1100 against 40.5 MHz at
1000, and the search ended on 1101 (``signoff sim signoff/biquad.toml function
--corner slow`` of 03:23 UTC). Each storage node now also has a 5 kohm keeper to
its held level, a behavioural current source that the function bench turns off
for the transient, so the held word is the only operating point.

The function bench on the top cell runs longer than on the filter alone. The
register adds about 450 transistors, and the transient grows by the reset and
load before the copy. With 0.1 ns steps it timed out after 10 minutes at slow
(``signoff sim signoff/biquad.toml function --corner slow`` of 03:35 UTC). The
steps are now limited to 0.2 ns, twice the output grid, which moved the figure
at typical from 19.57 to 19.56 dB (development runs of 03:48 UTC). The clock
stops one edge after the copy, the copy comes at 64 ns, and the 50 MHz search
keeps each f0 it measures, so the word above the result is not simulated a
second time. At slow_bcs every operating point that starts from the fixed
guesses fails gmin and source stepping and ends in a transient operating point,
on the filter alone as well (about 90 s).

The runs ``signoff sim signoff/biquad.toml function --corner CORNER`` of
04:20 to 04:44 UTC on the extracted gm1 gave these figures and CPU times
(``/usr/bin/time``). At slow_bcs the bench does not finish within its 10
minutes (run of 04:22 UTC), so function_corners is not measured there. Run by
hand without the time limit, the same deck gave 20.35 dB in 649 CPU seconds,
of which the transient took 228 and the operating points of the search and of
the AC analysis at the word found most of the rest (development run of 04:37
UTC).

.. list-table::
   :header-rows: 1

   * - Corner
     - g1 word
     - Selectivity (dB)
     - CPU seconds
   * - tt
     - 1001
     - 19.56
     - 282
   * - slow
     - 1011
     - 20.50
     - 422
   * - fast
     - 0111
     - 18.45
     - 284
   * - slow_bcs
     - 1000
     - none, timed out
     - 611
   * - fast_wcs
     - 1011
     - 19.18
     - 294

KLU in the transient and AC benches
-----------------------------------

The clean-clone CI run of 2026-12-24 04:50 UTC, the first with the model
bench, its fault and the function bench on the top cell, took 42 min 22 s and
16,102 CPU seconds, past the 30 minutes of the budget. The model's decks had
run a third faster with KLU, so the bandwidth, distortion, function, offset,
power, ringdown, steps and tuning benches were run once each with KLU at one
corner (``signoff sim``, 05:33 UTC) and compared with that CI run: every figure
came out the same to its printed digits (for example the decay ratio 1.5662
at slow_bcs, THD -51.02 dBc at slow, selectivity 20.35 dB at slow_bcs), and the
runs took 276 s against 708 s (function at slow_bcs), 200 s against 395 s
(distortion at slow), 53 s against 104 s (tuning at slow) and 58 s against
80 s (offset at tt), the ringdown bench alone about the same. Those benches now
use KLU. The noise bench keeps the default solver, because KLU breaks .noise,
and the cmfb bench too, because its first operating point failed with KLU.

Function bench on the top cell at the crossings
-----------------------------------------------

The function bench on the top cell, with the words loaded by the register,
was run once at each supply and temperature crossing that the specification's
ranges allow (``signoff sim signoff/biquad.toml function --corner fast --at
vdd=1.08``, ``--corner fast --at temp=-40``, ``--corner slow --at temp=85``
and ``--corner slow --at vdd=1.32``, four runs side by side from 07:21 UTC on
the extracted gm1, with KLU). Each met both function rows, at least 12 dB:

.. list-table::
   :header-rows: 1

   * - Crossing
     - g1 word
     - Selectivity (dB)
     - Seconds
   * - fast at 1.08 V
     - 1000
     - 18.84
     - 174
   * - fast at -40 C
     - 0111
     - 19.08
     - 248
   * - slow at 85 C
     - 1100
     - 19.77
     - 180
   * - slow at 1.32 V
     - 1010
     - 19.38
     - 204

At fast and -40 C the word found is the reset word 0111 again, so there the
load changes no g1 bit; at the other three it does.

CPU time of the sign-off run
----------------------------

CI must finish within 30 minutes on 8 cores, about 13,000 CPU seconds for
both configurations. The seconds of each bench below add up each run from its
deck to its last output file, with the other runs of that sign-off sharing the
machine. The first column of seconds is the run ``signoff run
signoff/biquad.toml`` of 2026-12-23 14:47 UTC, on the schematic at the five
locked corners (12 min 47 s, 5,400 CPU seconds by ``time``). The second is the
clean-clone run of ``.ci/run`` of 2026-12-24 01:08 UTC, on the extracted gm1,
with the crossing rows, the logic and flow benches and gm1's own
configuration running beside the filter's (27 min 3 s, 11,714 CPU seconds
by ``time``; the per-bench seconds add up to more, because the runs shared
the cores). The third is the clean-clone run of ``.ci/run`` of 2026-12-24
06:51 UTC, with the transient and AC benches solved by KLU, the function
bench on the top cell, the model bench and the three planted faults (27 min
3 s, 9,966 CPU seconds by ``time``), its seconds taken from the run folders'
file times in the same way. The fourth is the clean-clone run of ``.ci/run``
of 2026-12-25 02:02 UTC, with the coupled buffer, the extracted bias, the
offset bench on an operating point and the bias configuration running beside
the other two (21 min 6 s, 8,336 CPU seconds by ``time``). In the fourth run
the model's seconds add up its five corner folders, and the flow's and the
logic bench's were not read.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs (schematic / extracted / KLU)
     - Seconds, schematic
     - Seconds, extracted gm1
     - Seconds, extracted gm1, KLU
     - Seconds, coupled buffer and extracted bias
   * - offset (30 samples at tt)
     - 30
     - 1,108
     - 2,036
     - 1,395
     - 485 (operating point)
   * - steps (10 samples at tt)
     - 10
     - 1,006
     - 2,028
     - 1,331
     - 1,134
   * - function (on the top cell in the third)
     - 5
     - 963
     - 1,354
     - 1,044
     - 940
   * - cmfb
     - 5
     - 932
     - 2,163
     - 2,360
     - 2,407
   * - distortion
     - 5
     - 797
     - 1,647
     - 1,020
     - 973
   * - ringdown
     - 5 / 7 / 7
     - 426
     - 833
     - 584
     - 545
   * - bandwidth
     - 5 / 8 / 8
     - 291
     - 959
     - 474
     - 397
   * - tuning
     - 5
     - 132
     - 422
     - 238
     - 209
   * - noise (tt)
     - 1
     - 71
     - 100
     - 65
     - 67
   * - power (tt)
     - 1
     - 21
     - 44
     - 22
     - 27
   * - startup
     - 5
     - 5
     - 5
     - 5
     - 7
   * - model
     - none / none / 5
     - none
     - none
     - 652
     - 540
   * - flow
     - none / 1 / 1
     - none
     - 56
     - 55
     - not read
   * - logic
     - none / 1 / 1
     - none
     - 0 (Icarus)
     - 0 (Icarus)
     - not read
   * - cmfb_gm1 (gm1's configuration)
     - none / 5 / 5
     - none
     - 1,474
     - 1,201
     - 1,140
   * - planted faults (three in the third run)
     - not counted / not counted / 17
     - not counted
     - not counted
     - 598
     - about 540 (five)
   * - startup of the bias (bias configuration, fourth run only)
     - 5
     - none
     - none
     - none
     - 22
   * - all
     - 77 / 89 / 111
     - 5,752
     - 13,120
     - 11,044
     - 9,433 and the flow

On the extracted gm1 a run of the filter takes about twice as long as on the
schematic, even with the fingers merged: the extraction adds 3,473 wiring
capacitors to each gm1. Distortion at slow, the longest single transient,
took 248 s (run of 22:22 UTC). The cmfb bench runs 120 ac analyses at each
corner, each with its own operating point (the run of 01:08 UTC opened node
B's loop only in the g1 sweep, 92 analyses; both loops at every code are
measured again, as in the run of 00:28 UTC, which took 26 min 35 s in all).
cmfb_gm1 goes through gmin
stepping at every operating point at the slow corners (about 30 s each), the
cause of which is not yet found. The next runs to shorten are these two.

The clean-clone run of ``.ci/run`` of 2026-12-24 17:29 UTC, with the larger
cmc devices and the slow CMFB mirror, took 29 min 9 s and 11,066 CPU seconds
(``time``), within 51 s of the 30 minutes. The slow mirror's node adds a
little to every operating point of the cmfb bench (441 to 553 CPU seconds a
corner in the development runs of 15:24 to 15:57 UTC, 2,568 in all against
2,360), so the cmfb and cmfb_gm1 benches remain the first to shorten.

In the fourth run the offset bench fell from 1,395 to 485 seconds, because it
reads an operating point instead of a transient, and the bias configuration
added 22 seconds of start-up runs, DRC, LVS and its planted fault. The cmfb
bench at slow and slow_bcs took 7 min 34 s and 6 min 56 s once its operating
points converged directly (see 'Coupled buffer'), and the cmfb bench is again
the longest of the filter's benches.

A faster g1 unit
----------------

The drawn unit's G lagged by 70 to 87 mrad at 50 MHz, against the 20 mrad of
the architecture's budget. This revision redraws the unit on the schematic for
a lower lag, since node A's offset no longer binds the folding-node devices
(see Coupled buffer). Every unit figure below comes from the unit deck with
5 fF on each folding node, the wiring budget of the redrawn layout, and the
bias schematic (``python3 tools/unit/unit.py --bias cells/bias.spice
--fold-wire 5e-15 --corner C [--at X]``). The old unit gives 79.0 mrad of lag
at tt that way, 51.9 mrad of it at the folding node, with 37.7 dB of gain.

Where the lag comes from. With a 6/0.25 um pair the lag at tt falls to 39.0
mrad, because the pair's gate-source capacitance behind the degeneration
shrinks fourfold. The folding node then carries about 43 fF, and removing one
part at a time (development runs of 2026-12-25 02:31 to 02:36 UTC) gives:

.. list-table:: Folding node at tt, pair 6/0.25 um, cascode at 16.5 uA
   :header-rows: 1

   * - Part
     - Capacitance (fF)
     - Lag at 50 MHz (mrad)
   * - 20/2 um sink (5 fingers of 5/2 um at 27.5 uA)
     - about 17
     - 13
   * - neutralizing capacitor, 3/0.13 um PMOS
     - about 4.5
     - 3.4
   * - wiring
     - 5
     - 3.9
   * - pair and dummy drains, cascode source
     - about 16
     - 12.6

With an ideal current source in place of the sink, the lag is 14.3 mrad and
the gain 54.8 dB, so the sink dominates both figures. Its drain sits only 50
to 60 mV above its Vdsat, which costs intrinsic drain capacitance and output
conductance at once.

Attempts. Each was run at the five locked corners and the four crossings
(development runs of 02:38 to 02:50 UTC):

1. Pair 6/0.25 um, dummy halves 3/0.25 um, neutralizer half the pair's
   width, sinks and cascodes as before. Lag 34.2 to 49.6 mrad, gain 32.9 to
   40.1 dB.
2. As 1, with 16.5 uA in each cascode branch instead of 11 uA: sinks of five
   5/2 um fingers of the vbn replica, loads of five tail fingers, 6/0.15 um
   NMOS and 12/0.5 um PMOS cascodes at the replicas' densities. Lag 26.0 to
   37.7 mrad, gain 31.0 to 38.4 dB.
3. As 2, with sinks of 2.5/1 um fingers, the vbn replica (xm29) and the g2
   unit's sink following, the pair in two fingers and a 1.25 um MIM
   neutralizer. Lag 16.5 to 24.9 mrad, gain 29.4 to 37.1 dB. Sinks of
   1.25/0.5 um fingers gave 12.6 to 20.6 mrad, but the unit's offset current
   rose to 669 nA (sigma of 40 draws at tt, ``tools/unit/mismatch.py``),
   which puts node A near 55 mV at 3 sigma against 30 mV. Longer NMOS
   cascodes (0.25 to 0.5 um, vbcn replica following) added 3.6 to 20 mrad of
   lag at tt for 1.2 to 3.9 dB of gain.

Attempt 3 is the best unit of this revision, with the cascode branches trimmed to 15.4 uA
(sink fingers 2.4/1 um, load fingers 3.68/2 um), because at 16.5 uA the power
run gave 3.620 mW at tt (run of 02:54 UTC) against the 3.6 mW budget. The MIM
neutralizer leaves 4 nS of G at 50 MHz in an off unit at tt. Its offset
current is 366 nA against 155 nA before (40 draws at tt each: sink 293 nA,
pair and dummy 98 nA, loads 35 nA). The unit at each corner (runs of
03:34 UTC), with the loss taken at the largest output conductance between 25
and 100 MHz, for 19 units on each of nodes A and B at 1.5 pF:

.. list-table::
   :header-rows: 1

   * - Corner
     - G (uS)
     - Lag at 50 MHz (mrad)
     - Folding node (mrad)
     - Gain, 1 MHz / 25 to 100 MHz (dB)
     - Loss, A and B (MHz)
     - Supply current of unit and bias (uA)
   * - tt
     - 42.31
     - 20.8
     - 25.8
     - 34.2 / 33.6
     - 3.57
     - 145.3
   * - slow
     - 38.05
     - 26.5
     - 32.8
     - 36.3 / 35.4
     - 2.60
     - 93.6
   * - fast
     - 47.10
     - 17.8
     - 21.5
     - 33.1 / 32.7
     - 4.40
     - 205.2
   * - slow_bcs
     - 45.18
     - 23.4
     - 26.3
     - 35.3 / 34.7
     - 3.35
     - 119.6
   * - fast_wcs
     - 39.59
     - 19.3
     - 26.5
     - 33.4 / 32.8
     - 3.66
     - 162.3
   * - fast, 1.08 V
     - 45.36
     - 17.2
     - 23.0
     - 30.5 / 30.0
     - 5.77
     - 187.2
   * - fast, -40 C
     - 48.93
     - 19.3
     - 22.4
     - 36.8 / 36.3
     - 3.01
     - 152.7
   * - slow, 85 C
     - 37.07
     - 18.3
     - 29.5
     - 29.8 / 29.1
     - 5.26
     - 135.6
   * - slow, 1.32 V
     - 40.19
     - 22.1
     - 29.4
     - 37.5 / 36.7
     - 2.37
     - 108.5

The lag target of 20 mrad is missed at tt, slow, slow_bcs and slow at 1.32 V,
and the gain of 55 dB and the loss of 0.8 MHz are missed everywhere. The old
unit gave 33.4 to 40.7 dB, and its output conductance at 50 MHz was 0.40 to
1.02 uS against 0.59 to 1.43 uS now, so the loss grew by about half.

Headroom from the same runs, Vds over Vdsat in volts, and gm/Id (1/V) in
brackets. The steering switch column is the switch's drop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail
     - Switch drop
     - Sink
     - NMOS cascode
     - PMOS cascode
     - Load
   * - tt
     - 0.283 / 0.187 (10)
     - 0.009
     - 0.220 / 0.153 (14)
     - 0.170 / 0.136 (19)
     - 0.539 / 0.157 (13)
     - 0.272 / 0.187 (10)
   * - slow
     - 0.215 / 0.139 (14)
     - 0.008
     - 0.169 / 0.115 (19)
     - 0.130 / 0.104 (25)
     - 0.602 / 0.116 (18)
     - 0.178 / 0.139 (13)
   * - fast
     - 0.355 / 0.232 (8)
     - 0.010
     - 0.228 / 0.194 (10)
     - 0.253 / 0.159 (16)
     - 0.574 / 0.194 (10)
     - 0.265 / 0.232 (8)
   * - slow_bcs
     - 0.206 / 0.150 (12)
     - 0.010
     - 0.177 / 0.121 (18)
     - 0.118 / 0.108 (23)
     - 0.595 / 0.124 (16)
     - 0.191 / 0.150 (12)
   * - fast_wcs
     - 0.367 / 0.215 (9)
     - 0.008
     - 0.218 / 0.184 (11)
     - 0.271 / 0.156 (17)
     - 0.578 / 0.183 (11)
     - 0.253 / 0.215 (8)
   * - fast, 1.08 V
     - 0.250 / 0.226 (8)
     - 0.011
     - 0.209 / 0.190 (11)
     - 0.158 / 0.160 (16)
     - 0.458 / 0.190 (11)
     - 0.254 / 0.226 (8)
   * - fast, -40 C
     - 0.351 / 0.159 (11)
     - 0.007
     - 0.218 / 0.126 (17)
     - 0.237 / 0.117 (21)
     - 0.611 / 0.133 (15)
     - 0.253 / 0.159 (11)
   * - slow, 85 C
     - 0.217 / 0.210 (9)
     - 0.012
     - 0.218 / 0.177 (12)
     - 0.111 / 0.148 (18)
     - 0.468 / 0.177 (12)
     - 0.283 / 0.210 (9)
   * - slow, 1.32 V
     - 0.320 / 0.145 (13)
     - 0.007
     - 0.199 / 0.118 (18)
     - 0.217 / 0.104 (24)
     - 0.697 / 0.120 (17)
     - 0.208 / 0.145 (13)

Every current source and cascode keeps at least 0.1 V and every switch drops
less than 25 mV. The NMOS cascode falls below its Vdsat at slow and 85 C and
at fast and 1.08 V, as it did in the old unit (0.121 V against 0.149 V at slow
and 85 C), and those two crossings lose the most gain.

The lead. The smaller pair removes about 0.36 pF from each of nodes A and B,
which raised f0 at g1 0000 at the fast corner to 29.5 MHz (tuning run of
02:43 UTC). The MIM halves of C1 and C2 are now 18.54 and 18.57 um square
(about 0.51 pF each), which restores the node capacitance. The series rppd
was then sized on the filter (schematic, 5 fF on each folding node):

.. list-table::
   :header-rows: 1

   * - rppd, 2 um wide (start, UTC)
     - Decay ratio, slow_bcs
     - Narrowest bandwidth, fast_wcs (MHz)
     - Narrowest bandwidth, slow at 85 C (MHz)
   * - 4.7 um, MIM halves as before (02:41)
     - 0.055
     - 13.57
     -
   * - 1.5 um (02:45)
     - 0.165
     - 9.27
     -
   * - 0.6 um (02:49)
     - 0.381
     - 7.37
     - 8.26
   * - 0.5 um, cascodes trimmed to 15.4 uA (03:03)
     - 0.482
     - 6.87
     - 7.70

No length holds both rows with margin. The rppd is 0.5 um long, a lead of
8.5 to 13.0 mrad at 50 MHz (0.80 to 1.23 of its tt value over the passive
corners, from AC runs of biquad_nodes alone at 03:33 UTC with 0.54 pF of
device capacitance on the node). Against the lags above, with the buffer's 1.3 mrad, the net phase
per integrator is a lag of 7.0 to 15.9 mrad, outside the window of 5 mrad of
lag to 8 mrad of lead at every corner. The loop is damped by the loss instead.
A lead that keeps slow_bcs at 5 mrad of lag needs 23.8 mrad at tt, and one
that keeps slow at 85 C within 8 mrad of lead allows at most 23.1 mrad, so the
window stays shut by 0.7 mrad, and a lead of that size would widen the
narrowest bandwidth far past 8 MHz, as the 1.5 um run shows.

The filter's rows on the schematic, with this unit, 5 fF on each folding node
and the 0.5 um rppd (``signoff sim signoff/biquad.toml BENCH --schematic
--corner C``, runs of 03:03 to 03:37 UTC):

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Status
   * - decay ratio, g1 1111, g2 0000
     - 0.252 tt, 0.338 slow, 0.237 fast, 0.482 slow_bcs, 0.157 fast_wcs
     - met
   * - decay ratio, fast at -40 C
     - 0.440 at 1.08 V, 0.400 at 1.32 V
     - met
   * - f0 at g1 0000 and 1111
     - 15.58 to 22.54 MHz and 70.33 to 100.0 MHz
     - met
   * - narrowest bandwidth
     - 7.00 tt, 4.83 slow, 9.33 fast, 7.13 slow_bcs, 6.87 fast_wcs
     - missed at fast
   * - narrowest bandwidth at the crossings
     - 7.70 slow at 85 C, 10.30 fast at 1.08 V, 5.45 slow at 1.32 V
     - missed at fast and 1.08 V
   * - widest bandwidth
     - 18.67 MHz at slow (21.68 to 28.64 elsewhere)
     - met
   * - THD at slow
     - -54.12 dBc
     - met
   * - CMFB phase margin
     - 61.6 degrees at slow, 56.7 at tt
     - met
   * - power at tt
     - 3.498 mW
     - met
   * - f0 steps at tt, 10 samples
     - 0.9794 to 1.0179 of the ideal step
     - met
   * - output offset at tt, 30 samples
     - 5.81 mV at 3 sigma
     - met
   * - node A offset at tt, same samples
     - 23.8 mV at 3 sigma (sigma 7.93 mV)
     - within 30 mV

The benches give Newton a start on gm1's unit tails by the extracted net
names (see The extracted gm1 in the filter), which the schematic lacks, and an
unknown name in a .nodeset line stops ngspice. For these runs the generated
guess files in build/layout held the schematic's tail names instead, and the
CMFB figures come from the bench's deck with its CMFB sense nodes renamed the
same way, run with ngspice directly. The distortion bench, the whole
ringdown, bandwidth and tuning sets and the power run are the sign-off's
own. The narrowest bandwidth at fast is set by the
loss (4.40 MHz at fast, 5.77 MHz at fast and 1.08 V, where the sink keeps only
19 mV above its Vdsat), since the net phase there is already a lag.

The bias and the g2 unit follow the sink. The vbn replica's sink (xm29) is
four fingers of 2.5/1 um and each g2 sink one such finger, so the sink-to-tail
ratios hold. With the drawn bias's 20/2 um replica, vbn is too low for the new
g2 sink, and the unit deck's cmc line runs to the rail (``tools/unit/unit.py
--unit cells/gm2_unit.spice --subckt gm2_unit``, 03:41 UTC). The bias script
draws the replica in four 2.5/1 um fingers with one line of its size table and
its sink row split, and that bias passed DRC, LVS and start-up (1.222 us at
slow) in a trial configuration (``signoff run signoff/bias.toml``, 03:33 UTC).
The gm1 layout drew this unit's device list with 4.38 and 4.48 fF on the
folding nodes, but its CMFB margin fell to 57.1 to 63.8 degrees over the five
corners (see 'Wiring of the drawn unit').

This unit is not in the circuit. The circuit keeps the unit of 'Folding-node
pole' and 'Sink in triode', because this one misses the narrowest bandwidth at
fast and at fast and 1.08 V, which the present unit meets. Its device list,
W/L in um and fingers: pair 6/0.25 in 2 fingers, dummy halves 3/0.25, MIM
neutralizers 1.25 um square, sinks 12/1 in 5 fingers, NMOS cascodes 6/0.15,
PMOS cascodes 12/0.5 in 3 fingers, loads 18.4/2 in 5 fingers, cmc devices
2/0.5, tails 16/2 in 4 fingers, switches 4/0.13 in 2 fingers, degeneration
rppd 0.5/17, C1 and C2 halves 18.54 and 18.57 um square with a 2/0.5 um series
rppd.

What the numbers point to. The NMOS stack between the outputs at vcm (0.295 V
at slow_bcs, 0.328 V at slow and 85 C) and ground holds the sink and the
cascode close to saturation (56 and 10 mV above Vdsat at slow_bcs, 19 mV and
2 mV below at fast and 1.08 V), so the unit's gain stays at 29 to 38 dB for
every sizing tried here, and a sink small enough for the lag
target raises the output conductance and node A's offset. The loss, not the
lag, now limits the narrowest bandwidth. A gain of 55 dB needs a boosted NMOS
cascode or a higher core common mode, for example the pair wells tied to
their sources with vcm following in the bias.

Compact unit layout in the filter
---------------------------------

A second drawing of the present unit wires each folding node and output
locally: the fn devices take the left half of each row and the fp devices the
right half, mirrored, the fingers of a folding node or an output are joined by
a short metal3 piece with a metal4 spine only between neighbouring rows, and
wide fingers are contacted over their middle 0.8 um only. Extracted alone,
the unit then carries 4.04 and 4.15 fF of wiring on fn and fp (21.27 and
22.76 fF in the present drawing) and 2.10 and 2.21 fF on its outputs (14.18
and 12.63 fF), and gm1 takes 72,298 um2 against 75,727 um2 (``signoff run
signoff/gm1.toml`` of a trial clone, 03:10 UTC, SIGNOFF PASS, CMFB margin of
gm1 alone 63.6 to 68.2 degrees against 79.5 to 85.4).

In the filter, with the series rppd of C1 and C2 shortened from 12.6 and 12.5
to 8.2 and 8.1 um for the smaller lag (the decomposition of 'Phase of the loop
by term' on that drawing gave a unit lag of 50.2 to 65.0 mrad at 50 MHz
against 71.8 to 96.2), the development runs of 03:44 to 03:53 UTC
(``signoff sim signoff/biquad.toml BENCH --corner C``) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Present drawing
     - Compact drawing, rppd 8.2 and 8.1 um
   * - decay ratio at slow_bcs
     - 1.564
     - 0.784
   * - decay ratio at fast
     - 0.551
     - 0.359
   * - decay ratio at fast, -40 C, 1.08 and 1.32 V
     - 1.321 and 0.892
     - 0.691 and 0.493
   * - decay ratio at fast, 1.08 V
     - 0.536
     - 0.348
   * - narrowest bandwidth at fast_wcs
     - 7.64 MHz
     - 7.93 MHz
   * - widest bandwidth at slow
     - 18.20 MHz
     - 19.77 MHz
   * - CMFB phase margin at tt
     - 66.7 degrees
     - 49.1 degrees, missed

The ring decays faster at every corner, but the CMFB loop of node B loses its
margin: the output wiring was most of node B's common-mode capacitance, since
C1 and C2 are differential, and without it the loop's crossover at tt lies
at 32 to 35 MHz (in gm1's own configuration it rose from 22 to 31 MHz). The compact drawing therefore stays out of the
circuit until the CMFB loops get their own common-mode capacitance or a
slower sense path, and the rppd keeps its length. With this drawing and the
present unit the lead still cannot hold slow_bcs and fast_wcs together (the
narrowest bandwidth at fast_wcs is within 0.08 MHz of its limit while the
decay ratio at slow_bcs is 0.784), so the faster unit of 'A faster g1 unit'
is needed as well.

A MIM of 13 um square (about 0.25 pF) from each side of node B to ground, in
place of the output wiring that the compact drawing removed, brings node B's
CMFB crossover at tt back to 29 to 31 MHz, and the margin to 56.4 degrees at
tt and 61.2 at slow, with f0 at g1 0000 at 20.55 MHz at fast, a narrowest
bandwidth of 7.42 MHz at fast_wcs and a decay ratio of 0.789 at slow_bcs
(development runs of 2026-12-25 04:20 to 04:30 UTC). The margin at tt is
1.4 degrees above the row and 8.6 below the design target of 65 degrees, so
this trial is not in the circuit either; the other corners of the CMFB bench
were not run with it.
