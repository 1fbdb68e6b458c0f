# suture-lna: simulation, tests and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/lna.toml
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all typical check test-measurement test-rules rules signoff pending lock clean build/ptat_core.spice layout layout-png crossings logic flow cosim check-model-gm sweeps plots datasheet

all: typical

# the main figures at tt, on the extracted core
typical: layout
	$(SIM) ac --corner tt
	$(SIM) noise --corner tt
	$(SIM) two_tone --corner tt

check: test-measurement test-rules rules build/ptat_core.spice cosim signoff pending

test-measurement:
	tclsh tests/test_iip3.tcl
	tclsh tests/test_re_sweep.tcl
	tclsh tests/test_commands.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_model_fit.tcl

# the wake sequencer's testbench and reset test in Icarus, run in build/logic
logic:
	tclsh benches/logic.tcl logic
	tclsh benches/logic.tcl reset

# the layout rule script on its own cases, then on the drawn core
test-rules:
	$(PYTHON_EXE) tests/test_rules.py

rules: layout
	$(PYTHON_EXE) layout/check_rules.py build/layout/lna_core.gds

# every configuration, whole; a FAIL or ERROR stops make
signoff: layout cosim build/ptat_core.spice
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

# the generated netlist, rebuilt for signoff to compare with the committed one
build/ptat_core.spice: circuits/ptat_core.tcl
	mkdir -p build
	tclsh circuits/ptat_core.tcl $@

# the drawn core from the kit's PCells, rebuilt by every target that simulates or checks it (half a
# second); PYTHON_EXE is a Python with the klayout module
# The kit's PCell library writes fixed-name modules into the temporary folder, so each build gets its
# own: two fault copies building at once removed each other's files.
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE)

layout:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE to a Python that has one (pip install klayout)" >&2; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "layout: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	mkdir -p build/tmp
	$(KLAYOUT_RUN) layout/lna_core.py

layout-png: layout
	$(KLAYOUT_RUN) layout/png.py

# each block's shortest testbench at the crossings of the supply, temperature and process ranges,
# outside CI; the figures land in build/crossings/spec/values.csv
CROSSINGS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,tt_rsil_low_hbt_fast,tt_rsil_high_hbt_slow
# supply against temperature at each process, for gm R_E's spread alone; into build/crossings_gm_re
SUPPLY_CROSSINGS := tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_hot_high,ff_cold_low

crossings: layout
	signoff sim crossings/lna_crossings.toml gm_re loops wake ac two_tone --corner $(CROSSINGS) -j $(shell nproc) --out build/crossings 2>&1 | tee build/crossings.log
	signoff sim crossings/lna_crossings.toml gm_re --corner $(SUPPLY_CROSSINGS) -j $(shell nproc) --out build/crossings_gm_re 2>&1 | tee build/crossings_gm_re.log

# the wake sequencer through ORFS into build/flow, with its slack at both corners
flow:
	tclsh flow/run.tcl

# lna_wake as a shared object for ngspice's d_cosim, which the function testbench loads
# vlnggen names its output after the first .v source, so a .sv build comes out as a bare .so and is
# renamed. ngspice exits 0 even when Verilator fails, so the recipe checks for the file itself.
COSIM_SOURCES := rtl/lna_wake.sv benches/lna_wake_cosim.sv

cosim: build/cosim/lna_wake_cosim.so

build/cosim/lna_wake_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen --top-module lna_wake_cosim -j 2 $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "cosim: vlnggen built no shared object" >&2; exit 1; }
	mv build/cosim/.so $@

# the model's fitted baseband gm R_E at tt against the gm_re row's limits; the second R_REF fault runs it
check-model-gm: layout
	tclsh tests/check_model_gm.tcl

# datasheet sweeps at tt on the model with the transistors' points beside them, outside CI, into
# build/sweeps; plots draws the datasheet's PNGs from them into doc/plots
sweeps: layout
	tclsh benches/sweeps.tcl

plots:
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl build/sweeps doc/plots

# doc/datasheet.md typed out from a whole signoff run's values (make signoff first, or FROM=a clone
# that .ci/run ran in) and the curves of make plots
datasheet:
	echo 'package require json' | tclsh >/dev/null 2>&1 || { apt-get update && apt-get install -y tcllib; }
	tclsh doc/datasheet.tcl $(if $(FROM),-from $(FROM))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

lock:
	signoff lock

clean:
	rm -rf build spec
