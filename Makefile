# quiet-slice: rules -> cells -> views -> sign-off -> reports
#   make signoff   build every cell and every view, sign them all off (the main job)
#   make test      build what the tests need and run them (what CI runs)
PY      ?= python3
PYTEST  ?= $(PY) -m pytest
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

.PHONY: setup gds pex balance lef lib verilog views reports signoff test clean

setup:
	$(PY) -m pip install --quiet -r requirements.txt

gds:
	$(PY) -m qs.views.gds

pex: gds
	$(PY) -m qs.signoff.pex

# capacitance balance of complementary nodes -> reports/balance.md
balance: pex
	$(PY) -m qs.signoff.balance

lef: gds
	$(PY) -m qs.views.lef

lib: pex
	$(PY) -m qs.views.liberty

verilog: lib
	$(PY) -m qs.views.verilog

# rewrite the committed views (lef/, lib/, verilog/) from the layout
views: lef lib verilog

# independent re-measurements -> reports/refigure.md (figures) and reports/arc.md (Liberty);
# the switch-size sweep -> reports/switch_sweep.md
reports: balance
	$(PYTEST) -q tests/test_memory.py
	$(PY) -m qs.signoff.sweep
	$(PY) -m qs.report
	$(PY) -m qs.signoff.refigure
	$(PY) -m qs.signoff.arc

# every view and report rewritten from the layout (README's cell table from the
# memory-effect bench), then every check
signoff: setup views reports
	$(PYTEST) -q tests

test: setup pex
	$(PYTEST) -q tests

clean:
	rm -rf build
