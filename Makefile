# dormer-biquad

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/biquad.toml
CORNER ?= tt

.PHONY: all check test netlist signoff response retune offset clean

all: netlist test

# parse the whole filter once, so a broken netlist fails before the sign-off
netlist:
	$(PYTHON) tools/netlist_check.py

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: all
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: signoff

# response over every g1 word at one corner
response:
	$(PYTHON) tools/response.py --corner $(CORNER) --plot build/response/response_$(CORNER).png

# both words changed under a running tone
retune:
	$(PYTHON) tools/retune.py --corner $(CORNER)

# output offset over 200 mismatch samples at typical, recorded in runs/offset_tt.txt
offset:
	$(PYTHON) tools/offset_record.py --samples 200

clean:
	rm -rf build
