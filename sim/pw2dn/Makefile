# the kit's p-well to deep n-well diode at the drawn p-well of envdet, tt
PDK_ROOT ?= /opt/pdk
RUN = ../../build/sim/pw2dn
MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_diodes.spice
DIODE = sky130_fd_pr__model__parasitic__diode_pw2dn

.PHONY: typical cause

# ngspice does not expand an environment variable in .lib
typical:
	mkdir -p $(RUN)
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(RUN)/kit.spice
	cp pw2dn.sp $(RUN)/pw2dn.sp
	cd $(RUN) && ngspice -b pw2dn.sp > pw2dn.log 2>&1
	grep -E '^(reverse|forward|ac|hand)' $(RUN)/pw2dn.log

# the same deck on a copy of the model without rs
cause:
	mkdir -p $(RUN)/cause
	awk '/^\.subckt +$(DIODE) /,/^\.ends +$(DIODE) *$$/' $(MODELS) \
		| sed -e 's/^\(\.subckt \+\)$(DIODE) /\1pw2dn_without_rs /' \
		      -e 's/^\(\.ends \+\)$(DIODE) *$$/\1pw2dn_without_rs/' \
		      -e '/^+ *rs *=/d' > $(RUN)/cause/without_rs.spice
	grep -q '^\.ends \+pw2dn_without_rs$$' $(RUN)/cause/without_rs.spice
	! grep -q '^+ *rs *=' $(RUN)/cause/without_rs.spice
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(RUN)/cause/kit.spice
	echo '.include without_rs.spice' >> $(RUN)/cause/kit.spice
	sed 's/^\(xd a c \)$(DIODE) /\1pw2dn_without_rs /' pw2dn.sp > $(RUN)/cause/pw2dn.sp
	grep -q '^xd a c pw2dn_without_rs ' $(RUN)/cause/pw2dn.sp
	cd $(RUN)/cause && ngspice -b pw2dn.sp > pw2dn.log 2>&1
	grep -E '^(reverse|forward|ac|hand)' $(RUN)/cause/pw2dn.log
