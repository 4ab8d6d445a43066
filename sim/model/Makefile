# time of the model against ngspice for one point of the drawn core
PYTHON = build/venv/bin/python
RUN = ../../build/sim/model

.PHONY: typical speed

typical: speed

# TMPDIR puts the script's temporary ngspice folders under build/
speed:
	mkdir -p $(RUN)
	cd ../.. && TMPDIR=$(abspath $(RUN)) taskset -c 3 $(PYTHON) sim/model/speed.py
