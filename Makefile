# drevslice: build and sign-off.  `make signoff` builds every view from source and
# runs every gate; `make test` runs the test suite (README).
SHELL := /bin/bash
PY    ?= $(CURDIR)/.venv/bin/python
# CELLS empty: every gate takes every cell of the rule table (tech/rules.yaml)
CELLS ?=
export PYTHONPATH := $(CURDIR)

.PHONY: all venv gds cdl lef lib verilog datasheet views rebuild drc lvs func lefcheck libcheck \
        block xor spec signoff reports test unmet release clean chains

all: signoff

venv: .venv/.done
.venv/.done: requirements.txt constraints.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt -c constraints.txt
	touch $@

# ------------------------------------------------------------------ views (gate 1)
gds: venv
	$(PY) -m drevslice.build $(CELLS)
cdl: venv
	$(PY) -m drevslice.views.cdl $(CELLS)
lef: gds
	$(PY) -m drevslice.views.lef $(CELLS)
lib: gds cdl
	$(PY) -m drevslice.char.characterise
verilog: venv
	$(PY) -m drevslice.views.verilog $(CELLS)
datasheet: gds
	$(PY) -m drevslice.views.datasheet $(CELLS)
views: gds cdl lef lib verilog datasheet

# ------------------------------------------------------------------ gates
# The gates read the committed views and compare them with what they regenerate in
# their run folders; no gate target rewrites a committed view first (`make views` does).
rebuild: venv                 # gate 1 (rebuilds every cell in a scratch copy)
	$(PY) -m pytest -q tests/gate1_rebuild
drc: gds                      # gate 2
	$(PY) -m drevslice.signoff.drc $(CELLS)
lvs: gds                      # gate 3
	$(PY) -m drevslice.signoff.lvs $(CELLS)
func: gds                     # gate 4
	$(PY) -m drevslice.signoff.func $(CELLS)
lefcheck: gds                 # gate 5
	$(PY) -m drevslice.signoff.lefcheck $(CELLS)
libcheck: gds                 # gate 6 (its check 9, the pass chains, also runs alone: `make chains`)
	$(PY) -m drevslice.signoff.libcheck $(CELLS)
chains: venv                  # gate 6's pass-chain check alone, on the committed Liberty
	$(PY) -m drevslice.signoff.libcheck.chains
block: gds                    # gate 7
	$(PY) -m drevslice.signoff.block
xor: gds                      # gate 8
	$(PY) -m drevslice.signoff.xor $(CELLS)
spec: venv                    # gate 9
	$(PY) -m pytest -q tests/gate9_spec

signoff: gds rebuild drc lvs func lefcheck libcheck block xor spec unmet

# The gates write their reports to runs/reports/ and leave the tree clean; this copies
# the last run's reports over the committed ones in reports/ (only when asked).
reports: venv
	$(PY) -m drevslice.reports

test: venv
	@# One pytest session, in sign-off order: the unit tests, the central cells' gates
	@# (gate1..gate9 but gate 7), then the routed block (gate 7), then any other folder
	@# under tests/ with test files (none is left out).  pytest exit 5 (no test ran) fails.
	@order=(tests/unit); \
	for d in $$(ls -d tests/gate*_*/ 2>/dev/null | sed 's#/$$##' | sort -V); do \
	  case "$$d" in tests/gate7_*) ;; *) order+=("$$d");; esac; done; \
	for d in $$(ls -d tests/gate7_*/ 2>/dev/null | sed 's#/$$##'); do order+=("$$d"); done; \
	for f in $$(find tests -name 'test_*.py' -not -path '*/cases/*' -not -path '*/fixtures/*' | sort); do \
	  top=$$(echo "$$f" | cut -d/ -f1-2); \
	  [ "$$top" = "$$f" ] && top=$$f; \
	  case " $${order[*]} " in *" $$top "*) ;; *) order+=("$$top");; esac; done; \
	echo "make test: pytest order: $${order[*]}"; \
	rc=0; $(PY) -m pytest -q -rfEs "$${order[@]}" || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no test: that is a failure"; exit 1; fi; \
	exit $$rc

unmet: venv
	$(PY) -m drevslice.unmet

release: venv
	$(PY) -m drevslice.unmet --release

clean:
	rm -rf build runs
