# the ladder's output admittance and the floating p-well's R_in at the carrier, model against ngspice on the judged netlist
PYTHON = build/venv/bin/python
JOBS ?= 4

.PHONY: typical corners

typical:
	cd ../.. && $(PYTHON) sim/feed/feed.py --jobs $(JOBS) --corners tt

corners:
	cd ../.. && $(PYTHON) sim/feed/feed.py --jobs $(JOBS)
