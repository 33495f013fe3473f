# ------------------------------------------------------------------------------
# Makefile : simulation, tests and sign-off of walltowall_cp
# ------------------------------------------------------------------------------

CONFIG  := signoff/walltowall_cp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= chain
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

CROSSINGS       := crossings/walltowall_cp.toml
CROSSING_BENCHES = sources pm startup disable qnet
MISMATCH_CORNERS = tt slow fast
SWEEP_CORNERS    = tt slow_cold fast
SWEEP_STEP       = 0.1
RANGE_CURRENTS   = 50 80 100 120 150
RANGE_CORNERS    = tt slow slow_cold fast
RECORD_JOBS      = 2
LOCK_CORNERS     = tt slow slow_cold fast
LOCK_JOBS        = 6
RECORD          := PYTHONPATH=. $(PYTHON) doc/records.py --jobs $(RECORD_JOBS)

.PHONY: venv sim bench test pytest signoff clocks plots layout layout-png rtl flow crossings mismatch pm-sweep \
        reference-range pll-lock

# Python packages in a virtual environment, so that a distribution's own
# interpreter, which refuses pip installs, can be the first python3 on PATH
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# whole chain at typical
sim: layout
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner: make bench BENCH=qnet CORNER=slow
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q

# every configuration at once, after the blocks are drawn, then the open items
# The runs share the cores, so each log is printed once its run has ended.
signoff: venv layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clocks: venv
	$(PYTHON) benches/clocks.py

plots: venv
	PYTHONPATH=. $(PYTHON) doc/plots.py

# drawn blocks from the kit's PCells; cp_core also writes its source-route resistance
DRAWN := pfd cp_core cp_bias cp_buffer cp_trim cp_filter cp_top

layout: venv
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py || exit 1; done

layout-png: venv
	for block in $(DRAWN); do $(PYTHON) layout/$$block.py --png doc/$${block}_layout.png || exit 1; done

# pfd testbench and reset test in Icarus
rtl:
	tb/run.sh

# pfd through the stock OpenROAD flow, with its slack and violations
flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Records, run by hand outside CI
# ------------------------------------------------------------------------------

# each bench once at each corner that crossings/ adds, on the extracted core
crossings: layout
	$(RECORD) --config $(CROSSINGS) --out build/crossings --doc doc/crossings.rst \
	  crossings --benches $(CROSSING_BENCHES)

# 30-sample mismatch of the sources bench, same seeds at each corner
mismatch: layout
	$(RECORD) --config $(CONFIG) --out build/mismatch --doc doc/mismatch.rst \
	  mismatch --corners $(MISMATCH_CORNERS)

# pm over the whole VCP window next to its own points
pm-sweep: layout
	$(RECORD) --config $(CONFIG) --out build/pm_sweep --doc doc/pm_sweep.rst \
	  pm-sweep --corners $(SWEEP_CORNERS) --step $(SWEEP_STEP)

# the closed loop from EN rising at each corner, an EN cycle at typical, and one
# run with the macro extracted; tens of CPU-minutes a run
pll-lock: layout
	PYTHONPATH=. $(PYTHON) doc/records.py --jobs $(LOCK_JOBS) --config records/pll_lock.toml \
	  --out build/pll_lock --doc doc/pll_lock.rst \
	  pll-lock --corners $(LOCK_CORNERS) --extracted records/pll_lock_extracted.toml

# sources bench at other reference currents (uA), one ngspice run a job
reference-range: layout
	$(RECORD) --config $(CONFIG) --out build/reference_range --doc doc/reference_range.rst \
	  reference-range --currents $(RANGE_CURRENTS) --corners $(RANGE_CORNERS)
