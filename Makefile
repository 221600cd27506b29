# bistack-lna: the main job, the tests, and the recorded runs.
#   make cal    the whole circuit at typical: wake, search and results (signoff sim, tt)
#   make test   what CI runs: pytest, then `signoff run` on each configuration, then the
#               pending list
SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
# the venv first on the PATH, so that signoff's fault commands find pytest too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL     := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv

.PHONY: all rtl cal supply warm test pytest signoff pending o4-run o2-run case1-run l3-run clean distclean

all: rtl

# ---- the Python packages the project imports, in a venv ----------------------------------
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy scipy scikit-rf pytest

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
	signoff sim signoff/bistack_lna.toml cal --corner tt --samples 0

supply:
	signoff sim signoff/bistack_lna.toml supply --corner tt

# ---- recorded runs (make targets, results in docs/review.md) ------------------------------
# O4: with a longer WAIT the cal bench's wake must read over 2 us, so the wake row would fail.
# The run passes when the wake row is missed.
o4-run: build/rtl/cal_ctrl_cosim_wait40.vvp
	CAL_VVP=build/rtl/cal_ctrl_cosim_wait40.vvp CAL_N_WAIT=40 \
	  signoff sim signoff/bistack_lna.toml cal --corner tt --samples 0 | tee build/o4-run.log || true
	@grep -q "^row wake, missed" build/o4-run.log \
	  && echo "o4-run: with WAIT = 40 cycles the wake row is missed, as it must be" \
	  || { echo "o4-run: the wake row was not missed with WAIT = 40 cycles"; exit 1; }

# A second review's case 1: at ss_hot, with a 5 mV comparator offset in the adverse sense (det
# reads 5 mV high, so a lower code can win) inserted in a copy of the top, the search must not
# walk down: the search's loss_db must stay within the cal_loss limit of 1 dB.
case1-run: rtl
	CAL_VOS_MV=5 signoff sim signoff/bistack_lna.toml cal --corner ss_hot --samples 0 \
	  | tee build/case1-run.log || true
	@loss=$$(grep -o "loss_db=[-0-9.e+]*" build/case1-run.log | head -1 | cut -d= -f2); \
	  [ -n "$$loss" ] || { echo "case1-run: the cal bench printed no loss_db"; exit 1; }; \
	  if awk "BEGIN{exit !($$loss <= 1)}"; then \
	    echo "case1-run: with a 5 mV adverse offset at ss_hot loss_db = $$loss, within 1 dB"; \
	  else echo "case1-run: loss_db = $$loss over 1 dB with a 5 mV adverse offset"; exit 1; fi

# O2: the cal bench with 8 mismatch seeds at ss_hot, the weakest corner (cal_loss must hold).
o2-run: rtl
	signoff sim signoff/bistack_lna.toml cal --corner ss_hot --samples 8 | tee build/o2-run.log
	@grep -q "^row cal_loss, met" build/o2-run.log \
	  && echo "o2-run: cal_loss met over 8 mismatch seeds at ss_hot" \
	  || { echo "o2-run: cal_loss missed over 8 mismatch seeds at ss_hot"; exit 1; }

# L3: a 5 ns pd pulse at k = 7 in the cosimulated whole circuit: the search stops and restarts.
l3-run: rtl
	signoff sim signoff/bistack_lna.toml pdpulse --corner tt | tee build/l3-run.log
	@grep -q "strobes_after=16" build/l3-run.log && grep -q "done_before_pulse=0" build/l3-run.log \
	  && echo "l3-run: the pulse stopped the search and a whole new search followed" \
	  || { echo "l3-run: the pd pulse did not restart the search"; exit 1; }

# ---- the tests (what CI runs) ------------------------------------------------------------
test: rtl pytest signoff pending

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: rtl $(PYTHON)
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending (items not met or not built yet)"; cat signoff/pending

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
