# tolmir: shunt-LDO regulator macro for SKY130

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sim test pytest signoff tables layout layout-tolmir_m4 layout-tolmir_r3_array layout-tolmir_ovp_clamp
.PHONY: plot crossings ramp records datasheet mult-check clean

all: test

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# chain bench at tt: VIN, output error and law error at each plateau,
# then signoff's exit status
sim: setup
	@$(SIGNOFF) sim signoff/tolmir.toml chain --corner tt; status=$$?; \
	  grep -E '^(vin_v|vout_err_mv|law_err_mv|g_v) = ' build/signoff/tolmir.sim.chain/spec/chain/tt/run.log; \
	  exit $$status

test: setup layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line is the verdict
# The drawn blocks' configurations are mostly single-threaded DRC, LVS and extraction, so they
# run side by side, each into its own log, before the macro's, which fills every core.
BLOCK_CONFIGS := $(filter-out signoff/tolmir.toml,$(CONFIGS))
signoff:
	@mkdir -p build/signoff-logs; status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
	  $(SIGNOFF) run $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & \
	  jobs="$$jobs $$!:$$config"; \
	done; \
	for job in $$jobs; do \
	  config=$${job#*:}; wait $${job%%:*} || status=1; \
	  echo "== $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	if [ $$status -ne 0 ]; then exit 1; fi; \
	echo "== signoff/tolmir.toml"; \
	$(SIGNOFF) run signoff/tolmir.toml

# drawn core: GDS and strap report, then the extraction with merged parallel
# devices that the benches simulate; both are moved into place whole, because
# benches of other targets may be reading them
# Every merged device gets mult equal to its M, because the kit scales its
# mismatch by mult alone and the array's 2000 fingers would draw one finger's.
layout: layout-tolmir_m4 layout-tolmir_r3_array layout-tolmir_ovp_clamp
	$(PYTHON) layout/tolmir_core.py
	mkdir -p build/layout
	rm -f build/layout/tolmir_core.partial.spice
	cd build/layout && GDS=../gds/tolmir_core.gds OUT=tolmir_core.partial.spice $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/merged.tcl > merged.log
	sed -E -i 's/ M=([0-9]+)( |$$)/ M=\1 mult=\1\2/' build/layout/tolmir_core.partial.spice
	test -s build/layout/tolmir_core.partial.spice
	mv build/layout/tolmir_core.partial.spice build/layout/tolmir_core.spice

# overvoltage clamp and its replica: GDS and strap report, then the merged extraction and the LEF,
# each moved into place whole
layout-tolmir_ovp_clamp:
	$(PYTHON) layout/tolmir_ovp_clamp.py
	mkdir -p build/layout build/lef
	rm -f build/layout/tolmir_ovp_clamp.partial.spice build/lef/tolmir_ovp_clamp.partial.lef
	cd build/layout && CELL=tolmir_ovp_clamp GDS=../gds/tolmir_ovp_clamp.gds OUT=tolmir_ovp_clamp.partial.spice \
	  LEF=../lef/tolmir_ovp_clamp.partial.lef $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/leaf.tcl \
	  > tolmir_ovp_clamp.log
	sed -E -i 's/ M=([0-9]+)( |$$)/ M=\1 mult=\1\2/' build/layout/tolmir_ovp_clamp.partial.spice
	test -s build/layout/tolmir_ovp_clamp.partial.spice
	test -s build/lef/tolmir_ovp_clamp.partial.lef
	mv build/layout/tolmir_ovp_clamp.partial.spice build/layout/tolmir_ovp_clamp.spice
	mv build/lef/tolmir_ovp_clamp.partial.lef build/lef/tolmir_ovp_clamp.lef

# shunt device M4 with the sense finger: GDS and strap report, then its merged extraction
# and its LEF, each moved into place whole, in seconds
layout-tolmir_m4:
	$(PYTHON) layout/tolmir_m4.py
	mkdir -p build/layout build/lef
	rm -f build/layout/tolmir_m4.partial.spice build/lef/tolmir_m4.partial.lef
	cd build/layout && CELL=tolmir_m4 GDS=../gds/tolmir_m4.gds OUT=tolmir_m4.partial.spice LEF=../lef/tolmir_m4.partial.lef \
	  $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/leaf.tcl > tolmir_m4.log
	sed -E -i 's/ M=([0-9]+)( |$$)/ M=\1 mult=\1\2/' build/layout/tolmir_m4.partial.spice
	test -s build/layout/tolmir_m4.partial.spice
	test -s build/lef/tolmir_m4.partial.lef
	mv build/lef/tolmir_m4.partial.lef build/lef/tolmir_m4.lef
	mv build/layout/tolmir_m4.partial.spice build/layout/tolmir_m4.spice

# R3 and the FVF's input pair: GDS and strap report, then the extraction with
# the pair's fingers merged and the LEF, each moved into place whole
# The pair's merged devices take their schematic names, because the static
# bench reads their saturation margins.
layout-tolmir_r3_array:
	$(PYTHON) layout/tolmir_r3_array.py
	mkdir -p build/layout build/lef
	rm -f build/layout/tolmir_r3_array.partial.spice build/lef/tolmir_r3_array.partial.lef
	cd build/layout && CELL=tolmir_r3_array GDS=../gds/tolmir_r3_array.gds OUT=tolmir_r3_array.partial.spice \
	  LEF=../lef/tolmir_r3_array.partial.lef $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/leaf.tcl > tolmir_r3_array.log
	sed -E -i 's/ M=([0-9]+)( |$$)/ M=\1 mult=\1\2/' build/layout/tolmir_r3_array.partial.spice
	sed -E -i -e 's/^X[0-9]+ ((LOAD_X|TAIL) X (LOAD_X|TAIL) AGND )/xmpair_x \1/' \
	  -e 's/^X[0-9]+ ((LOAD_OFS|TAIL) VOFS (LOAD_OFS|TAIL) AGND )/xmpair_ofs \1/' build/layout/tolmir_r3_array.partial.spice
	test $$(grep -c '^xmpair_' build/layout/tolmir_r3_array.partial.spice) = 2
	test -s build/layout/tolmir_r3_array.partial.spice
	test -s build/lef/tolmir_r3_array.partial.lef
	mv build/layout/tolmir_r3_array.partial.spice build/layout/tolmir_r3_array.spice
	mv build/lef/tolmir_r3_array.partial.lef build/lef/tolmir_r3_array.lef

# picture of the drawn core for the documents
plot: layout
	$(PYTHON) layout/plot.py

# each block's shortest bench at the crossing corners, outside CI; writes runs/crossings.md;
# CORNERS_RUN="a b" runs only those corners
crossings: setup layout
	$(PYTHON) benches/crossings.py $(CORNERS_RUN)

# 0 to 200 mA ramp into two macros at tt, outside CI; writes runs/ramp.md and runs/ramp.csv,
# and a failed run is recorded there too
ramp: setup layout
	@mkdir -p build; start=$$(date +%s); \
	  $(SIGNOFF) sim signoff/records/ramp.toml ramp --corner tt --samples 0 --out build/ramp > build/ramp.log 2>&1; \
	  status=$$?; \
	  $(PYTHON) benches/ramp_record.py --status $$status --seconds $$(($$(date +%s) - start)) --log build/ramp.log

# thousand-draw share statistics and power-up sweeps on the model, outside CI;
# writes runs/records.md, runs/records_share.csv and runs/records_powerup.csv
records: setup layout
	$(PYTHON) benches/records.py

# runs the datasheet's benches into build/datasheet, draws doc/plots and rewrites
# the tables of doc/datasheet.rst
datasheet: setup layout plot
	$(PYTHON) doc/datasheet.py

# spread of one pass unit multiplied 1 to 1000 times, with and without mult, against 1/sqrt(N);
# outside CI, writes runs/mult.md and fails when a device is outside the band
mult-check: setup
	@mkdir -p build; \
	  $(SIGNOFF) sim signoff/records/mult.toml mult --corner tt --schematic --samples 1000 -j 3 --out build/mult \
	  > build/mult.log 2>&1; \
	  $(PYTHON) benches/mult_record.py --status $$? --log build/mult.log

# gm/ID tables from the kit's devices
tables:
	$(PYTHON) model/gmid.py

clean:
	rm -rf build
