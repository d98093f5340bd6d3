.PHONY: layout merged core

JOBS ?=
jobs = $(if $(JOBS),-j $(JOBS))
DRAWN = ota cmfb mdac_caps

layout:
	$(PYTHON) layout/mdac.py

# Magic's extraction with each device's parallel fingers as one instance, for the long benches
merged: layout
	$(SIGNOFF) extract signoff/mdac.toml $(DRAWN)
	for cell in $(DRAWN); do \
		$(PYTHON) layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the drawn MDAC signed off, then its loop and settling rows on the extracted netlists
core: merged
	$(SIGNOFF) run signoff/mdac.toml $(jobs)
	$(SIGNOFF) sim $(CONFIG) settling loopgain $(jobs) --out build/sim/core
