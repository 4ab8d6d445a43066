# capacitance of a middle node (two diodes, bulk at 164 mV, tt) for the sizes of layout/envdet_params.tcl
PDK_ROOT ?= /opt/pdk
RUN = ../../build/sim/node

.PHONY: typical

typical:
	mkdir -p $(RUN)
	echo 'source ../../layout/envdet_params.tcl; puts ".param w=$$w l=$$l nf=$$fingers"' | tclsh > $(RUN)/sizes.spice
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(RUN)/kit.spice
	cp node.sp $(RUN)/node.sp
	cd $(RUN) && ngspice -b node.sp > node.log 2>&1
	grep '^node_ff' $(RUN)/node.log
