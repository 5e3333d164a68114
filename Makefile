# dormer-biquad

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/biquad.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk

CURVES := curve-thd curve-f0 curve-bandwidth curve-response curve-response-g2 curve-noise

.PHONY: all check test netlist signoff response retune offset admittance curves $(CURVES) layout extract top clean \
	model-codes model-steps model-noise model-map decomposition loop-benches

all: layout extract top netlist test

# top cell: tune_reg synthesised onto the kit's standard cells, as a SPICE subcircuit beside biquad,
# with the nodesets and keepers of its nets for the benches and the unit tails of the extracted gm1 inside it
# Yosys runs with a short TMPDIR, because abc hangs under a long one.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
top:
	mkdir -p build/top
	TMPDIR=/tmp yosys -q -l build/top/yosys.log -c flow/tune_reg/netlist.tcl
	$(PYTHON) tools/top_netlist.py build/top/tune_reg.json $(STDCELL)/spice/sg13g2_stdcell.spice build/top/tune_reg.spice \
		--liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --state build/top/tune_reg_state.spice \
		--instance xtop.xlogic --word g1=g1w --word g2=g2w --word g1_in=g1w --word g2_in=g2w \
		--tie clk=0 --tie load=0 --reset rst_n=reset_first --keep hold_words
	$(PYTHON) tools/gm1_guesses.py build/layout/gm1_merged.spice build/top/gm1_guesses_top.spice \
		xtop.xfilter.xgint,xtop.xfilter.xgfb guess_tail1

# parse the whole filter once, so a broken netlist fails before the sign-off
netlist:
	$(PYTHON) tools/netlist_check.py

test:
	$(PYTHON) -m unittest discover -s tests -v

# The three configurations run side by side, gm1's and the bias's into logs that are printed after
# the filter's, and make fails if any run failed.
signoff: all
	status=0; \
	$(SIGNOFF) run signoff/gm1.toml > build/signoff_gm1.log 2>&1 & gm1=$$!; \
	$(SIGNOFF) run signoff/bias.toml > build/signoff_bias.log 2>&1 & bias=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$gm1 || status=1; \
	wait $$bias || status=1; \
	cat build/signoff_gm1.log; \
	cat build/signoff_bias.log; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

check: signoff

# response over every g1 word at one corner, recorded in runs/ with its plot in doc/
response:
	$(PYTHON) tools/response.py --corner $(CORNER)

# characterization curves on the extracted gm1, recorded in runs/ with their plots in doc/
# Each runs one ngspice at a time, so `make -j2 curves` keeps to two. The distortion curve
# is listed first because it takes the longest.
curves: $(CURVES)

curve-thd:
	$(PYTHON) tools/thd_curve.py

curve-f0:
	$(PYTHON) tools/f0_curve.py

curve-bandwidth:
	$(PYTHON) tools/bandwidth_curve.py

curve-response:
	$(PYTHON) tools/response.py --corner tt

curve-response-g2:
	$(PYTHON) tools/response_g2.py --corner tt

curve-noise:
	$(PYTHON) tools/noise_curve.py --corner tt

# both words changed under a running tone
retune: layout extract top
	$(PYTHON) tools/retune.py --corner $(CORNER)

# output offset over 200 mismatch samples at typical, recorded in runs/offset_tt.txt
offset:
	$(PYTHON) tools/offset_record.py --samples 200

# buffer's input admittance at node A at the five corners and four crossings, recorded in runs/admittance.csv
# Node A's capacitance comes from the model's block runs, which take the extracted gm1.
admittance: extract
	$(PYTHON) tools/admittance.py

# model records, outside CI: every code pair at every corner, the tuning steps over 10,000
# mismatch draws, and the output noise against the g1 word
model-codes:
	$(PYTHON) model/records.py codes

model-steps:
	$(PYTHON) model/records.py steps --draws 10000 --seed 1

model-noise:
	$(PYTHON) model/records.py noise

# decay ratio and both bandwidths over every code pair, and each row's phase limit, at the five
# corners and four crossings, with the buffer from the admittance run and the ringdown bench beside it
model-map:
	$(PYTHON) model/records.py map

# lag, lead, buffer and loss of the loop at 50 MHz at the five corners and four crossings, with the
# decay ratio and bandwidths that they predict against the model and the benches
decomposition: extract
	$(PYTHON) tools/decomposition.py

# ringdown and bandwidth benches at the corners and crossings, one sign-off run at a time, recorded in
# runs/loop_benches.csv. A run at one supply (--at) runs each bench's crossing rows only at that
# supply, which keeps it to two ngspice processes.
LOOP_RUNS := ringdown:tt:vdd=1.2 ringdown:slow:vdd=1.08 ringdown:fast:vdd=1.32 ringdown:fast:vdd=1.08 \
	ringdown:slow_bcs:vdd=1.08 ringdown:fast_wcs:vdd=1.32 ringdown:slow:vdd=1.32 \
	bandwidth:tt:vdd=1.2 bandwidth:slow:vdd=1.08 bandwidth:slow:vdd=1.32 bandwidth:fast:vdd=1.32 \
	bandwidth:fast:vdd=1.08 bandwidth:slow_bcs:vdd=1.08 bandwidth:fast_wcs:vdd=1.32
loop-benches: extract
	for run in $(LOOP_RUNS); do \
		set -- $$(echo $$run | tr ':' ' '); \
		$(SIGNOFF) sim $(CONFIG) $$1 --corner $$2 --at $$3 --out build/signoff/dev.$$1.$$2.$$(echo $$3 | tr '=' '_') \
			> build/signoff/dev.$$1.$$2.$$(echo $$3 | tr "=" "_").log 2>&1; \
		test -s build/signoff/dev.$$1.$$2.$$(echo $$3 | tr '=' '_')/spec/values.csv || exit 1; \
	done
	$(PYTHON) tools/loop_benches.py $(foreach run,$(LOOP_RUNS),build/signoff/dev.$(word 1,$(subst :, ,$(run))).$(word 2,$(subst :, ,$(run))).$(subst =,_,$(word 3,$(subst :, ,$(run)))))

clean:
	rm -rf build

# gm1 and bias layouts from their Magic scripts, GDS under build/layout
# Each GDS is removed first, because Magic exits 0 when its script stops on an error.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -f build/layout/gm1.gds build/layout/gm1_unit.gds build/layout/cmfb.gds build/layout/bias.gds
	mkdir -p build/layout
	$(MAGIC) layout/gm1.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -E "^gm1|rror" build/layout/magic.log || true
	test -s build/layout/gm1.gds -a -s build/layout/gm1_unit.gds -a -s build/layout/cmfb.gds
	$(PYTHON) tools/placement.py build/layout/gm1.gds
	$(MAGIC) layout/bias.tcl < /dev/null > build/layout/magic_bias.log 2>&1
	@grep -E "^bias|rror" build/layout/magic_bias.log || true
	test -s build/layout/bias.gds

# extracted gm1 and bias for the simulations: Magic's netlists through the sign-off's own extraction,
# with each transistor's fingers merged into one multi-finger device, which halves the time of a run,
# and the starting guesses of gm1's unit tails, which the benches include
extract: layout
	$(SIGNOFF) extract signoff/gm1.toml gm1
	$(PYTHON) tools/merge_fingers.py build/extracted/gm1.spice build/layout/gm1_merged.spice
	$(PYTHON) tools/gm1_guesses.py build/layout/gm1_merged.spice build/layout/gm1_guesses.spice xdut.xgint,xdut.xgfb guess_tail1
	$(PYTHON) tools/gm1_guesses.py build/layout/gm1_merged.spice build/layout/gm1_guesses_cmfb.spice xint,xfb tailgm1
	$(PYTHON) tools/gm1_guesses.py build/layout/gm1_merged.spice build/layout/gm1_guesses_gm1.spice xdut,xfb guess_tail
	$(SIGNOFF) extract signoff/bias.toml bias
	$(PYTHON) tools/merge_fingers.py build/extracted/bias.spice build/layout/bias_merged.spice
