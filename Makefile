PYTHON ?= python3
DESIGN ?= designs/fold_slice.toml
BUILD ?= build
CONFIG ?= signoff/fold_slice.toml

.PHONY: all emit layout signoff test clean

all: emit layout

emit:
	$(PYTHON) -m gerfold emit $(DESIGN) --build $(BUILD)

layout:
	$(PYTHON) layout/build.py $(DESIGN) $(BUILD)/gds/fold_slice.gds

signoff: emit layout
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
