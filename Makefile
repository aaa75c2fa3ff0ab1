# ==========================================================================
# Makefile  netlists, benches, tests and sign-off of ribtune
# ==========================================================================

CELLS    := lna_core lna_input lna_tank lna_buffer lna_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/ribtune.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
CORNER   ?= tt
BENCH    ?= ac

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all deps netlist tt sim test check signoff records plots datasheet clean

all: netlist

# --------------------------------------------------------------------------
# Set-up
# --------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# --------------------------------------------------------------------------
# Netlists from xschem
# --------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/xfmr.sym xschem/coil.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	tclsh scripts/netlist.tcl $< $@

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

# main job: every transistor bench at the typical corner, with the table
tt: deps netlist
	tclsh scripts/run_tt.tcl $(CONFIG)

# one bench at one corner while designing
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# runs recorded in doc/runs, outside CI
records: deps netlist
	tclsh scripts/record.tcl $(CONFIG)

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: deps netlist
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlist
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

check: test signoff

clean:
	rm -rf build

# datasheet curves, from the sparam bench at the four corners
plots: deps netlist
	signoff sim $(CONFIG) sparam --corner tt,ss_hot,ss_cold,ff_cold
	$(PYTHON) scripts/plots.py

# datasheet tables, from the last sign-off run
datasheet:
	$(PYTHON) scripts/datasheet.py
