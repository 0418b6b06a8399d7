.PHONY: ctrl

# the kit's stock flow, from where signoff takes it when FLOW_HOME is unset; two cores at most
FLOW_HOME ?= /opt/orfs/flow
CTRL_FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
	WORK_HOME=build/flow NUM_CORES=2
CTRL_SYNTH := build/flow/results/sky130hd/baoslew_ctrl/base/1_2_yosys.v
SC_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

ctrl: build/ctrl/baoslew_ctrl.spice

# synthesis is run afresh, because the flow does not see a changed configuration
$(CTRL_SYNTH): rtl/baoslew_ctrl.sv flow/config.mk flow/baoslew_ctrl.sdc
	@mkdir -p build/flow
	$(CTRL_FLOW) clean_synth >/dev/null
	$(CTRL_FLOW) synth > build/flow/synth.log 2>&1 || { tail -n 20 build/flow/synth.log; exit 1; }

# the gate netlist in kit cells, with the cells' subcircuits copied from the kit
build/ctrl/baoslew_ctrl.spice: $(CTRL_SYNTH) flow/gates_to_spice.py
	@mkdir -p build/ctrl
	$(PYTHON) flow/gates_to_spice.py $(CTRL_SYNTH) $(SC_HD_SPICE) $@

# the gate netlist on the kit's transistors at tt: run and valid counted in frames after each
# release of en
CTRL_CHECK := build/ctrl/check
.PHONY: ctrl-check
ctrl-check: build/ctrl/baoslew_ctrl.spice
	rm -rf $(CTRL_CHECK) && mkdir -p $(CTRL_CHECK)
	printf 'set num_threads=1\nset ng_nomodcheck\n' > $(CTRL_CHECK)/.spiceinit
	echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' > $(CTRL_CHECK)/models.spice
	cd $(CTRL_CHECK) && ngspice -b ../../../flow/ctrl_gates.sp > run.log 2>&1; status=$$?; \
	grep -E '^(run|valid)_\w+ = ' run.log; \
	if [ $$status -ne 0 ] || grep -qiE 'failed|error' run.log; then echo "ctrl-check failed, see $(CTRL_CHECK)/run.log"; exit 1; fi
