.PHONY: model-spectra

# the model fitted at every corner, its 4096-point spectrum and THD against input frequency,
# recorded under build/model; the plots of the datasheet are written to doc/plots
MODEL_JOBS ?= 2
model-spectra: setup-plots netlists layout
	@mkdir -p build/model
	$(PYTHON) model/spectra.py --jobs $(MODEL_JOBS) > build/model/spectra.log; status=$$?; cat build/model/spectra.log; exit $$status
	$(PYTHON) doc/plots/plot_model.py build/model doc/plots
