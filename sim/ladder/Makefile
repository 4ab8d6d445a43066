# the ladder's size against the top code at ss, the forward bias and current at ff, on the drawn detector
PYTHON = build/venv/bin/python
JOBS ?= 4

.PHONY: typical sweep

typical:
	cd ../.. && $(PYTHON) sim/ladder/sweep.py --jobs $(JOBS) --corners tt

sweep:
	cd ../.. && $(PYTHON) sim/ladder/sweep.py --jobs $(JOBS)
