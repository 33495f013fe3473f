# ------------------------------------------------------------------------------
# Makefile : simulation, tests and sign-off of walltowall_cp
# ------------------------------------------------------------------------------

CONFIG  := signoff/walltowall_cp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= chain
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim bench test pytest signoff clocks plots layout layout-png

# whole chain at typical
sim:
	signoff sim $(CONFIG) chain --corner tt

# one bench at one corner: make bench BENCH=qnet CORNER=slow
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# every configuration, after cp_core is drawn, then the open items
signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clocks:
	$(PYTHON) benches/clocks.py

plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# cp_core drawn from the kit's PCells, with its source-route resistance
layout:
	$(PYTHON_EXE) layout/cp_core.py

layout-png:
	$(PYTHON_EXE) layout/cp_core.py --png doc/cp_core_layout.png
