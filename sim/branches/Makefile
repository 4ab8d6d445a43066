# branch gains of the drawn detector in a transient, schematic and per-finger netlists, against the model and the probes
PYTHON = build/venv/bin/python
JOBS ?= 2

.PHONY: ss typical corners all

# the balance probe's ss point, 80 mV and 1.6 mV
ss:
	cd ../.. && $(PYTHON) sim/branches/branches.py --jobs $(JOBS) --points ss80

typical:
	cd ../.. && $(PYTHON) sim/branches/branches.py --jobs $(JOBS) --points tt10

corners:
	cd ../.. && $(PYTHON) sim/branches/branches.py --jobs $(JOBS) --points tt10 ss80 ff0

# every probe point, written into the model's reference manual
all:
	cd ../.. && $(PYTHON) sim/branches/branches.py --jobs $(JOBS) --rst doc/branches.rst
