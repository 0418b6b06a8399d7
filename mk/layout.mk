# the coupling table of the layout note, from the merged extraction
.PHONY: coupling
coupling: build/layout/ota_core.pex.spice
	$(PYTHON) layout/coupling.py $< --update doc/layout.rst
