PYTHON ?= python3
BOMCELLSIZER = $(PYTHON) -m bomcellsizer
BENCH_RECORD = runs/adc_stage_bench.md

.PHONY: netlist tables layout lef bench test size

netlist: build/netlist/adc_stage.spice

build/netlist/adc_stage.spice: designs/adc_stage/sizing.toml bomcellsizer/design.py
	$(BOMCELLSIZER) netlist adc_stage

tables: build/gmid/gmid_corners.png

build/gmid/gmid_corners.png: bomcellsizer/gmid.py
	$(BOMCELLSIZER) tables $(if $(JOBS),--jobs $(JOBS)) --plot $@

layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/gds
	PDK=ihp-sg13g2 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		klayout -zz -r layout/adc_stage.py

lef: layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl

bench: build/netlist/adc_stage.spice
	$(BOMCELLSIZER) bench adc_stage residue decide hold powerup powerup_small startup smallstep convert --record $(BENCH_RECORD) \
		$(if $(JOBS),--jobs $(JOBS)) --command "make bench$(if $(JOBS), JOBS=$(JOBS))"

test:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) netlist tables layout
	$(PYTHON) -m pytest; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$status

size:
	@echo "make size: the optimiser is not written yet, so there is nothing to size with" >&2
	@exit 1
