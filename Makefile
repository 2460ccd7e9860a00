PYTHON := build/venv/bin/python
CONFIG := signoff/sentry.toml
BENCH ?= dco
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all venv build layout layout-plot test bench loop signoff check ring-table flow equiv clean

all: build

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/cosim.mk

build: venv cosim layout

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/layout/div23_first.gds build/layout/div23_first.spice

build/layout/div23_first.gds: layout/div23_first.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/div23_first.py -rd out=$@

# magic's extraction, its devices in the kit's forms (layout/extracted.py)
build/extracted/div23_first.spice: build/layout/div23_first.gds analog/div23_first.sp
	signoff extract -D netlist= --out build/signoff/extract signoff/div23_first.toml div23_first

build/layout/div23_first.spice: build/extracted/div23_first.spice analog/div23_first.sp layout/extracted.py
	python3 layout/extracted.py build/extracted/div23_first.spice analog/div23_first.sp > $@.part
	mv $@.part $@

# the committed picture, drawn from a fresh gds
layout-plot: layout
	$(KLAYOUT) -r layout/div23_first.py -rd out=build/layout/div23_first.gds -rd png=doc/plots/div23_first_layout.png

test: venv
	$(PYTHON) -m pytest -q tests

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: build
	signoff sim $(CONFIG) loop --corner tt

signoff: build
	signoff run -j $(JOBS) signoff/div23_first.toml
	signoff run -j $(JOBS) $(CONFIG)

check: test signoff

# the logic through the kit's stock OpenROAD flow, in build/flow
flow: venv
	$(PYTHON) benches/flow.py

# the logic against REVISION with BLOCKS taken from it, e.g. make equiv REVISION=0951957 BLOCKS="loop_filter"
equiv:
	flow/equiv.sh $(REVISION) $(BLOCKS)

# the logic bench's ring from a dco run at tt, about 7 CPU minutes
ring-table: venv
	signoff sim $(CONFIG) dco --corner tt --out build/ring_table/dco_tt
	$(PYTHON) benches/logic/ring_table.py build/ring_table/dco_tt

.PHONY: crossings

# not run in CI
crossings: build
	bash benches/crossings/run.sh

clean:
	rm -rf build
