dormer-biquad datasheet
=======================

dormer-biquad is a programmable second-order Gm-C bandpass filter for the IF
strip of a low-IF receiver, on IHP SG13G2 with sg13_lv devices. A 4-bit g1 word
moves the centre frequency f0 across 25 to 60 MHz at every process, supply and
temperature corner, and a 4-bit g2 word sets the -3 dB bandwidth without moving
f0. At a fixed g2 word the bandwidth falls as f0 rises, because the integrators'
phase lag narrows it more at higher frequency: from 14.9 MHz at g1 0000 to
12.1 MHz at g1 1111 at typical with g2 1000 (tools/response.py, run of
2026-12-25 02:46 UTC). The gain at f0 is close to the buffer's gain at every
code pair, because the input transconductor is a copy of the damping
transconductor. You load both words through a small synchronous register
(tune_reg), which changes them on one clock edge, so the filter never sees a
mixed code.

Each transconductor is a fixed section of 4 units plus binary groups of 1, 2, 4
and 8 units. A unit that is switched off steers its tail current into a dummy
pair whose halves feed both folding nodes, so the node capacitances and bias
currents stay the same at every code and only the signal transconductance
switches. f0 therefore steps in equal increments of about 1/19 of its top
value per g1 code.

Block diagram
-------------

::

                        g2 word                           g1 word
                           |                                 |
    inp/inn ──► GM_IN (gm2) ──► node A ───► GM_INT (gm1) ──► node B
                                │ ▲  ▲                         │
                                │ │  └──── GM_FB (gm1, inverting) ◄──┘
                                │ └─ GM_DAMP (gm2, inverting, input on node A)
                                │   C1 across node A, C2 across node B
                                └──||──► buffer ──► outp/outn (0.5 pF ADC load)
                                  Cc   vbuf
    bias ──► vbp vbn vbcn vbcp vcm to every block, vbuf to the buffer
    clk rst_n load g1_in g2_in ──► tune_reg ──► g1 word, g2 word

With G1 and G2 the differential transconductances of GM_INT and GM_DAMP and
C1 = C2 = C,

.. math::

   \frac{V_{out}}{V_{in}} = A_{buf}\,\frac{(G_2/C)\,s}{s^2 + (G_2/C)\,s + G_1^2/C^2},
   \qquad \omega_0 = \frac{G_1}{C}, \qquad BW = \frac{G_2}{2\pi C}

Pins
----

The top cell (``top`` in cells/top.spice) joins tune_reg to the filter.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential signal input, DC coupled, common mode at vcm
   * - outp, outn
     - output
     - differential output of the source-follower buffer, for a 0.5 pF differential ADC load; AC coupled
       inside from node A, common mode 0.785 to 0.799 V over the five corners and 0.697 to 0.893 V at the
       supply and temperature crossings (runs/admittance.csv of 2026-12-25 00:36 UTC)
   * - vcm
     - output
     - common-mode reference, to set the common mode of the stage ahead
   * - clk
     - input
     - register clock, 50 MHz or less
   * - rst_n
     - input
     - asynchronous reset, active low
   * - load
     - input
     - asynchronous load request, synchronised inside
   * - g1_in[3:0]
     - input
     - centre-frequency word
   * - g2_in[3:0]
     - input
     - bandwidth word
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground

Programming the words
---------------------

Reset sets g1 to 0111 and g2 to 1000. To change the words, set g1_in and g2_in
and raise load. load passes a two-flop synchroniser and an edge detector, and on
the detected rise both words are copied to the filter on one clock edge, two to
four clock periods after load rises (four when the first flop misses the rise). A load while rst_n is low is ignored. The
synchroniser and edge-detect flops reset to 1, so a load held high through the
release of reset copies nothing until it has been seen low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Greatest
   * - clock period
     - 20 ns
     -
   * - load high
     - two clock periods plus setup
     -
   * - load low between loads
     - two clock periods plus setup
     -
   * - g1_in, g2_in stable after the rise of load
     - four clock periods
     -
   * - words at the filter after the rise of load
     - two clock periods
     - four clock periods

After a code change, nodes A and B dip by 0.09 to 0.13 V in common mode while
the newly enabled pair sources charge, and come back within 5 mV in 25 to 81
ns, so allow about 100 ns before you rely on the signal at the output. Node
A's DC offset moves with the g1 word, and the buffer sees the move through its
coupling capacitors, so the output's differential DC returns to the buffer's
own offset with the coupling time constant, 0.6 to 1.6 us over the corners. In
the retune runs (g1 0111 and g2 1000 to both 0000, one mismatch sample, no
tone) the output departs by 9.3 to 11.1 mV and settles within 1 mV in 0.17 us
at tt and 0.25 us at slow, and its common mode within 1 mV in 0.24 and 0.56 us
(runs/retune_tt.txt and runs/retune_slow.txt of 2026-12-25). Node A's offset
is 12.9 mV at 3 sigma (runs/offset_tt.txt), so a code change can step it by
about that much, which takes up to 2.6 time constants, about 4 us at slow, to
fall within 1 mV: read the output's DC no sooner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Greatest
   * - supply vdd
     - 1.08 V
     - 1.32 V
   * - temperature
     - -40 C
     - 85 C
   * - source impedance, differential
     - 100 ohm
     -
   * - output load, differential
     - 0.5 pF
     -
   * - differential output swing at f0 for the THD figure
     -
     - 200 mVpp

Every figure below is taken at the five corners of the sign-off: typical (tt,
1.2 V, 27 C), slow (ss, 1.08 V, -40 C, high-value passives), fast (ff, 1.32 V,
85 C, low-value passives), slow_bcs (ss, 1.08 V, -40 C, low-value passives) and
fast_wcs (ff, 1.32 V, 85 C, high-value passives).

Electrical characteristics
--------------------------

.. datasheet table begin

From the run ``signoff run signoff/biquad.toml`` of 2026-12-25 04:56 UTC. Typical is the
tt corner. The least and greatest are taken over the five corners, or over the
mismatch samples where the condition names them. tools/datasheet.py writes this
table from the run's values.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Least
     - Typical
     - Greatest
     - Unit
     - From
   * - centre frequency, lowest
     - g1 0000, g2 1000
     - 14.66
     - 16.94
     - 19.65
     - MHz
     - transistors, gm1 and bias extracted
   * - centre frequency, highest
     - g1 1111, g2 1000
     - 65.67
     - 74.87
     - 85.6
     - MHz
     - transistors, gm1 and bias extracted
   * - -3 dB bandwidth, narrowest
     - g1 word nearest 50 MHz, g2 0000
     - 3.571
     - 5.772
     - 7.636
     - MHz
     - transistors, gm1 and bias extracted
   * - -3 dB bandwidth, widest
     - g1 word nearest 50 MHz, g2 1111
     - 18.2
     - 20.98
     - 23.69
     - MHz
     - transistors, gm1 and bias extracted
   * - selectivity, f0 over f0/3 and 3 f0
     - equal tones, g2 1000, transient
     - 18.38
     - 19.44
     - 20.44
     - dB
     - transistors, gm1 and bias extracted
   * - total harmonic distortion
     - 200 mVpp at f0, g2 1000
     - -56.9
     - -53.69
     - -50.29
     - dBc
     - transistors, gm1 and bias extracted
   * - loop decay ratio after a pulse
     - g1 1111, g2 0000
     - 0.079
     - 0.3055
     - 1.564
     -
     - transistors, gm1 and bias extracted
   * - CMFB phase margin, least
     - every code and transconductor
     - 66.75
     - 66.75
     - 71.3
     - deg
     - transistors, gm1 and bias extracted
   * - bias start-up time
     - to 2 % of final current
     - 0.355
     - 0.615
     - 1.225
     - us
     - transistors, gm1 and bias extracted
   * - supply power
     - both words 1111, tt only
     - 3.091
     - 3.091
     - 3.091
     - mW
     - transistors, gm1 and bias extracted
   * - output noise over the passband
     - g2 1000, tt only
     - 282.7
     - 282.7
     - 282.7
     - uVrms
     - transistors, gm1 and bias extracted
   * - model f0 error, largest
     - all g1 words, g2 1000
     - 0.2092
     - 0.2589
     - 0.5296
     - %
     - model against transistors
   * - f0 step over its ideal step, smallest
     - 10 mismatch samples at tt, least 0.9695
     - 0.9695
     -
     - 0.9774
     -
     - transistors, gm1 and bias extracted
   * - f0 step over its ideal step, largest
     - 10 mismatch samples at tt, greatest 1.04
     - 1.03
     -
     - 1.04
     -
     - transistors, gm1 and bias extracted
   * - differential output offset
     - both words 0000, 30 mismatch samples at tt, least and greatest are the mean less and plus 3 sigma, 3 sigma -5.257
     - -5.257
     -
     - 5.175
     - mV
     - transistors, gm1 and bias extracted
   * - gm1 area
     - from its LVS
     -
     - 75,727
     -
     - um2
     - gm1 layout
   * - bias area
     - from its LVS
     -
     - 7,997
     -
     - um2
     - bias layout

.. datasheet table end

Over 200 mismatch samples at tt the output offset is 4.93 mV at 3 sigma about
a mean of -0.02 mV, with no sample beyond 5 mV, and node A's own offset, which
the coupling capacitors keep from the output, is 12.90 mV (runs/offset_tt.txt,
``make offset`` of 2026-12-25 00:54 UTC).

Curves
------

Every curve is on transistors with the extracted gm1 and bias, unless it says model,
and is drawn by the script named from the record of the same name in runs/,
whose header gives the command and the time of the run.

The response over the g1 words at g2 1000 and typical (tools/response.py, run
of 2026-12-25 02:46 UTC). The peak moves from 16.94 to 74.84 MHz with a gain of
-2.28 to -1.11 dB.

.. image:: response_g1_tt.png
   :width: 480

The response over the g2 words at g1 1001, the word nearest 50 MHz at typical
(tools/response_g2.py, run of 2026-12-25 02:48 UTC). The -3 dB bandwidth runs
from 5.75 to 20.98 MHz while the peak stays within 0.4 MHz.

.. image:: response_g2_tt.png
   :width: 480

f0 against the g1 word at the five corners, solid from the transistors
(tools/f0_curve.py, run of 2026-12-25 02:31 UTC) and dashed from the model
(runs/model_f0.csv, ``make model-codes`` of 2026-12-24 17:16 UTC, on the
circuit before the coupled buffer). Here f0 is the falling phase zero of the
output, which lies below the response peak at the lowest g1 words, where Q is
low, by up to 7 % at typical. That model record is within 0.73 % of these
transistor runs at every word and corner, and the sign-off's model bench on
the present circuit within 0.53 %.

.. image:: f0_g1.png
   :width: 480

The -3 dB bandwidth against the g2 word at the g1 word nearest 50 MHz, at
typical, slow and fast (tools/bandwidth_curve.py, run of 2026-12-25 02:39 UTC).

.. image:: bandwidth_g2.png
   :width: 480

THD against the differential output swing at f0 and g2 1000, at typical and
slow (tools/thd_curve.py, run of 2026-12-25 00:54 UTC). At about 200 mVpp it is
-53.6 dBc at typical and -50.4 dBc at slow, and above about 240 mVpp the second
harmonic leads at slow.

.. image:: thd_swing.png
   :width: 480

The output noise density at the 50 MHz word, g2 1000 and typical
(tools/noise_curve.py, run of 2026-12-25 03:03 UTC): 85.3 nV per root hertz at
f0 and 282.4 uVrms over the -3 dB passband.

.. image:: noise_tt.png
   :width: 480

The tuning steps from the model over 10,000 mismatch draws of the 38 g1 units
at typical (``make model-steps``, runs/model_steps.txt of 2026-12-24 17:19 UTC,
on the circuit before the coupled buffer, which the steps do not see). Every step stays
within 0.91 to 1.08 times its ideal step, against the 0.5 to 1.5 allowed.

.. image:: model_steps.png
   :width: 480

.. curves end

Layout and what is drawn
------------------------

gm1, the loop transconductor with its 19 units, cmc diode and CMFB, is drawn
common-centroid with dummy units at every edge (layout/gm1.tcl) and returned to
both gm1 instances of the filter as its extracted netlist. Its area from LVS is
given with the electrical table. The bias generator is drawn too
(layout/bias.tcl), with its mirror devices interdigitated and its rppd
resistors side by side between dummies, and returned to the filter as its
extracted netlist. The buffer, both gm2 transconductors, the capacitors C1 and
C2 and the top cell are not drawn: their figures come from schematics with
estimated wire loads. tune_reg is placed and
routed alone by the stock OpenROAD flow, and its synthesised netlist acts in
the function benches on the kit's standard-cell transistors, but it is not
joined to the filter in a layout.

.. image:: gm1_layout.png
   :width: 480

.. image:: bias_layout.png
   :width: 240

Known limits
------------

The rows below are missed in the clean-clone run of 2026-12-25 04:36 UTC
(the run of the electrical table) and stand open. Read them before you
use the filter at its extremes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Where it misses
     - What it means for you
   * - loop decay ratio at g1 1111, g2 0000
     - fast and slow_bcs corners, fast at -40 C, fast at 85 C and 1.08 V
     - the top g1 words ring at the narrowest bandwidths. At g1 1111, g2 0000 the ring grows, so the filter oscillates, at slow_bcs (decay ratio 1.564) and at the fast corner, -40 C and 1.08 V (1.321): g1 1111 with g2 0000 must not be used there. With slow transistors and low-value passives the model finds poles in the right half-plane at g1 1101 to 1111 with g2 0000 and at 1110 and 1111 with g2 0001, and a peak gain of 1.8 to 5.8 (5 to 15 dB) at g1 1111 for g2 0011 to 1000 (runs/model_codes.csv), so those code pairs must not be used there either
   * - output noise over the passband (stretch)
     - tt
     - about 283 uVrms against the 250 uVrms aimed for
