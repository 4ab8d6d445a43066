PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VENV = build/venv
PARAMS = layout/envdet_params.tcl
JOBS ?= $(shell nproc)
FINGERS ?= 12

.PHONY: all netlist views layout well signoff tables check ladder knobs size sweep test setup clean

all: netlist layout well

netlist: build/netlist/envdet.spice

layout: build/gds/envdet.gds

# the schematic and its testbench are the writer's output for the parameter file; the committed
# xschem/ views are the same files (make views), and signoff's rebuilt check holds them equal
WRITTEN = $(addprefix xschem/,envdet.sch envdet_stage_up.sch envdet_stage_dn.sch envdet_ladder.sch tb_envdet.sch)
DRAWN_VIEWS = $(filter-out $(WRITTEN),$(wildcard xschem/*))

build/netlist/envdet.spice: $(PARAMS) arledsizer/writer.py arledsizer/params.py benches/trim.sp benches/codes.ctl \
		benches/noise.ctl signoff/envdet.toml $(DRAWN_VIEWS) | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer write $(PARAMS) --out build/xschem --netlist $@

views: | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer write $(PARAMS) --out xschem

build/gds/envdet.gds: layout/envdet.tcl layout/ladder.tcl layout/batch.tcl $(wildcard $(PARAMS))
	@test -f $(PARAMS) || { echo "layout: parameter file $(PARAMS) not found"; exit 2; }
	@mkdir -p build/gds
	ENVDET_PARAMS=$(abspath $(PARAMS)) ENVDET_OUT=$(abspath build/gds) \
		$(MAGIC) layout/batch.tcl < /dev/null > build/gds/magic.log 2>&1 \
		|| { grep 'envdet.tcl' build/gds/magic.log; exit 2; }
	@tail -n 1 build/gds/magic.log

# judged netlists: magic's extraction with the well network that it leaves out; the layout script
# and the writer make the single-branch references beside the block
REFERENCES = envdet_ref_up envdet_ref_down
well: build/well/envdet.spice $(REFERENCES:%=build/well/%.spice)

build/extracted/envdet.spice: build/gds/envdet.gds build/netlist/envdet.spice signoff/envdet.toml
	signoff extract signoff/envdet.toml -D judged= -D judged_up= -D judged_down= --out build/signoff/extract \
		envdet $(REFERENCES)

build/well/envdet.spice: build/extracted/envdet.spice build/gds/envdet.gds arledsizer/well.py | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer.well insert $< --gds build/gds/envdet.gds --out $@
	$(VENV)/bin/python -m arledsizer.well check $@ --gds build/gds/envdet.gds || { rm -f $@; exit 2; }

build/well/envdet_ref_%.spice: build/extracted/envdet.spice build/gds/envdet.gds arledsizer/well.py | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer.well insert build/extracted/envdet_ref_$*.spice --gds build/gds/envdet_ref_$*.gds \
		--cell envdet_ref_$* --no-islands --out $@
	$(VENV)/bin/python -m arledsizer.well check $@ --gds build/gds/envdet_ref_$*.gds --cell envdet_ref_$* --no-islands \
		|| { rm -f $@; exit 2; }

signoff: netlist layout well
	signoff run signoff/envdet.toml

# device tables: one ngspice run a flavour, corner and temperature; the ladder's gates and inverters
tables: | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer.tables --jobs $(JOBS) --fingers $(FINGERS)
	$(VENV)/bin/python -m arledsizer.switch --jobs $(JOBS)

# the model against ngspice on the drawn core, schematic and judged netlists
check: netlist layout well | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer check --jobs $(JOBS) --ked --rst doc/model_check.rst

# the ladder model against the ladder and trim benches on the judged netlist
ladder: netlist layout well | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer ladder --check --jobs $(JOBS) --rst doc/ladder_check.rst

# the gain ratio at ss, the bias that ss needs, C_in and k_ED against each sizing knob
knobs: netlist layout well | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer knobs --jobs $(JOBS) --rst doc/knobs.rst

# the letter's case for each flavour: the printed answers and build/size/ (the README's main command)
size: | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer --jobs $(JOBS) --out build/size

# the same run kept in the documentation; the chosen lvt point's parameter file is kept for its check
# against ngspice (make -C sim/sweep point)
sweep: | $(VENV)/bin/python
	$(VENV)/bin/python -m arledsizer --jobs $(JOBS) --out build/size --rst doc/sweep.rst
	cp build/size/nfet_01v8_lvt.tcl sim/sweep/nfet_01v8_lvt.tcl

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	@touch $@

setup: $(VENV)/ready

# a copied tree keeps its venv even where pyproject.toml looks newer
$(VENV)/bin/python:
	$(MAKE) setup

test: setup
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
