* dormer-biquad top cell, code register and filter

.subckt top inp inn outp outn clk rst_n load g1_in0 g1_in1 g1_in2 g1_in3 g2_in0 g2_in1 g2_in2 g2_in3 vcm vdd vss

* code register on the kit's standard cells (make top)
xlogic clk rst_n load g1_in0 g1_in1 g1_in2 g1_in3 g2_in0 g2_in1 g2_in2 g2_in3
+ g1b0 g1b1 g1b2 g1b3 g2b0 g2b1 g2b2 g2b3 vdd vss tune_reg

* filter
xfilter inp inn outp outn g1b0 g1b1 g1b2 g1b3 g2b0 g2b1 g2b2 g2b3 vcm vdd vss biquad

.ends top
