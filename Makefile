PYTHON ?= python3
DESIGN ?= designs/fold_slice.toml
BUILD ?= build
CONFIG ?= signoff/fold_slice.toml

.PHONY: all emit layout check-layout lef extract signoff tables size test clean

all: emit layout

emit:
	$(PYTHON) -m gerfold emit $(DESIGN) --build $(BUILD)

layout:
	$(PYTHON) -m layout.build $(DESIGN) $(BUILD)/gds/fold_slice.gds --bias $(BUILD)/gds/bias.gds

check-layout:
	$(PYTHON) -m layout.check $(BUILD)/gds/fold_slice.gds

lef:
	$(PYTHON) -m layout.lef $(BUILD)/gds/fold_slice.gds $(BUILD)/lef/fold_slice.lef
	$(PYTHON) -m layout.lef $(BUILD)/gds/bias.gds $(BUILD)/lef/bias.lef --ports bias

# Magic's extraction, with the MOS fingers turned to the schematic's drains for ngspice
extract:
	signoff extract -D extracted= $(CONFIG) fold_slice
	$(PYTHON) -m gerfold orient $(BUILD)/extracted/fold_slice.spice $(BUILD)/netlist/fold_slice.spice \
		-o $(BUILD)/extracted/fold_slice_oriented.spice

signoff: emit layout lef extract
	signoff run $(CONFIG)

tables:
	$(PYTHON) -m gerfold tables --out $(BUILD)/tables

# The committed design file is this target's output; it names the rows it misses
size:
	$(PYTHON) -m gerfold size --compromise

test: tables
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
