# R_in and C_in of the extracted envdet at tt, 164 mV, against a body resistance on every finger,
# and the lateral p-well resistance that the drawn geometry gives
EXTRACTED = ../../build/signoff/envdet/netlists/envdet.spice
RUN = ../../build/sim/well

.PHONY: typical spread

typical: $(EXTRACTED)
	mkdir -p $(RUN)
	python3 split_bodies.py $(EXTRACTED) $(RUN)/split.spice
	cp well.sp $(RUN)/well.sp
	cd $(RUN) && ngspice -b well.sp > well.log 2>&1
	grep '^rwell' $(RUN)/well.log

$(EXTRACTED):
	@echo "well: no extracted netlist; run make signoff first"; exit 2

# lateral p-well resistance of one device of layout/envdet_params.tcl
spread:
	python3 spread.py $$(echo 'source ../../layout/envdet_params.tcl; puts "--width $$w --length $$l --fingers $$fingers"' | tclsh)
