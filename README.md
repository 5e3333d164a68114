# dormer-biquad

dormer-biquad is a digitally programmable second-order Gm-C bandpass filter for
the IF strip of a low-IF receiver, on IHP SG13G2 with sg13_lv devices from a
single 1.08 to 1.32 V supply over -40 to 85 C. A 4-bit g1 word moves the centre
frequency across 25 to 60 MHz at every corner, and a 4-bit g2 word sets the
bandwidth without moving the centre frequency. At a fixed g2 word the bandwidth
falls as the centre frequency rises, because the integrators' phase lag narrows
it more at higher frequency: from 14.9 MHz at g1 0000 to 12.1 MHz at g1 1111 at
typical with g2 1000 (tools/response.py, run of 2026-12-25 02:46 UTC,
runs/response_g1_tt.csv). Each transconductor is a fixed section of 4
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
                             └──||──► buffer ──► outp/outn (0.5 pF ADC load)
                               Cc   vbuf
 bias ──► vbp vbn vbcn vbcp vcm to every block, vbuf to the buffer
```

The centre frequency is w0 = G1/sqrt(C1 C2) and the bandwidth is G2/C1, where
G1 and G2 are the differential transconductances of GM_INT and GM_DAMP. GM_IN
copies GM_DAMP, so the gain at f0 is close to the buffer's gain at every code
pair. The input is DC coupled, and vcm is an output for the stage ahead. The
CMFB of gm1 and gm2 senses senp and senn, which biquad joins to outp and outn,
so a bench can open the common-mode loop at the sense inputs. Each follower
gate of the buffer is joined to node A through a MIM coupling capacitor (Cc)
and held at vbuf by an rhigh resistor, so node A's DC offset does not reach the
output, and the output's differential DC is the buffer's own offset.

| cell | file | ports |
|---|---|---|
| gm1_unit, gm2_unit | cells/gm1_unit.spice, cells/gm2_unit.spice | inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss |
| cmfb | cells/cmfb.spice | outp outn vcm cmc vbp vdd vss |
| gm1, gm2 (unit array and CMFB) | cells/gm1.spice, cells/gm2.spice | inp inn outp outn senp senn b0 b1 b2 b3 vcm vbp vbn vbcn vbcp vdd vss |
| gm1_array, gm2_array (19 units and the cmc diode) | cells/gm1.spice, cells/gm2.spice | inp inn outp outn b0 b1 b2 b3 cmc vbp vbn vbcn vbcp vdd vss |
| bias | cells/bias.spice | vbp vbn vbcn vbcp vcm vbuf vdd vss |
| buffer (coupling capacitors and gate resistors inside) | cells/buffer.spice | inp inn outp outn vbp vbuf vdd vss |
| biquad_nodes (C1, C2 and the wiring of nodes A and B) | cells/biquad.spice | ap an bp bn vss |
| biquad | cells/biquad.spice | inp inn outp outn g1b0..g1b3 g2b0..g2b3 vcm vdd vss |
| top (tune_reg on standard cells and biquad) | cells/top.spice | inp inn outp outn clk rst_n load g1_in0..g1_in3 g2_in0..g2_in3 vcm vdd vss |

The output common mode is vbuf plus the followers' |Vgs|, and the stage after
the buffer sees it. It and the headroom of the followers' current sources at
each corner, from the operating point of the admittance run (`make admittance`,
runs/admittance.csv of 2026-12-25 00:36 UTC, buffer schematic, bias extracted);
the last column is the current source's drain-source voltage at the peak of
200 mVpp differential at the output:

| corner | vbuf (V) | follower \|Vgs\| (V) | output common mode (V) | current source at the peak (V) |
|---|---|---|---|---|
| tt | 0.328 | 0.465 | 0.794 | 0.356 |
| slow | 0.253 | 0.539 | 0.792 | 0.238 |
| fast | 0.406 | 0.390 | 0.796 | 0.474 |
| slow_bcs | 0.248 | 0.550 | 0.799 | 0.231 |
| fast_wcs | 0.412 | 0.373 | 0.785 | 0.485 |
| fast, 1.08 V | 0.310 | 0.387 | 0.697 | 0.333 |
| fast, -40 C | 0.384 | 0.445 | 0.829 | 0.441 |
| slow, 85 C | 0.277 | 0.488 | 0.765 | 0.265 |
| slow, 1.32 V | 0.351 | 0.542 | 0.893 | 0.377 |

## Results

<!-- results begin -->
The tables come from the runs `signoff run signoff/biquad.toml` of 2026-12-25 04:56 UTC (verdict SIGNOFF OPEN), `signoff run signoff/gm1.toml` of 2026-12-25 04:44 UTC (verdict SIGNOFF PASS) and `signoff run signoff/bias.toml` of 2026-12-25 04:37 UTC (verdict SIGNOFF PASS), at the five locked corners tt, slow, fast, slow_bcs and fast_wcs and the project's crossing rows. In every transistor row of the filter both gm1 instances and the bias are the extracted layouts (Magic's netlists with their fingers merged), while the buffer, gm2 and its CMFB are schematics with estimated wire loads, so the sign-off's status column says 'on the schematic' for the mixed netlist. The function rows run the top cell, with tune_reg on the PDK's standard-cell transistors, and the model row compares the Python model with the transistors. gm1's own row runs gm1 and the bias extracted, and the bias's own row runs the bias extracted. tools/results.py writes them from build/signoff/NAME/spec/table.md. A row that is missed or not measured stands in signoff/pending.

The filter, signoff/biquad.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency at g1 word 0000, g2 word 1000 | at most 25 | 19.653 | MHz | fast | 14.665 | 19.653 | met on the schematic |
| centre frequency at g1 word 1111, g2 word 1000 | at least 60 | 65.667 | MHz | slow | 65.667 | 85.599 | met on the schematic |
| smallest of the 15 f0 steps over its ideal step, all g1 words, g2 word 1000 | at least 0.5 | 0.9695 |  | tt sample 9 | 0.9695 | 0.9774 | met on the schematic |
| largest of the 15 f0 steps over its ideal step, all g1 words, g2 word 1000 | at most 1.5 | 1.0399 |  | tt sample 9 | 1.0304 | 1.0399 | met on the schematic |
| -3 dB bandwidth at g2 word 0000 | at most 8 | 7.6358 | MHz | fast_wcs | 3.5711 | 7.6358 | met on the schematic |
| -3 dB bandwidth at g2 word 1111 | at least 18 | 18.202 | MHz | slow | 18.202 | 23.689 | met on the schematic |
| total harmonic distortion at the buffer output | at most -35 | -50.29 | dBc | slow | -56.9 | -50.29 | met on the schematic |
| total harmonic distortion at the buffer output | at most -40 | -50.29 | dBc | slow | -56.9 | -50.29 | met on the schematic (stretch) |
| differential DC offset at the buffer output | at least -15, at most 15 | -5.2571 | mV | tt, 3sigma of 30 samples | -5.2571 | 5.1754 | met on the schematic |
| least CMFB loop phase margin over all codes and transconductors | at least 55 | 66.745 | deg | tt | 66.745 | 71.297 | met on the schematic |
| supply power of the whole filter, from a transient | at most 4 | 3.0913 | mW | tt | 3.0913 | 3.0913 | met on the schematic |
| differential output noise integrated over the -3 dB passband | at most 250 | 282.73 | uVrms | tt | 282.73 | 282.73 | missed on the schematic (stretch) |
| output at f0 over the larger output at f0/3 and 3 f0, equal input tones, transient | at least 12 | 19.44 | dB | tt | 19.44 | 19.44 | met on the schematic |
| output at f0 over the larger output at f0/3 and 3 f0, equal input tones, transient | at least 12 | 18.38 | dB | fast | 18.38 | 20.44 | met on the schematic |
| later over earlier output swing after an input pulse, g1 word 1111, g2 word 0000 | at most 0.5 | 1.5642 |  | slow_bcs | 0.079 | 1.5642 | missed on the schematic |
| time from the end of the supply ramp until the bias current is within 2 % of its final value, from zero | at most 5 | 1.225 | us | slow | 0.355 | 1.225 | met |
| largest f0 error of the model against transistors over all g1 words, g2 word 1000 | at most 3 | 0.5296 | % | slow_bcs | 0.2092 | 0.5296 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners | at least 0 | 18.571 | ns | tt | 18.571 | 18.571 | met |
| worst hold slack of the routed logic at the slow and fast corners | at least 0 | 0.1482 | ns | tt | 0.1482 | 0.1482 | met |
| detailed-route DRC violations of the routed logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| -3 dB bandwidth at g2 word 0000, slow corner at 85 C | at most 8 | 6.9726 | MHz | slow temp=85 | 6.9726 | 6.9726 | met on the schematic |
| -3 dB bandwidth at g2 word 0000, fast corner at 1.08 V | at most 8 | 6.3134 | MHz | fast vdd=1.08 | 6.3134 | 6.3134 | met on the schematic |
| -3 dB bandwidth at g2 word 0000, slow corner at 1.32 V | at most 8 | 6.4726 | MHz | slow vdd=1.32 | 6.4726 | 6.4726 | met on the schematic |
| later over earlier output swing after an input pulse, g1 word 1111, g2 word 0000, fast corner at -40 C | at most 0.5 | 1.3207 |  | fast temp=-40 vdd=1.08 | 0.8922 | 1.3207 | missed on the schematic |
| later over earlier output swing after an input pulse, g1 word 1111, g2 word 0000, fast corner at 1.08 V | at most 0.5 | 0.5362 |  | fast vdd=1.08 | 0.5362 | 0.5362 | missed on the schematic |

gm1 alone, signoff/gm1.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least CMFB loop phase margin of the drawn gm1 over every g1 word, extracted | at least 55 | 79.508 | deg | tt | 79.508 | 85.428 | met |

The bias alone, signoff/bias.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the end of the supply ramp until the bias current of the drawn bias is within 2 % of its final value, from zero, extracted | at most 5 | 1.2225 | us | slow | 0.355 | 1.2225 | met |

Areas of the drawn cells from the LVS of the same runs: gm1 75,727 um2 (gm1.area_um2), bias 7,997 um2 (bias.area_um2).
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

which prints the peak, its gain and the -3 dB points of each word, records
them in runs/response_g1_tt.csv and draws the plot below in
doc/response_g1_tt.png. `make response CORNER=slow` runs another corner.

![response over the g1 words at typical](doc/response_g1_tt.png)

### Characterization curves

`make -j2 curves` simulates the curves below on the extracted gm1, two ngspice
runs at a time, in about 35 minutes and an hour of CPU. It is not part of
`make all` or `make check`. Each script also runs alone, and takes `--corner`
(repeatable where a curve has several corners). A record in runs/ starts with
comment lines that give its script, command, UTC time, run time and corners,
and the plot of the same name in doc/ is drawn from that run.

| Curve | Script | Record and plot |
|---|---|---|
| response over the g1 words, g2 word 1000, tt | tools/response.py | response_g1_tt |
| response over the g2 words at the g1 word nearest 50 MHz, tt | tools/response_g2.py | response_g2_tt |
| f0 from the phase zero against the g1 word, g2 word 1000, five corners | tools/f0_curve.py | f0_g1 |
| -3 dB bandwidth against the g2 word at the 50 MHz word, tt, slow and fast | tools/bandwidth_curve.py | bandwidth_g2 |
| THD against output swing at f0, 50 MHz word, g2 word 1000, tt and slow | tools/thd_curve.py | thd_swing |
| output noise density and its integral over the passband, tt | tools/noise_curve.py | noise_tt |

Note that the f0 record takes f0 from the phase zero of the differential
output, which lies 3.6 to 7 % below the response peak at tt, while the tuning
rows of the sign-off take the peak.

The f0 record has the columns corner, g1 word and f0 MHz. To draw a model's f0
dashed over it, give a CSV with the columns corner, g1 word (four binary
digits) and f0_model MHz:

    python3 tools/f0_curve.py --replot --model FILE

which also prints the largest model error at each corner. Without --replot
the transistors are simulated again.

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
1,682 finger devices, merged into 553, which halves the time of a run) and
writes the starting guesses of the 38 unit tails, which the benches include
(tools/gm1_guesses.py). signoff/biquad.toml names the merged netlist as gm1's
extracted view, and no bench includes gm1's schematic. The picture is written by
`$PYTHON_EXE tools/layout_png.py build/layout/gm1.gds doc/gm1_layout.png` from the built GDS.

![gm1 layout](doc/gm1_layout.png)

The bias generator is drawn by layout/bias.tcl, which shares the row, track
and spine procedures of layout/rows.tcl with gm1. `make layout` writes
build/layout/bias.gds. Its devices stand in nine rows, each closed by a
shorted dummy finger at both ends, with the mirror devices interdigitated, the
six rppd resistors cut into 22 strips of about 20 um side by side between two
dummy strips, and the start-up devices in the rows beside the strips. Every
port is labelled on metal in the top cell. The bias has its own configuration,
signoff/bias.toml, with DRC, LVS, extraction and the start-up from a supply
ramp on the extraction, and `make extract` writes the netlist with its fingers
merged (build/layout/bias_merged.spice), which signoff/biquad.toml names as the
bias's extracted view. No bench includes the bias schematic. The picture is
written by `$PYTHON_EXE tools/layout_png.py build/layout/bias.gds doc/bias_layout.png --top bias --width 400`.

![bias layout](doc/bias_layout.png)

## Model

model/ is a Python model of the filter's errors and noise. It solves the
nodal equations of the source, node A and node B at each frequency, with
every block stamped from its own differential y-parameters: gm1 (extracted)
and gm2 at words 0000 and 1111 with their inputs and outputs held at vcm, the
buffer into the 0.5 pF load, and the C1 and C2 networks. An array at another
word is its 0000 run plus one fifteenth of the difference for each switched
unit that the model's own code map enables, so the model never takes a word's
transconductance from the circuit under test. f0 is the falling phase zero of
the output, as in the benches, and the noise comes from .noise runs of the
same blocks.

The sign-off's model bench (`python3 model/bench.py`, a command bench) runs
the block simulations and the whole filter's f0 over the 16 g1 words at
g2 1000 at every corner, and prints the largest f0 error of the model. Records
that are too long for CI are make targets, each writing into runs/:

| Target | Record | What it holds |
|---|---|---|
| `make model-codes` | runs/model_codes.csv, runs/model_f0.csv | f0, bandwidth, peak gain and stability of all 256 code pairs at the five corners |
| `make model-steps` | runs/model_steps.txt, doc/model_steps.png | the 15 step ratios over 10,000 mismatch draws of the 38 g1 units at tt, their spread from a mismatch run of 120 units |
| `make model-noise` | runs/model_noise_tt.csv | output noise density at f0 and noise over the passband against the g1 word at tt |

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
are bounded the same way, because the filter takes them as static levels.

### Top cell

The top cell (cells/top.spice) joins tune_reg, synthesised onto the PDK's
standard cells, to biquad, with g1[k] on g1bk and g2[k] on g2bk. To build
tune_reg's transistor netlist, run

    make top

Yosys maps rtl/tune_reg.sv onto the typical Liberty of sg13g2_stdcell
(flow/tune_reg/netlist.tcl), and tools/top_netlist.py turns its JSON netlist
into the subcircuit tune_reg in build/top/tune_reg.spice, with each cell's pins
in the order of the PDK's SPICE netlist and a copy of every cell it uses. The
sign-off takes that file as a leaf cell, and the function bench simulates the
register on sg13_lv transistors.

The converter also writes build/top/tune_reg_state.spice, a nodeset for every
net of the register and for the storage nodes of every flop, at the levels
that the logic settles to with the bench's words held (or in reset where the
deck's parameter reset_first is 1), and a 5 kohm keeper on each storage node
that pulls it to the held word while the parameter hold_words is 1. A flop's
state at an operating point is otherwise whatever Newton lands on, and ngspice
could not solve the kit's flops from a zero start without gmin stepping, which
ignores nodesets.

The function bench (benches/function.sp, on the fixture benches/top.spice)
checks at its first operating point that the register's outputs equal the
words on its inputs, and finds the g1 word nearest 50 MHz with AC analyses, in
which the keepers hold the register at each trial word. For the transient the
keepers are switched off. rst_n is asserted for the first 2 ns, load is high
from 6 to 56 ns, and a 20 ns clock gives five rising edges from 4 ns. The
register copies both words on the edge at 64 ns, and the three tones, which
run from the start, are measured from 150 ns later. The deck prints no figure
unless the bits read the reset word (0111, 1000) at 50 ns and the loaded words
at the end of the run. Note that the row's g2 word 1000 is also the reset word, and that the
word nearest 50 MHz at the fast corner is the reset word 0111, so there the
load changes no bit, and a slip between g2[1] and g2[2], both 0 in either
word, is not seen at any corner.

## Tests

To run the tests, run

    make check

which builds and extracts the layout, builds the top cell's register, runs
the unit tests of the measurement scripts, of the placement check and of the
extraction and netlist tools, an operating point of the whole filter, and then
`signoff run` on signoff/biquad.toml, signoff/gm1.toml and signoff/bias.toml
at the five locked corners, and prints signoff/pending. The clean-clone run of
.ci/run of 2026-12-25 05:03 UTC, with an empty HOME on this machine's 8 cores,
took 21 min 1 s and 8,334 CPU seconds (``time``), passed its 323 unit tests,
and ended with SIGNOFF OPEN for the filter (only the rows in signoff/pending
open) and SIGNOFF PASS for gm1 and for the bias; every planted fault was
caught.

`make retune CORNER=tt` changes both words from 0111 to 1000 under a running
50 MHz tone, loading them through the top cell's register (reset, a first
load of 0111, a second load of 1000 copied at 304 ns), checks the register's
bits before and after the copy, and records the common-mode excursion of
nodes A and B and their settling time in runs/retune_tt.txt
(runs/retune_slow.txt for the slow corner). A second run loads both words
0000 on one mismatch sample and records node A's differential step and the
output's differential and common-mode settling to 1 mV. `make offset` runs the offset bench over 200 mismatch samples at tt
and records the 3 sigma offset and the spread of the output and of node A in
runs/offset_tt.txt. `make admittance` runs the buffer's input admittance at
node A from 25 to 110 MHz at the five corners and four crossings and records
it, with the bandwidth it takes, the coupling corner, the loss, the noise of
the gate resistors and the operating point, in runs/admittance.csv.

## Documents

doc/datasheet.rst is the user guide for an integrator, with the electrical
table of the last whole sign-off run and the main curves.
doc/design_review.rst holds the review of the plan, one line a finding, with
the bench that covers it. doc/design_notes.rst records each failure met while
sizing, with its cause and fix.
