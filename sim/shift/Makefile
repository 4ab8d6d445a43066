# rectified shift of one chain finger of envdet against the step of the kit's curvature at Vds = 0
PYTHON = build/venv/bin/python
JOBS ?= 2
CORES ?= 6,7

.PHONY: shift

shift:
	cd ../.. && taskset -c $(CORES) $(PYTHON) sim/shift/shift.py --jobs $(JOBS) --rst doc/shift.rst
