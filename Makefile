# Inclay build
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PACKAGES := numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 pytest-xdist==3.9.0 klayout==0.30.14 cace==2.13.0 matplotlib==3.11.2

# Run the library from this folder, never from an installed copy, so that a
# patched copy of the project builds its own sources.
export PYTHONPATH := $(CURDIR)
BUILD := build
CELLS := ota_input_pair ota_input_pair_short ota_load_mirror ota_bias_mirror ota_cascode ota_beta_core ota_second_stage \
	ota_startup ota_r1_po ota_r1_nd ota_rc ota_cc \
	bandgap_pnp bandgap_mirror bandgap_resistors ring_ptap ring_nwell rings_wired
BENCHES := pair mirror resistor pnp op loop noise startup offset cmrr psrr slew settling bias
# the bandgap's capacitors and start-up, and the start-up's bench
CELLS += bandgap_ca bandgap_ct bandgap_startup
BENCHES += pulldown
# the bandgap's decks, which its own runner reads point by point
BANDGAP_BENCHES := bandgap_op bandgap_noise bandgap_startup
SCHEMATICS := ota bandgap
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIGS := signoff/primitives.toml signoff/ota.toml
# the bandgap on its schematic until its block is drawn
CONFIGS += signoff/bandgap.toml
# pytest workers, one for each of the machine's cores up to eight
TEST_WORKERS := $(shell n=$$(nproc 2>/dev/null || echo 2); [ $$n -gt 8 ] && n=8; echo $$n)

# Blocks placed and routed from the signed-off cells
BLOCKS := ota bandgap
AMPLIFIER_CELLS := ota_input_pair ota_load_mirror ota_bias_mirror ota_cascode ota_second_stage ota_beta_core \
	ota_startup ota_r1_po ota_r1_nd ota_rc ota_cc
BANDGAP_CELLS := bandgap_pnp bandgap_resistors bandgap_mirror bandgap_ca bandgap_ct bandgap_startup

GDS := $(CELLS:%=$(BUILD)/gds/%.gds) $(BLOCKS:%=$(BUILD)/gds/%.gds)
DECKS := $(BENCHES:%=$(BUILD)/benches/%.spice) $(BANDGAP_BENCHES:%=$(BUILD)/benches/%.spice)
CELL_NETLISTS := $(SCHEMATICS:%=$(BUILD)/xschem/%.spice)

.PHONY: all layout netlists models venv writer-cells check-geometry test signoff sizing study study-settling crossings mc table pnp-error plan plan-bandgap \
	model-params behavioural datasheet datasheet-build bandgap-table study-bandgap crossings-bandgap clean FORCE

all: layout netlists models

venv: $(VENV)/.installed

$(VENV)/.installed: Makefile
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

layout: $(GDS)

# WRITER=klayout draws the cells made only of rings, wiring and labels with the klayout
# writer; the others need Magic's device generators and are drawn by Magic either way.
WRITER ?= magic
WRITER_CELLS := ring_ptap ring_nwell rings_wired

# rebuild the writer's cells when WRITER changes
$(BUILD)/writer: FORCE
	@mkdir -p $(BUILD)
	@echo $(WRITER) | cmp -s - $@ || echo $(WRITER) > $@

$(WRITER_CELLS:%=$(BUILD)/gds/%.gds): $(BUILD)/writer

$(BUILD)/gds/%.gds: $(VENV)/.installed $(wildcard inclay/*.py inclay/primitives/*.py inclay/blocks/*.py)
	$(PY) -m inclay.build $* --out $(BUILD) $(if $(filter $*,$(WRITER_CELLS)),--writer $(WRITER))

# The writer's cells drawn by the klayout writer, beside the Magic build, for signoff/writer.toml
writer-cells: $(VENV)/.installed
	$(PY) -m inclay.build --writer klayout $(WRITER_CELLS) --out $(BUILD)/klayout

FORCE:

netlists: $(DECKS) $(CELL_NETLISTS)

# The amplifier's Verilog-A model, compiled by OpenVAF for ngspice
MODELS := $(BUILD)/models/ota.osdi

models: $(MODELS)

$(BUILD)/models/%.osdi: models/%.va
	@mkdir -p $(BUILD)/models
	openvaf $< -o $@

$(BUILD)/benches/%.spice: benches/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(BUILD)/benches $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o $(abspath $(BUILD)/benches) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# A block's schematic is netlisted as a subcircuit, its ports in its symbol's order
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; exit 1; }

# The amplifier's benches on its schematic, beside the configuration's own run on the extracted
# block. signoff run fails every row of a design with no layout, so the schematic runs under signoff
# sim, which is no sign-off and fails only where a binding row is missed.
SCHEMATIC_RUN := signoff sim signoff/ota.toml $(filter-out pair mirror resistor pnp pulldown,$(BENCHES)) --schematic \
	--out $(BUILD)/signoff/ota_schematic

# The writer's cells have no rows of their own, so only their drawn checks run
WRITER_RUN := signoff run signoff/writer.toml --only drc,lvs,pex -v

sizing: all
	$(PY) -m inclay.sizing.ota
	$(PY) -m inclay.sizing.bandgap

# The sizing report and corner tables for the amplifier's design page, written in build first
# so that a failed run leaves the pages as they were
study: all
	@mkdir -p $(BUILD)/study
	$(PY) -m inclay.sizing.ota > $(BUILD)/study/ota_sizing.txt
	$(PY) -m study.attempts chosen > /dev/null
	$(PY) -m study.attempts --schematic-pair chosen > /dev/null
	$(PY) -m study.corners $(BUILD)/study/chosen > $(BUILD)/study/ota_corners_pair.rst
	$(PY) -m study.corners $(BUILD)/study/chosen_schematic > $(BUILD)/study/ota_corners_schematic.rst
	cp $(BUILD)/study/ota_sizing.txt $(BUILD)/study/ota_corners_pair.rst $(BUILD)/study/ota_corners_schematic.rst doc/

# The settling bench on the schematic at every corner (signoff sim exits 1 on a missed row, so
# the run is held to eight printed corners instead), the tail's mechanism at tt and ss_cold and
# the loop gain over the output's range. The attempts that removed the tail ran at commit 044b452
# (git show 044b452:study/settling_attempts.py). The studies read the extracted block from a
# sign-off run with SETTLING_RUN=build/signoff/ota.
SETTLING_RUN ?= $(BUILD)/study/settling_schematic
study-settling: all
	@mkdir -p $(BUILD)/study
	-signoff sim signoff/ota.toml settling --schematic --out $(SETTLING_RUN) > $(SETTLING_RUN).txt 2>&1
	@test "$$(grep -c '^settling ' $(SETTLING_RUN).txt)" = 8 || { echo "study-settling: the settling bench did not print all eight corners, see $(SETTLING_RUN).txt"; exit 1; }
	$(PY) -m study.settling mechanism $(SETTLING_RUN) > $(BUILD)/study/settling_mechanism.txt
	$(PY) -m study.settling range $(SETTLING_RUN) > $(BUILD)/study/settling_range.txt

# Binding rows at all sixteen crossings of the corner ranges, on the schematic and on the block's
# extraction. The tables are written in build first, so that a failed run leaves the pages as they were.
crossings: all
	@mkdir -p $(BUILD)/study
	$(PY) -m study.crossings > $(BUILD)/study/crossings.rst
	signoff extract signoff/ota.toml ota
	$(PY) -m study.crossings --extracted $(BUILD)/extracted/ota.spice --out $(BUILD)/study/crossings_layout \
		> $(BUILD)/study/crossings_layout.rst
	cp $(BUILD)/study/crossings.rst doc/ota_crossings.rst
	cp $(BUILD)/study/crossings_layout.rst doc/ota_crossings_layout.rst

# The bandgap's loop at every corner with its second method at tt, its mismatch spread with each
# contributor's share and the sizing attempts, and the shares of its line regulation and noise, on its
# schematic. Each table is written in build first, so that a failed run leaves the pages as they were.
BANDGAP_STUDIES := loop check mismatch attempts stretch

study-bandgap: all
	@mkdir -p $(BUILD)/study
	@for name in $(BANDGAP_STUDIES); do \
		echo "study-bandgap: $$name at $$(date +%T)"; \
		$(PY) -m study.bandgap $$name > $(BUILD)/study/bandgap_$$name.rst || exit 1; \
	done
	for name in $(BANDGAP_STUDIES); do cp $(BUILD)/study/bandgap_$$name.rst doc/; done

# The bandgap at the sixteen crossings of the specification's ranges, on its schematic
crossings-bandgap: all
	@mkdir -p $(BUILD)/study
	$(PY) -m study.bandgap crossings > $(BUILD)/study/bandgap_crossings.rst
	cp $(BUILD)/study/bandgap_crossings.rst doc/bandgap_crossings.rst

# The model's parameters at each corner, fitted to the last run of signoff/ota.toml, and the
# model against that run's transistor figures. The table is written in build first, so that a
# failed fit leaves the committed table as it was.
model-params: all
	@test -f $(BUILD)/signoff/ota/spec/values.csv || { echo "model-params: run 'signoff run signoff/ota.toml' first"; exit 1; }
	$(PY) models/ota_params.py $(BUILD)/signoff/ota > $(BUILD)/ota_params.csv
	cp $(BUILD)/ota_params.csv models/ota_params.csv

behavioural: all
	$(PY) -m inclay.checks.behavioural $(BUILD)/signoff/ota

# Every row at every corner, from the last run of signoff/ota.toml
table:
	@test -f $(BUILD)/signoff/ota/spec/values.csv || { echo "table: run 'signoff run signoff/ota.toml' first"; exit 1; }
	$(PY) -m study.datasheet $(BUILD)/signoff/ota > $(BUILD)/ota_table.rst
	cp $(BUILD)/ota_table.rst doc/ota_table.rst

# The bandgap's sizing report and every row at every corner in both R1 cases, from the last run of
# signoff/bandgap.toml. They are written in build first, so that a failed run leaves the pages as they were.
bandgap-table: all
	@test -f $(BUILD)/signoff/bandgap/spec/values.csv || { echo "bandgap-table: run 'signoff run signoff/bandgap.toml' first"; exit 1; }
	$(PY) -m inclay.sizing.bandgap > $(BUILD)/bandgap_sizing.txt
	$(PY) -m study.bandgap_table $(BUILD)/signoff/bandgap > $(BUILD)/bandgap_table.rst
	cp $(BUILD)/bandgap_sizing.txt doc/bandgap_sizing.txt
	cp $(BUILD)/bandgap_table.rst doc/bandgap_table.rst

# Offset over mismatch samples at tt, on the schematic and on the block's extraction, beside its
# hand calculation from the schematic. The reports are written in build first, so that a failed run
# leaves the pages as they were.
MC_SAMPLES := 300
MC_HAND := $(BUILD)/study/mc_schematic

mc: all
	@mkdir -p $(BUILD)/study
	@echo "mc: op bench at tt on the schematic at $$(date +%T)"
	signoff sim signoff/ota.toml op --corner tt --schematic
	@echo "mc: $(MC_SAMPLES) offset samples on the schematic at $$(date +%T)"
	signoff sim signoff/ota.toml offset --samples $(MC_SAMPLES) --schematic
	rm -rf $(MC_HAND) && mkdir -p $(MC_HAND)
	cp -r $(BUILD)/signoff/ota.sim.offset $(MC_HAND)/offset
	cp $(BUILD)/signoff/ota.sim.op/spec/op/tt/sim/devices.tsv $(MC_HAND)/devices.tsv
	$(PY) -m study.offset_mc $(MC_HAND)/offset --samples $(MC_SAMPLES) --op $(MC_HAND)/devices.tsv > $(BUILD)/ota_offset_mc.txt
	@echo "mc: $(MC_SAMPLES) offset samples on the extracted block at $$(date +%T)"
	signoff sim signoff/ota.toml offset --samples $(MC_SAMPLES)
	$(PY) -m study.offset_mc $(BUILD)/signoff/ota.sim.offset --samples $(MC_SAMPLES) --op $(MC_HAND)/devices.tsv \
		--hand $(MC_HAND)/offset > $(BUILD)/ota_offset_mc_layout.txt
	cp $(BUILD)/ota_offset_mc.txt doc/ota_offset_mc.txt
	cp $(BUILD)/ota_offset_mc_layout.txt doc/ota_offset_mc_layout.txt
	@echo "mc: done at $$(date +%T)"

# The pnp array's dVBE error over its branch current and its terms at the bench's current,
# on the schematic. The report is written in build first, so that a failed run leaves the page as it was.
PNP_CURRENTS := 30n,50n,0.1u,0.17u,0.33u,1u,2u,8u,10u

# The sweep runs past the row's window on purpose, so the exit of signoff sim for a missed row
# is ignored; the study refuses a run that is missing or printed no figure.
pnp-error: all
	-signoff sim signoff/primitives.toml pnp --schematic --at ibranch=$(PNP_CURRENTS)
	$(PY) -m study.pnp_error $(BUILD)/signoff/primitives.sim.pnp/spec/pnp --currents $(PNP_CURRENTS) > $(BUILD)/bandgap_pnp_error.txt
	cp $(BUILD)/bandgap_pnp_error.txt doc/bandgap_pnp_error.txt

# Plan view of the amplifier's block for its design page, drawn from the GDS by KLayout, its cells'
# positions, and the wiring capacitance that its routes add
plan: layout
	$(PY) -m study.plan_view $(BUILD)/gds/ota.gds $(BUILD)/ota_plan.png
	$(PY) -m study.block_cells > $(BUILD)/ota_cells.rst
	signoff extract signoff/ota.toml ota
	signoff extract signoff/primitives.toml $(AMPLIFIER_CELLS)
	$(PY) -m study.parasitics --block $(BUILD)/extracted/ota.spice --cells $(BUILD)/extracted > $(BUILD)/ota_parasitics.rst
	cp $(BUILD)/ota_plan.png doc/ota_plan.png
	cp $(BUILD)/ota_cells.rst doc/ota_cells.rst
	cp $(BUILD)/ota_parasitics.rst doc/ota_parasitics.rst

# The same for the bandgap: the whole block and its top edge, where the taps run, its cells'
# positions, and the capacitance that its routes add on the taps, nodes A and B and the gate line.
# The block is extracted under BANDGAP_CONFIG, the amplifier and the reference's cells under their own.
BANDGAP_CONFIG ?= signoff/bandgap.toml

plan-bandgap: layout
	$(PY) -m study.plan_view $(BUILD)/gds/bandgap.gds $(BUILD)/bandgap_plan.png --width 200 --height 1200
	$(PY) -m study.plan_view $(BUILD)/gds/bandgap.gds $(BUILD)/bandgap_plan_top.png --width 1400 --height 940 --top 71
	$(PY) -m study.block_cells --design bandgap > $(BUILD)/bandgap_cells.rst
	signoff extract $(BANDGAP_CONFIG) bandgap
	signoff extract signoff/ota.toml ota
	signoff extract signoff/primitives.toml $(BANDGAP_CELLS)
	$(PY) -m study.parasitics --design bandgap --block $(BUILD)/extracted/bandgap.spice --cells $(BUILD)/extracted \
		--digits 3 > $(BUILD)/bandgap_parasitics.rst
	cp $(BUILD)/bandgap_plan.png doc/bandgap_plan.png
	cp $(BUILD)/bandgap_plan_top.png doc/bandgap_plan_top.png
	cp $(BUILD)/bandgap_cells.rst doc/bandgap_cells.rst
	cp $(BUILD)/bandgap_parasitics.rst doc/bandgap_parasitics.rst

# The amplifier's CACE datasheet on the block's extraction, or on its schematic with SOURCE=schematic,
# beside the last sign-off run of the same netlist, which gives the corner headers and the figures
# that CACE does not simulate. It is written in build first, so that a failed run leaves the page as it was.
SOURCE ?= rcx
DATASHEET_RUN ?= $(if $(filter schematic,$(SOURCE)),$(BUILD)/signoff/ota_schematic,$(BUILD)/signoff/ota)
DATASHEET_JOBS ?= 2

datasheet-build: all
	@test -f $(DATASHEET_RUN)/spec/values.csv || { echo "datasheet: no finished sign-off run in $(DATASHEET_RUN);" \
		"run $(if $(filter schematic,$(SOURCE)),'$(SCHEMATIC_RUN)','signoff run signoff/ota.toml') first"; exit 1; }
	$(PY) -m inclay.datasheet prepare --source $(SOURCE) --run $(DATASHEET_RUN)
	$(PY) -m inclay.datasheet run --source $(SOURCE) --jobs $(DATASHEET_JOBS) --out $(BUILD)/datasheet
	$(PY) -m inclay.datasheet write --out $(BUILD)/datasheet

datasheet: datasheet-build
	cp $(BUILD)/datasheet/ota_datasheet.md doc/ota_datasheet.md
	cp $(BUILD)/datasheet/ota_datasheet_*.png doc/

check-geometry: layout
	$(PY) -m inclay.checks.geometry $(CELLS:%=$(BUILD)/geometry/%.json)

test: all
	@echo "test: pytest at $$(date +%T)"
	$(PY) -m pytest -n $(TEST_WORKERS)
	@echo "test: geometry check at $$(date +%T)"
	$(MAKE) check-geometry
	@for config in $(CONFIGS); do \
		echo "test: signoff run $$config at $$(date +%T)"; \
		signoff run $$config -v || exit 1; \
	done
	@echo "test: the amplifier's model against the transistor benches at $$(date +%T)"
	$(MAKE) behavioural
	@echo "test: the klayout writer's cells through Magic's drc, lvs and pex at $$(date +%T)"
	$(MAKE) writer-cells
	$(WRITER_RUN)
	@echo "test: $(SCHEMATIC_RUN) at $$(date +%T)"
	$(SCHEMATIC_RUN)
	@echo "test: the CACE datasheet on the schematic at $$(date +%T)"
	$(MAKE) datasheet-build SOURCE=schematic
	@# CACE's own figure against the sign-off run's at the least phase margin whose worse case is R1
	@# as simulated (ff_cold on the schematic since R1's redraw: 78.32 against 78.50 at the card's
	@# coefficient); where the card case is worse the figure is the sign-off run's and compares nothing
	$(PY) -m inclay.datasheet compare phase_margin --corner ff_cold --tolerance 0.001
	@echo "test: done at $$(date +%T)"

signoff: all writer-cells
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(WRITER_RUN)
	$(SCHEMATIC_RUN)

clean:
	rm -rf $(BUILD)
