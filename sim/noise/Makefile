# Nyquist noise 4kT Re(Z) against ngspice's .noise for a 5 um and a 500 um nfet_01v8_lvt finger in equilibrium
PDK_ROOT ?= /opt/pdk
RUN = ../../build/sim/noise
NUMBER = [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?
FIGURES = temperature $(foreach device,narrow wide,$(addprefix $(device)_,gds gm gbd ids_vdseff nyquist noise ratio))
CORNER = $(notdir $(patsubst %/,%,$(dir $(LOG))))

.PHONY: typical corners tt ss ff figures

typical: tt

corners: tt ss ff

tt ss ff:
	mkdir -p $(RUN)/$@
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > $(RUN)/$@/.spiceinit
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $@' > $(RUN)/$@/kit.spice
	cp noise.sp $(RUN)/$@/noise.sp
	cd $(RUN)/$@ && ngspice -b noise.sp > noise.log 2>&1
	@$(MAKE) --no-print-directory figures LOG=$(RUN)/$@/noise.log

# ngspice exits 0 when a vector is missing and echo then prints the name alone, so every figure is checked
figures:
	@test -f "$(LOG)" || { echo "noise: no log '$(LOG)'"; exit 1; }
	@for name in $(FIGURES); do \
		test $$(grep -cE "^$$name $(NUMBER)\$$" $(LOG)) -eq 1 \
			|| { echo "noise: $$name missing or garbled in $(LOG)"; exit 1; }; \
	done
	@awk '/^(temperature|narrow_|wide_)/ { print corner, $$0 }' corner=$(CORNER) $(LOG)
