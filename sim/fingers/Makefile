# finger width at W = 60 um: each variant is a copy of the sources at REVISION under
# build/fingers/nfN, built and signed off there one after another (make sweep)
FINGERS = 6 8 12 24
REVISION = HEAD
ROOT = ../..
OUT = $(ROOT)/build/fingers
SOURCES = Makefile xschem layout signoff benches arledsizer pyproject.toml
CHECKS = drc,lvs,pex,spec
JOBS = 3
VARIANTS = $(addprefix nf,$(FINGERS))
DRAWN = nf$(shell sed -n 's/^set fingers *\([0-9]*\).*/\1/p' $(ROOT)/layout/envdet_params.tcl)

.PHONY: typical sweep table $(sort $(VARIANTS) $(DRAWN))

sweep: $(VARIANTS)
	cd $(ROOT) && build/venv/bin/python sim/fingers/table.py $(addprefix build/fingers/,$(VARIANTS))

table:
	cd $(ROOT) && build/venv/bin/python sim/fingers/table.py $(addprefix build/fingers/,$(VARIANTS))

# the drawn finger count alone; its variant is built and signed off only when it has no result yet
typical:
	test -f $(OUT)/$(DRAWN)/signoff.status || $(MAKE) $(DRAWN)
	cd $(ROOT) && build/venv/bin/python sim/fingers/table.py build/fingers/$(DRAWN)

$(sort $(VARIANTS) $(DRAWN)): nf%:
	rm -rf $(OUT)/$@
	mkdir -p $(OUT)/$@/build
	git -C $(ROOT) archive $(REVISION) $(SOURCES) | tar -x -C $(OUT)/$@
	git -C $(ROOT) rev-parse $(REVISION) > $(OUT)/$@/revision
	ln -s $(abspath $(ROOT)/build/venv) $(OUT)/$@/build/venv
	sed -i 's/^set fingers .*/set fingers $*/' $(OUT)/$@/layout/envdet_params.tcl
	sed -i '/envdet_stage_/s/ nf=[0-9]* / nf=$* /' $(OUT)/$@/xschem/envdet.sch
	@test $$(grep -c '^C {envdet_stage_.* nf=$* ' $(OUT)/$@/xschem/envdet.sch) -eq 6 \
		|| { echo "$@: not every stage instance has nf=$*"; exit 2; }
	@cd $(OUT)/$@ && if make -o build/venv/ready netlist layout well > build.log 2>&1; then \
		start=$$(date +%s.%N); \
		signoff run signoff/envdet.toml -j $(JOBS) --only $(CHECKS) > signoff.log 2>&1; \
		echo $$? > signoff.status; \
		echo "$$start $$(date +%s.%N)" | awk '{printf "%.1f\n", $$2 - $$1}' > seconds; \
		echo "$@: $$(tail -n 1 signoff.log), $$(cat seconds) s"; \
	else \
		echo "$@: build failed: $$(grep -m 1 -i 'error\|fail\|envdet.tcl:' build.log)"; \
	fi
