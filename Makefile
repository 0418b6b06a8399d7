# the kit is found where signoff finds it when PDK_ROOT is unset
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/sky130A
ifeq ($(filter clean,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(KIT)/libs.tech/xschem/xschemrc $(KIT)/libs.tech/magic/sky130A.magicrc),)
$(error no sky130A kit at $(KIT); set PDK_ROOT to the folder that holds sky130A)
endif
endif

XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
CELLS := ota_core bias tgate nswitch clkgen
PYTHON ?= python3

# xschem wants a writable ~/.xschem, which a clean HOME lacks
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

.PHONY: all setup setup-plots netlists sheets layout test step signoff plots clean
all: netlists layout ctrl

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# ota.sch and abias.sch are typed out by this script
sheets:
	$(PYTHON) xschem/ota_sheets.py

# ota_core drawn by the Magic script; stale cells are removed first, because Magic would load
# them in place of the ones the script draws
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ota_core.gds build/layout/ota_core.pex.spice

build/layout/ota_core.gds: layout/ota_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds build/layout/*.ext build/layout/*.spice
	cd build/layout && $(MAGIC) ../../layout/ota_core.tcl </dev/null >magic.log 2>&1 || true
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "no layout written"; exit 1; }

# the netlist that the benches simulate: Magic's flat extraction with its fingers merged and the
# plate overlap that Magic counts in each MIM unit taken off
build/layout/ota_core.pex.spice: build/layout/ota_core.gds layout/extract.tcl layout/merge_fingers.py build/xschem/ota_core.spice
	rm -f build/layout/ota_core_flat.spice build/layout/ota_core_mim_units.spice
	cd build/layout && $(MAGIC) ../../layout/extract.tcl </dev/null >extract.log 2>&1 || true
	@test -s build/layout/ota_core_flat.spice || { tail -n 20 build/layout/extract.log; echo "no extraction written"; exit 1; }
	@test -s build/layout/ota_core_mim_units.spice || { tail -n 20 build/layout/extract.log; echo "no MIM unit extracted"; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/ota_core_flat.spice $@ ota_core build/xschem/ota_core.spice \
	  --mim-units build/layout/ota_core_mim_units.spice

# numpy, scipy and pytest come from the python3 on PATH if it has them, or else from a virtual
# environment of the project's own; that one is put first on PATH, so that signoff's post scripts
# (python3 benches/X.py) run in it too
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
setup:
	@$(PYTHON) -c 'import numpy, scipy, pytest' 2>/dev/null || { \
	  python3 -m venv $(VENV) && $(VENV)/bin/python3 -m pip install -q numpy scipy pytest; }

# the plots also need matplotlib, which CI does not install
setup-plots: setup
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

test: setup netlists layout ctrl
	$(PYTHON) -m pytest -q tests

step: setup netlists layout ctrl
	signoff sim signoff/baoslew.toml step --corner tt --samples 0

signoff: setup netlists layout ctrl
	signoff run signoff/baoslew.toml

# the step plot from a finished step run at tt, the noise densities from the noise run at ss_hot,
# and the layout plot
STEP_RUN ?= build/signoff/baoslew/spec/step/tt
NOISE_RUN ?= build/signoff/baoslew/spec/noise/ss_hot
# the layout plot needs KLayout's python module, which the EDA python has
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
plots: setup-plots layout
	$(PYTHON) doc/plots/plot_step.py $(STEP_RUN) doc/plots/step_tt.png
	$(PYTHON) doc/plots/plot_noise.py $(NOISE_RUN) doc/plots/noise_ss_hot.png
	$(KLAYOUT_PYTHON) doc/plots/plot_layout.py build/layout/ota_core.gds doc/plots/ota_core_layout.png

clean:
	rm -rf build

-include mk/*.mk
