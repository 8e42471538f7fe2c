# ---------------------------------------------------------------------------
# Makefile: set-up, characterisation and checks
# ---------------------------------------------------------------------------

SHELL       := /bin/bash
CORNER      ?= tt
JOBS        ?= $(shell nproc)
CHECK_CELLS ?= $(sort $(basename $(notdir $(wildcard cells/*.toml))))

export RUSTUP_HOME ?= /root/.rustup
export CARGO_HOME  ?= $(CURDIR)/.cargo-home
export PATH        := /root/.cargo/bin:$(PATH)
export PDK_ROOT    ?= /opt/pdk
export TMPDIR      ?= /tmp

ALCURVE := target/release/alcurve
RUN     ?= make of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
PYTHON  := .venv/bin/python

.PHONY: all setup build extract sim lib verilog rc direct refine check-ecsm check-energy check-playback check-tmax counter sdf check-sta check-icarus check-paths check-power plots histo datasheet datasheet-doc plot-energy check

# ---------------------------------------------------------------------------
# main job: every described cell at the corner
# ---------------------------------------------------------------------------

all: setup build extract sim lib verilog counter sdf datasheet

setup:
	bash scripts/setup.sh

build:
	cargo build --release --locked

extract: build
	$(ALCURVE) extract

sim: build
	$(ALCURVE) sim --corner $(CORNER) --jobs $(JOBS)

lib: build
	$(ALCURVE) lib --corner $(CORNER)

verilog: build
	$(ALCURVE) verilog --corner $(CORNER)

# ---------------------------------------------------------------------------
# proofs, one at a time
# ---------------------------------------------------------------------------

rc: build
	$(ALCURVE) rc --corner $(CORNER)

direct: build
	$(ALCURVE) direct --corner $(CORNER) --jobs $(JOBS)

refine: build
	$(ALCURVE) refine --corner $(CORNER) --jobs $(JOBS)

check-ecsm: build
	$(ALCURVE) check ecsm --corner $(CORNER)

check-playback: build
	$(ALCURVE) check playback --corner $(CORNER) --jobs $(JOBS)

check-energy: build
	$(ALCURVE) check energy --corner $(CORNER) --jobs $(JOBS)

check-tmax: build
	$(ALCURVE) check tmax --corner $(CORNER) --jobs $(JOBS)

# maps onto the library as written, without writing it first
counter:
	bash scripts/counter.sh all build/lib/$(CORNER)/alcurve_$(CORNER).lib build/counter

# SDF of the mapped counter; its slew and port load come from sta/counter.sdc
sdf: build
	$(ALCURVE) sdf --corner $(CORNER)

check-sta: build
	$(ALCURVE) check sta --corner $(CORNER)

# needs the models of alcurve verilog and the SDF of alcurve sdf
check-icarus: build
	$(ALCURVE) check icarus --corner $(CORNER)

# the counter at the transistor level against OpenSTA, with and without the SDF
check-paths: build
	$(ALCURVE) check paths --corner $(CORNER)

# the counter's supply energy at the transistor level against report_power
# on the VCD of Icarus with the SDF
check-power: build
	$(ALCURVE) check power --corner $(CORNER)

plots:
	$(PYTHON) scripts/plot_ecsm.py --build build --corner $(CORNER)

# the plots are drawn even when histo lists a miss; the target keeps its status
histo: build
	$(ALCURVE) histo --corner $(CORNER); status=$$?; \
	$(PYTHON) scripts/plot_histograms.py --build build --corner $(CORNER) && exit $$status

# RUN names the run in the datasheet
datasheet: build
	$(ALCURVE) datasheet --corner $(CORNER) --run "$(RUN)"

# the committed datasheet, from the library in build/; RUN must be given
datasheet-doc: build
	@if [ "$(origin RUN)" = file ]; then echo 'datasheet-doc: name the run of build/, as in make datasheet-doc RUN="..."' >&2; exit 1; fi
	$(ALCURVE) datasheet --corner $(CORNER) --run "$(RUN)" --out docs/datasheet-$(CORNER).md

plot-energy:
	$(PYTHON) scripts/plot_energy.py --build build --corner $(CORNER)

# ---------------------------------------------------------------------------
# tests: each step runs, its status kept; the target fails if any failed
# ---------------------------------------------------------------------------

check: setup
	@bash scripts/check.sh "$(CORNER)" "$(JOBS)" "$(CHECK_CELLS)"
