PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG = signoff/davric.toml

.PHONY: all gmid libs typ transitions test clean

all: libs

-include rtl/rtl.mk

libs: build/davric_ctrl.so

gmid:
	$(PYTHON) scripts/gmid.py

typ: libs
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) converter --corner tt; status=$$?; \
	echo "converter bench run time: $$(( $$(date +%s) - start )) s"; exit $$status

transitions: libs
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) transitions --corner $(CORNER); status=$$?; \
	echo "transitions bench run time at $(CORNER): $$(( $$(date +%s) - start )) s"; exit $$status

test: libs
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
