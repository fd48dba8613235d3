export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

SHELL := bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
CELLS := nmos_mirror_1to4 pmos_mirror_1to2 \
  nmos_mirror_w0p645_l0p24 nmos_mirror_w0p30_l0p515 nmos_mirror_w1p00_l0p18 \
  pmos_mirror_w0p645_l0p24 pmos_mirror_w0p30_l0p515 pmos_mirror_w1p00_l0p18
BENCHES := psr_enhancer_tb_dc
CONFIGS := primitives psr_enhancer
BENCH ?= nmos_mirror
CONFIG ?= primitives
JOBS ?= 4

.PHONY: all netlist gds signoff test sim pending sizing sizing-check

all: signoff

# schematics and testbenches to build/xschem, with the kit's .spiceinit beside the decks
netlist: $(CELLS:%=build/xschem/%.spice) build/xschem/psr_enhancer.spice \
  $(BENCHES:%=build/xschem/%.spice) build/xschem/.spiceinit

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh xschem/xschemrc
	scripts/netlist.sh $< build/xschem

build/xschem/psr_enhancer.spice: $(wildcard xschem/psr_*.sch xschem/psr_*.sym) scripts/netlist.sh xschem/xschemrc
	scripts/netlist.sh xschem/psr_enhancer.sch build/xschem

build/xschem/psr_enhancer_tb_%.spice: xschem/psr_enhancer_tb_%.sch xschem/psr_enhancer.sym build/xschem/psr_enhancer.spice
	scripts/netlist.sh $< build/xschem --bench

build/xschem/.spiceinit: $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
	mkdir -p build/xschem
	cp $< $@

# layouts to build/gds
gds: build/gds/.built

build/gds/.built: $(wildcard src/andrailkit/layout/*.py) scripts/build_layout.py
	klayout -zz -r scripts/build_layout.py -rd out=build/gds
	touch $@

# signoff exits non-zero on FAIL and ERROR; OPEN passes only through signoff/pending
signoff: netlist gds
	@mkdir -p build
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml -v | tee build/$$config.signoff.txt; \
	done

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) all
	$(MAKE) pending

sim: netlist
	signoff sim signoff/$(CONFIG).toml $(BENCH) --corner tt --schematic

# first sizes of the enhancer: rewrites runs/sizing.md and xschem/psr_enhancer_sizes.spice
sizing:
	PYTHONPATH=src $(PYTHON) -m andrailkit.sizing --jobs $(JOBS)

# the committed device table against every budget at every corner; writes nothing
sizing-check:
	PYTHONPATH=src $(PYTHON) -m andrailkit.sizing --check --jobs $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
