.PHONY: sweep-switches sweep-clkgen sweep-crossings sweep-thd-frequency sweep-bias-startup sweep-headroom \
	sweep-step-hundred sweep-boost-release sweep-vcm-source

SWEEP := $(PYTHON) benches/sweeps/sweep.py

SWEEP_KIT := $(PDK_ROOT)/sky130A/libs.tech/combined

# corner header for plain ngspice: $(1) corner name, $(2) output file
define sweep_corner
case $(1) in \
  tt) fet=tt; res=nom; cap=nom; rescap=res_typical__cap_typical; temp=27; vdd=1.8;; \
  ss_hot) fet=ss; res=high; cap=high; rescap=res_high__cap_high; temp=125; vdd=1.71;; \
  ss_cold) fet=ss; res=high; cap=high; rescap=res_high__cap_high; temp=-40; vdd=1.71;; \
  ff_cold) fet=ff; res=low; cap=low; rescap=res_low__cap_low; temp=-40; vdd=1.89;; \
  *) echo "unknown corner $(1)"; exit 1;; \
esac; \
{ echo "* corner $(1)"; \
  for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $$p"; done; \
  for f in continuous/parameters_fet_$$fet continuous/parameters_res_$$res continuous/parameters_cap_$$cap \
    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
    continuous/models_resistors continuous/models_capacitors corners/$$fet corners/$$fet/specialized_cells \
    rescap/$$rescap rescap/$${rescap}__lin; do echo ".include $(SWEEP_KIT)/$$f.spice"; done; \
  echo ".temp $$temp"; echo ".param vdd=$$vdd"; } > $(2)
endef

# one run folder per deck and corner: $(1) deck, $(2) corner, $(3) netlists
define sweep_run
dir=build/sweeps/$(1)/$(2); rm -rf $$dir; mkdir -p $$dir; \
$(call sweep_corner,$(2),$$dir/corner.spice); \
cp benches/sweeps/$(1).sp $(3) $$dir/; \
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$dir/.spiceinit; \
(cd $$dir && ngspice -b $(1).sp > $(1).log 2>&1); status=$$?; \
sed -n '/^$(1) /,/^Note: Simulation/p' $$dir/$(1).log | grep -v '^Note:'; \
if [ $$status -ne 0 ] || grep -q 'failed!' $$dir/$(1).log; then echo "$(1) at $(2) failed, see $$dir/$(1).log"; touch $$dir/failed; fi
endef

# a sweep of sweep.py, its report kept in build/sweeps: $(1) sweep, $(2) report name
define sweep_record
@mkdir -p build/sweeps
$(SWEEP) $(1) > build/sweeps/$(2).txt; status=$$?; cat build/sweeps/$(2).txt; exit $$status
endef

# every corner runs before a failure stops make
sweep_verdict = if ls build/sweeps/$(1)/*/failed >/dev/null 2>&1; then exit 1; fi

sweep-switches: build/xschem/tgate.spice
	@$(call sweep_run,switch_unit,ss_cold,build/xschem/tgate.spice)
	@$(call sweep_run,switch_roles,ss_cold,build/xschem/tgate.spice)
	@$(call sweep_verdict,switch_unit)
	@$(call sweep_verdict,switch_roles)

# five corners, each nominal and with five mismatch seeds
sweep-clkgen: netlists
	@mkdir -p build/sweeps
	$(SWEEP) clkgen --seeds 5 > build/sweeps/clkgen_timing.txt; status=$$?; cat build/sweeps/clkgen_timing.txt; exit $$status

# passives against transistors: each block's shortest bench at the crossings, on the netlists
# that signoff/baoslew.toml simulates (ota_core extracted)
sweep-crossings: netlists layout
	$(call sweep_record,crossings,crossings)

# THD against input frequency up to 31/64 MHz at every corner, ota_core extracted
sweep-thd-frequency: netlists layout
	$(call sweep_record,thd-frequency,thd_frequency)

# bias and reset loop from en with the sample phase held, at every corner: the sequencer's count
sweep-bias-startup: netlists layout
	$(call sweep_record,bias-startup,bias_startup)

# drain-source margin beyond saturation of both input pairs and the tails at rest, at every skew
sweep-headroom: netlists
	$(call sweep_record,headroom,pair_headroom)

# a hundred mismatch samples of the step at ss_cold and fs_hot, ota_core extracted
sweep-step-hundred: netlists layout
	$(call sweep_record,step-hundred,step_hundred)

# the step deck with x written out: the tail current as x comes back after each step, at ff_hot
# at both supplies and at tt, ota_core extracted
sweep-boost-release: netlists layout
	$(call sweep_record,boost-release,boost_release)

# settling at ss_hot against the source resistance of vcm, ota_core extracted
sweep-vcm-source: netlists layout
	$(call sweep_record,vcm-source,vcm_source)
