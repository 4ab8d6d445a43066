# time of the model against ngspice for one point of the drawn core
PYTHON = build/venv/bin/python

.PHONY: speed

speed:
	cd ../.. && taskset -c 3 $(PYTHON) sim/model/speed.py
