# a sweep point's model against the trim, admittance and ladder benches and the conversion transient,
# on its schematic netlist with the well network and the bulk ladder, at tt, ss and ff
PYTHON = build/venv/bin/python
JOBS ?= 2
# a layout parameter file, from the repository root or absolute
PARAMS ?=
RST ?=

.PHONY: check point span

# the drawn block
check:
	cd ../.. && $(PYTHON) sim/sweep/point.py --jobs $(JOBS) $(if $(RST),--rst $(RST)) layout/envdet_params.tcl

point:
	@test -n "$(PARAMS)" || { echo "point: PARAMS must name a layout parameter file"; exit 2; }
	cd ../.. && $(PYTHON) sim/sweep/point.py --jobs $(JOBS) $(if $(RST),--rst $(RST)) $(PARAMS)

# the point's temperature span: the top code's bandwidth at 0, 27 and 70 C against the trim bench
span:
	@test -n "$(PARAMS)" || { echo "span: PARAMS must name a layout parameter file"; exit 2; }
	cd ../.. && $(PYTHON) sim/sweep/span.py --jobs $(JOBS) $(if $(RST),--rst $(RST)) $(PARAMS)
