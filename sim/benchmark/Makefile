# the sizing sweep's time for the three flavours, and the model against the prediction check bench point by point
PYTHON = build/venv/bin/python
JOBS ?= 2
RST ?= build/benchmark/benchmark.rst

.PHONY: benchmark

# one BLAS thread in every process, as ngspice runs on one
benchmark:
	mkdir -p ../../build/benchmark
	cd ../.. && OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) sim/benchmark/benchmark.py --jobs $(JOBS) \
		$(if $(RST),--rst $(RST))
