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
pair. The input is DC coupled, and vcm is an output for the stage ahead. The
CMFB of gm1 and gm2 senses senp and senn, which biquad joins to outp and outn,
so a bench can open the common-mode loop at the sense inputs.

| cell | file | ports |
|---|---|---|
| gm1_unit, gm2_unit | cells/gm1_unit.spice, cells/gm2_unit.spice | inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss |
| cmfb | cells/cmfb.spice | outp outn vcm cmc vbp vdd vss |
| gm1, gm2 (unit array and CMFB) | cells/gm1.spice, cells/gm2.spice | inp inn outp outn senp senn b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd vss |
| gm1_array, gm2_array (19 units and the cmc diode) | cells/gm1.spice, cells/gm2.spice | inp inn outp outn b0 b1 b2 b3 cmc vbp vbn vbcn vbcp vdd vss |
| bias | cells/bias.spice | vbp vbn vbcn vbcp vcm vdd vss |
| buffer | cells/buffer.spice | inp inn outp outn vbp vdd vss |
| biquad_nodes (C1, C2 and the wiring of nodes A and B) | cells/biquad.spice | ap an bp bn vss |
| biquad | cells/biquad.spice | inp inn outp outn g1b0..g1b3 g2b0..g2b3 vcm vdd vss |

## Results

<!-- results begin -->
The table comes from the run `signoff run signoff/biquad.toml` of 2026-12-23 09:58 UTC, on the schematic with estimated wire loads at the tt, slow and fast corners (tools/results.py writes it from build/signoff/biquad/spec/table.md). A row that is not measured has no bench yet, or its bench did not finish, and stands in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at g1 word 0000, g2 word 1000 | at most 25 | 22.946 | MHz | fast | 16.8 | 22.946 | met on the schematic |
| centre frequency at g1 word 1111, g2 word 1000 | at least 60 | 74.101 | MHz | slow | 74.101 | 98.021 | met on the schematic |
| smallest of the 15 f0 steps over its ideal step, all g1 words, g2 word 1000 | at least 0.5 | 0.9554 |  | tt sample 9 | 0.9554 | 0.9614 | met on the schematic |
| largest of the 15 f0 steps over its ideal step, all g1 words, g2 word 1000 | at most 1.5 | 1.0576 |  | tt sample 5 | 1.0506 | 1.0576 | met on the schematic |
| -3 dB bandwidth at g2 word 0000 | at most 8 | 7.7281 | MHz | fast | 6.8652 | 7.7281 | met on the schematic |
| -3 dB bandwidth at g2 word 1111 | at least 18 | 21.798 | MHz | slow | 21.798 | 27.448 | met on the schematic |
| total harmonic distortion at the buffer output | at most -35 | -52.19 | dBc | slow | -60.38 | -52.19 | met on the schematic |
| total harmonic distortion at the buffer output | at most -40 | -52.19 | dBc | slow | -60.38 | -52.19 | met on the schematic (stretch) |
| differential DC offset at the buffer output | at least -15, at most 15 | 12.95 | mV | tt, 3sigma of 30 samples | -12.491 | 12.95 | met on the schematic |
| least CMFB loop phase margin over all codes and transconductors | at least 55 | 100.99 | deg | tt | 100.99 | 107.38 | met on the schematic |
| supply power of the whole filter, from a transient | at most 4 | 3.1215 | mW | tt | 3.1215 | 3.1215 | met on the schematic |
| differential output noise integrated over the -3 dB passband | at most 250 | 308.77 | uVrms | tt | 308.77 | 308.77 | missed on the schematic (stretch) |
| output at f0 over the larger output at f0/3 and 3 f0, equal input tones, transient | at least 12 | 17.83 | dB | tt | 17.83 | 17.83 | met on the schematic |
| output at f0 over the larger output at f0/3 and 3 f0, equal input tones, transient | at least 12 | 17.57 | dB | fast | 17.57 | 18.56 | met on the schematic |
| later over earlier output swing after an input pulse, g1 word 1111, g2 word 0000 | at most 0.5 | 0.4445 |  | fast | 0.1281 | 0.4445 | met on the schematic |
| time from the end of the supply ramp until the bias current is within 2 % of its final value, from zero | at most 5 | 1.2271 | us | slow | 0.36366 | 1.2271 | met on the schematic |
| largest f0 error of the model against transistors over all g1 words, g2 word 1000 | at most 3 |  | % |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs still unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-route DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
<!-- results end -->

## Getting started

You need ngspice 45 with the OSDI models of the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages of requirements.txt
(`python3 -m pip install -r requirements.txt`), GNU make, and the sign-off
command `signoff`, which the project needs for every check. The layout needs
Magic and KLayout's Python module, and the logic bench Icarus Verilog. Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which lists what is not met
or not built yet.

To simulate the response of the filter over the 16 g1 words at the typical
corner (g2 word 1000), run

    make response

which prints f0 and the peak gain of each word and writes a table and a plot
under build/response/. `make response CORNER=slow` runs another corner. The
plot below is a copy of build/response/response_tt.png from that command, run
on the schematic on 2026-12-23.

![response over the g1 words at typical](doc/response_tt.png)

## Layout

gm1, the integrator's transconductor (19 g1 units, the cmc diode and its
CMFB), is drawn by the Magic script layout/gm1.tcl from the PDK's device
generators. To build it, run

    make layout

which writes build/layout/gm1.gds with its cells gm1_unit and cmfb, and then
checks the placement on the GDS (tools/placement.py): the centroid of every
bit group must lie within 0.05 um of the array's centre, and dummy units or
strips must close every edge. The units are placed common-centroid in three
rows of seven slots, with the bit 0 unit in the centre and every group
point-symmetric about it:

```
  d   b3  f   b2  f   b3  b3
  b3  b2  b1  b0  b1  b2  b3
  b3  b3  f   b2  f   b3  d
```

Here f is a unit of the fixed section, bK a unit of bit K and d a dummy unit.
The CMFB and the cmc diode are placed beside the top right corner. The
matched devices of each unit (pair and dummy pair, sinks, tails and loads)
are interdigitated. gm1 has its own configuration, signoff/gm1.toml, with DRC,
LVS, extraction and the CMFB stability of gm1 alone, on the netlist that
Magic extracts. The filter simulates both gm1 instances from that extraction:
`make extract` writes it through `signoff extract`, merges each transistor's
fingers into one multi-finger device (tools/merge_fingers.py; Magic writes
1,657 finger devices, merged into 550, which halves the time of a run) and
writes the starting guesses of the 38 unit tails, which the benches include
(tools/gm1_guesses.py). signoff/biquad.toml names the merged netlist as gm1's
extracted view, and no bench includes gm1's schematic. The picture is written by
`$PYTHON_EXE tools/layout_png.py build/layout/gm1.gds doc/gm1_layout.png` from the built GDS.

![gm1 layout](doc/gm1_layout.png)

## Logic

tune_reg (rtl/tune_reg.sv) loads the two code words into the filter. load
passes a two-flop synchroniser, and on its rising edge both words are copied
into g1 and g2 on one clock edge, so the filter never sees a mixed code.

| Port | Direction | Function |
|---|---|---|
| clk | in | clock, 50 MHz in the benches |
| rst_n | in | asynchronous reset, active low |
| load | in | copy request, asynchronous to clk |
| g1_in[3:0], g2_in[3:0] | in | new words |
| g1[3:0], g2[3:0] | out | code words to biquad |

load must stay high for at least two clock periods plus setup, and low for as
long again before the next load. Both words must stay stable from the rise of
load until four clock periods later. Reset gives g1 0111 and g2 1000. The
synchroniser and edge-detect flops reset to 1, so a load held high through the
release of reset is copied only after it has been seen low.

`python3 tools/logic_bench.py` compiles and runs the self-checking testbench
(tb/tune_reg_tb.sv, against a reference model, with load changing
asynchronously to clk) and the reset test (tb/tune_reg_reset_tb.sv) in Icarus,
and prints the failed checks and the output bits still unknown after reset.
The sign-off runs it as the logic bench.

`python3 tools/flow_bench.py` takes tune_reg through the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform (flow/tune_reg/, a 20 ns
clock, both the slow and the fast library repaired, 5 % derate) into
build/flow, and prints the worst setup and hold slack over the two corners
and the detailed-route violations. The sign-off runs it as the flow bench. In
the clean-clone CI run of 2026-12-24 00:28 UTC the block is 100 by 100 um
with 54 standard cells. Its inputs are asynchronous to
clk, so each is bounded to one clock period with no hold check, and g1 and g2
are bounded the same way, because the filter takes them as static levels. The
top cell that joins tune_reg's netlist to biquad is not built yet, and stands
in signoff/pending.

## Tests

To run the tests, run

    make check

which builds and extracts the layout, runs the unit tests of the measurement
scripts, of the placement check and of the extraction tools, an operating
point of the whole filter, and then
`signoff run` on signoff/biquad.toml and signoff/gm1.toml at the five locked
corners, and prints signoff/pending. RUNTIME_LINE

`make retune CORNER=tt` changes both words from 0111 to 1000 under a running
50 MHz tone and records the common-mode excursion of nodes A and B and their
settling time in runs/retune_tt.txt (runs/retune_slow.txt for the slow
corner). `make offset` runs the offset bench over 200 mismatch samples at tt
and records the 3 sigma offset and the spread in runs/offset_tt.txt.

## Documents

doc/design_review.rst holds the review of the plan, one line a finding, with
the bench that covers it. doc/design_notes.rst records each failure met while
sizing, with its cause and fix.
