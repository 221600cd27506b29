# bistack-lna: the main job, the tests, and the recorded runs.
#   make cal    the whole circuit at typical: wake, search and results (signoff sim, tt)
#   make test   what CI runs: pytest, then `signoff run` on each configuration, then the
#               pending list
SHELL   := /bin/bash
PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL     := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: all rtl cal supply warm test pytest signoff pending o4-run clean

all: rtl

# ---- the controller, compiled for ngspice's Icarus interface (d_cosim, ivlng) -------------
rtl: build/rtl/cal_ctrl_cosim.vvp

build/rtl/cal_ctrl_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

# the O4 run's build: WAIT raised from 16 to 40 cycles, so wake must exceed 2 us
build/rtl/cal_ctrl_cosim_wait40.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -P cal_ctrl_cosim.N_WAIT=40 -o $@ $(RTL)

# ---- the main job -----------------------------------------------------------------------
cal: rtl
	signoff sim signoff/bistack_lna.toml cal --corner tt

supply:
	signoff sim signoff/bistack_lna.toml supply --corner tt

# ---- recorded runs (make targets, results in docs/review.md) ------------------------------
# O4: with a longer WAIT the cal bench's wake must read over 2 us, so the wake row would fail.
o4-run: build/rtl/cal_ctrl_cosim_wait40.vvp
	CAL_VVP=build/rtl/cal_ctrl_cosim_wait40.vvp CAL_N_WAIT=40 \
	  signoff sim signoff/bistack_lna.toml cal --corner tt

# ---- the tests (what CI runs) ------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (items not met or not built yet)"; cat signoff/pending

clean:
	rm -rf build
