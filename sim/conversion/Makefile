# the conversion bench against itself and the model, on signoff's deck at tt, ss and ff
PYTHON = build/venv/bin/python
JOBS ?= 4
CORES ?= 4,5,6,7
RUN = cd ../.. && taskset -c $(CORES) $(PYTHON) sim/conversion/check.py --jobs $(JOBS) --command "make -C sim/conversion $@"

.PHONY: check short full carrier test

# every check, written into doc/conversion_check.rst; about a quarter of an hour on four cores
check:
	$(RUN) --rst doc/conversion_check.rst

# square law, time step and the model, a few minutes
short:
	$(RUN) --checks 1 2 6

# the full transients, 30 ms at each corner
full:
	$(RUN) --checks 3

# the reduced carrier against 1.09 MHz and 109 MHz, tt only
carrier:
	$(RUN) --checks 4 5

test:
	cd ../.. && $(PYTHON) -m pytest -q tests/test_conversion_check.py
