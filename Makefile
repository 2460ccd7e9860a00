PYTHON := build/venv/bin/python
CONFIG := signoff/sentry.toml
BENCH ?= dco
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all venv build test bench loop signoff check ring-table clean

all: build

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/cosim.mk

build: venv cosim

test: venv
	$(PYTHON) -m pytest -q tests

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: build
	signoff sim $(CONFIG) loop --corner tt

signoff: build
	signoff run -j $(JOBS) $(CONFIG)

check: test signoff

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
