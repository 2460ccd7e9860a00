PYTHON := build/venv/bin/python
CONFIG := signoff/sentry.toml
BENCH ?= dco
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all venv build test bench loop signoff check clean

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

.PHONY: crossings

# not run in CI
crossings: build
	bash benches/crossings/run.sh

clean:
	rm -rf build
