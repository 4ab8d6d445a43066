# R_in and C_in of magic's extraction of envdet at tt, 164 mV, against a body resistance on
# every finger, and the lateral p-well resistance that the drawn geometry gives
EXTRACTED = ../../build/extracted/envdet.spice
PDK_ROOT ?= /opt/pdk
RUN = ../../build/sim/well

.PHONY: typical spread

typical: $(EXTRACTED)
	mkdir -p $(RUN)
	python3 split_bodies.py $(EXTRACTED) $(RUN)/split.spice
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(RUN)/kit.spice
	cp well.sp $(RUN)/well.sp
	cd $(RUN) && ngspice -b well.sp > well.log 2>&1
	grep '^rwell' $(RUN)/well.log

$(EXTRACTED):
	@echo "well: no extracted netlist; run make well first"; exit 2

# lateral p-well resistance of every device of layout/envdet_params.tcl
spread:
	cd ../.. && build/venv/bin/python -m arledsizer.well network --params layout/envdet_params.tcl | grep '^Rpw_'
