SWEEP_DIR := build/sweeps
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined

SS_COLD_FILES := continuous/parameters_fet_ss continuous/parameters_res_high \
	continuous/parameters_cap_high continuous/models_global continuous/models_fet \
	continuous/models_bjt continuous/models_diodes continuous/models_resistors \
	continuous/models_capacitors corners/ss corners/ss/specialized_cells \
	rescap/res_high__cap_high rescap/res_high__cap_high__lin

.PHONY: sweep-pair
sweep-pair:
	@mkdir -p $(SWEEP_DIR)
	@printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' \
		'set numdgt=10' 'set ngbehavior=hsa' > $(SWEEP_DIR)/.spiceinit
	@{ echo '* ss, 1.71 V, -40 C, res high, cap high'; \
		echo '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1'; \
		for f in $(SS_COLD_FILES); do echo ".include $(KIT_MODELS)/$$f.spice"; done; \
		echo '.temp -40'; echo '.param vdd=1.71'; } > $(SWEEP_DIR)/ss_cold.spice
	@rm -f $(SWEEP_DIR)/pair_vsg_table.txt
	cd $(SWEEP_DIR) && ngspice -b ../../benches/sweeps/pair_vsg.sp > pair_vsg.log 2>&1
	@test $$(wc -l < $(SWEEP_DIR)/pair_vsg_table.txt) -eq 9 || { echo "pair_vsg: table incomplete, see $(SWEEP_DIR)/pair_vsg.log"; exit 1; }
	@cat $(SWEEP_DIR)/pair_vsg_table.txt
