# dormer-biquad

dormer-biquad is a digitally programmable second-order Gm-C bandpass filter for
the IF strip of a low-IF receiver, on IHP SG13G2 with sg13_lv devices from a
single 1.08 to 1.32 V supply over -40 to 85 C. A 4-bit g1 word moves the centre
frequency across 25 to 60 MHz at every corner, and a 4-bit g2 word sets the
bandwidth independently of it. Each transconductor is a fixed section of 4
units plus binary groups of 1, 2, 4 and 8 units. A unit that is switched off
steers its tail current into a complementary dummy pair whose halves feed both
folding nodes, so the node capacitances, the bias currents and the bias lines
stay the same at every code and only the signal transconductance switches.

## Block diagram

```
                   g2 word                           g1 word
                      |                                 |
 inp/inn ──► GM_IN (gm2) ──► node A ───► GM_INT (gm1) ──► node B
                             │ ▲  ▲                         │
                             │ │  └──── GM_FB (gm1, inverting) ◄──┘
                             │ └─ GM_DAMP (gm2, inverting, input on node A)
                             │   C1 across node A, C2 across node B
                             └──► buffer ──► outp/outn (0.5 pF ADC load)
 bias ──► vbp vbn vbcn vbcp vcm to every block
```

The centre frequency is w0 = G1/sqrt(C1 C2) and the bandwidth is G2/C1, where
G1 and G2 are the differential transconductances of GM_INT and GM_DAMP. GM_IN
copies GM_DAMP, so the gain at f0 is close to the buffer's gain at every code
pair. The input is DC coupled, and vcm is an output for the stage ahead.

| cell | file | ports |
|---|---|---|
| gm1_unit, gm2_unit | cells/gm1_unit.spice, cells/gm2_unit.spice | inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss |
| cmfb | cells/cmfb.spice | outp outn vcm cmc vbp vdd vss |
| gm1, gm2 | cells/gm1.spice, cells/gm2.spice | inp inn outp outn b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd vss |
| bias | cells/bias.spice | vbp vbn vbcn vbcp vcm vdd vss |
| buffer | cells/buffer.spice | inp inn outp outn vbp vdd vss |
| biquad | cells/biquad.spice | inp inn outp outn g1b0..g1b3 g2b0..g2b3 vcm vdd vss |

## Results

<!-- results begin -->
<!-- results end -->

## Getting started

You need ngspice 45 with the OSDI models of the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages of requirements.txt
(`python3 -m pip install -r requirements.txt`), GNU make, and the sign-off
command `signoff`, which the project needs for every check. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which lists what is not met
or not built yet.

To simulate the response of the filter over the 16 g1 words at the typical
corner (g2 word 1000), run

    make response

which prints f0 and the peak gain of each word and writes a table and a plot
under build/response/. `make response CORNER=slow` runs another corner.

To run the tests, run

    make check

which runs the unit tests of the measurement scripts, an operating point of
the whole filter, and `signoff run signoff/biquad.toml` over every bench at the
typical, slow and fast corners, and then prints signoff/pending. The whole
run takes about TOTAL_MINUTES minutes on 8 cores.

`make retune` changes both words from 0111 to 1000 under a running 50 MHz tone
and records the common-mode excursion of nodes A and B and their settling time
in runs/retune_tt.txt.

## Documents

doc/design_review.rst holds the review of the plan, one line a finding, with
the bench that covers it. doc/design_notes.rst records each failure met while
sizing, with its cause and fix.
