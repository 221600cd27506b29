# bistack-lna: the main job, the tests, the recorded runs and the datasheet.
#   make cal        the whole circuit at typical: wake, search and results (signoff sim, tt)
#   make test       what CI runs: pytest, then `signoff run` on each configuration, then the
#                   pending list
#   make datasheet  doc/img/ and the datasheet's table from a `make test` and a `make b1-run`
#   make joined     build/joined/: the drawn lna and capbank from Magic's extraction with each
#                   device's fingers joined (layout/join_fingers.py), which the sign-off simulates
SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
# the venv first on the PATH, so that signoff's fault commands find pytest too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL     := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
PDK_ROOT ?= /opt/pdk
GDS     := $(addprefix build/layout/,lna.gds capbank.gds bias.gds core.gds)

.PHONY: all rtl layout joined cal supply warm test pytest signoff pending flow o4-run o2-run case1-run \
        l3-run d1-run d2-run crossings-run b1-run e4-run step-run range-run az1-run az2-run \
        az3-run az4-run az5-run datasheet clean distclean

all: rtl layout

# ---- the Python packages the project imports, in a venv ----------------------------------
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q numpy scipy scikit-rf pytest klayout matplotlib

# ---- the controller, compiled for ngspice's Icarus interface (d_cosim, ivlng) -------------
rtl: build/rtl/cal_ctrl_cosim.vvp

build/rtl/cal_ctrl_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

# the O4 run's build: WAIT raised from 16 to 40 cycles, so wake must exceed 2 us
build/rtl/cal_ctrl_cosim_wait40.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -P cal_ctrl_cosim.N_WAIT=40 -o $@ $(RTL)

# ---- the drawn core: lna, capbank, bias and their floorplan (layout/core.tcl), never committed ----
layout: $(GDS)

$(GDS) &: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl > core.log 2>&1
	@for f in $(GDS); do [ -s $$f ] || { echo "layout: $$f was not written (build/layout/core.log)"; exit 1; }; done
	@grep "^run" build/layout/core.log

# ---- the drawn lna and capbank with their fingers joined, never committed -----------------
# Magic's extraction (build/extracted) has each finger and MIM unit apart; the joined netlist
# keeps every capacitance and has one instance a schematic device (tests/test_joined.py).
joined: layout
	signoff extract signoff/core.toml lna capbank
	python3 layout/join_fingers.py lna capbank

# ---- the main job -----------------------------------------------------------------------
cal: rtl layout
	signoff sim signoff/bistack_lna.toml cal --corner tt --samples 0

supply:
	signoff sim signoff/bistack_lna.toml supply --corner tt

# ---- the controller through the stock OpenROAD flow (ORFS, sky130hd), in build/flow -------
flow:
	python3 flow/run.py

# ---- recorded runs (make targets, results in doc/design_review.rst) ------------------------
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

# O2: the cal bench over 30 mismatch samples (and the nominal run) at the corner of least loss
# margin: ff_hot, where det's slope over the codes is least (run E: 11.5 mV/dB, against 14.6-15.0
# at tt and ss_cold), so a code's det lead over the margin is smallest. runs/o2_report.py prints
# each sample's code and loss and the worst loss (aim under 0.3 dB, limit 1 dB: row cal_loss).
O2_CORNER ?= ff_hot
o2-run: rtl joined
	@mkdir -p build
	rm -rf build/o2-run
	signoff sim signoff/bistack_lna.toml cal --corner $(O2_CORNER) --samples 30 -j 6 --out build/o2-run \
	  > build/o2-run.log 2>&1 || true
	@set -o pipefail; python3 runs/o2_report.py $(O2_CORNER) 30 | tee build/o2-run.txt

# L3: a 5 ns pd pulse at k = 7 in the cosimulated whole circuit: the search stops and restarts.
l3-run: rtl
	signoff sim signoff/bistack_lna.toml pdpulse --corner tt | tee build/l3-run.log
	@grep -q "strobes_after=16" build/l3-run.log && grep -q "done_before_pulse=0" build/l3-run.log \
	  && echo "l3-run: the pulse stopped the search and a whole new search followed" \
	  || { echo "l3-run: the pd pulse did not restart the search"; exit 1; }

# D1: at ff_hot, the corner of least det slope, with 4.5 mV of comparator offset against the win
# (det reads 4.5 mV low) and the fixed MIM stepped by half an LSB (15 fF) down, not at all, and
# up: the search's loss must stay within the cal_loss limit of 1 dB each time.
d1-run: rtl layout
	@mkdir -p build
	@for step in -15 0 15; do \
	  CAL_VOS_MV=-4.5 CAL_DCFIX_FF=$$step signoff sim signoff/bistack_lna.toml cal --corner ff_hot \
	    --samples 0 --out build/d1-run.$$step > build/d1-run.$$step.log 2>&1 & \
	done; wait
	@fail=0; for step in -15 0 15; do \
	  line=$$(grep "^cal ff_hot:" build/d1-run.$$step.log); \
	  loss=$$(echo "$$line" | grep -o "loss_db=[-0-9.e+]*" | cut -d= -f2); \
	  [ -n "$$loss" ] || { echo "d1-run: no loss_db with a step of $$step fF (build/d1-run.$$step.log)"; exit 1; }; \
	  echo "d1-run: step $$step fF: $$(echo "$$line" | grep -o "code=[0-9]*, best_code=[0-9]*, loss_db=[-0-9.e+]*")"; \
	  awk "BEGIN{exit !($$loss <= 1)}" || fail=1; \
	done; [ $$fail = 0 ] && echo "d1-run: loss within 1 dB at every step" \
	  || { echo "d1-run: loss over 1 dB at a step"; exit 1; }

# D2: one cal run at tt with a bond wire of 2 nH and 0.2 ohm on each of vdd and vss, so that the
# tank's return closes through the core's decap; prints every row's figure and the best code.
d2-run: rtl layout
	CAL_BOND=2,0.2 signoff sim signoff/bistack_lna.toml cal --corner tt --samples 0 | tee build/d2-run.log
	@grep -q "^cal tt: code=" build/d2-run.log || { echo "d2-run: the cal bench printed no figures"; exit 1; }

# The crossings (runs/crossings.toml): each block's shortest bench at ss -40 C with nominal poly
# and MIMs, ff at 1.62 V, ss with poly and MIMs low and ff with them high, held to the block rows.
crossings-run: rtl layout
	signoff run runs/crossings.toml | tee build/crossings-run.log

# B1: the whole circuit as transistors at its best code from -35 to -5 dBm at the four corners
# (runs/b1.toml, benches/power_sweep.py), beside the model's input P1dB at the same corner; two
# corners at a time (each sweep runs two ngspice at once). runs/b1_report.py prints the P1dB and
# the largest input that keeps every MOS device within 1.98 V; fails when a run gave no result.
b1-run: rtl joined $(PYTHON)
	@mkdir -p build
	@for pair in "tt ss_cold" "ss_hot ff_hot"; do \
	  for c in $$pair; do \
	    rm -rf build/b1-run.$$c build/b1-model.$$c; \
	    signoff sim runs/b1.toml power_sweep --corner $$c --out build/b1-run.$$c > build/b1-run.$$c.log 2>&1 & \
	    signoff sim signoff/bistack_lna.toml model --corner $$c --out build/b1-model.$$c \
	      > build/b1-model.$$c.log 2>&1 & \
	  done; wait; \
	done
	@set -o pipefail; python3 runs/b1_report.py tt ss_cold ss_hot ff_hot | tee build/b1-run.txt

# E4: the joined netlist (make joined) against Magic's extraction of lna and capbank: the whole
# circuit's small-signal figures at the 16 codes (runs/e4.toml, benches/ac16.py) on each, at the
# four corners, four runs at once, each timed (wall). Passes when at each corner the best codes
# match and the gain, NF and S11 at code 7 differ by 0.05 dB at most.
e4-run: joined
	@mkdir -p build
	@for pair in "tt ss_cold" "ss_hot ff_hot"; do \
	  for c in $$pair; do for n in extracted joined; do \
	    ( s=$$(date +%s%N); \
	      signoff sim runs/e4.toml ac16 --corner $$c -j 1 -D net=$$n --out build/e4-run.$$n.$$c \
	        > build/e4-run.$$n.$$c.log 2>&1; \
	      echo "$$? $$s $$(date +%s%N)" > build/e4-run.$$n.$$c.time ) & \
	  done; done; wait; \
	done
	@set -o pipefail; python3 runs/e4_report.py | tee build/e4-run.txt

# The solver's settings (doc/design_review.rst T1): the whole circuit's gain at the tone against
# the transient's reltol and step beside .ac and a reltol 1e-5 reference, at -35 and -25 dBm at the
# best code and at -25 dBm three codes under it, at tt and ff_hot (runs/step.toml,
# benches/step_study.py); then the cal bench at tt and ff_hot, nominal and two mismatch samples,
# at its own settings and at the reference's (CAL_RELTOL=1e-5, the same 15 ps step), through runs/step.toml, whose cal
# bench allows the reference runs 90 minutes; `--samples 2` runs the samples alone, so the
# nominal runs are runs of their own (build/step-run.cal0.C, calref0.C).
# runs/step_report.py passes when at both corners the cal's setting reads the -25 dBm gain within
# 0.1 dB of the reference and each search's loss lies within 0.1 dB of the same sample's at the
# reference.
step-run: rtl joined $(PYTHON)
	@mkdir -p build
	@for c in tt ff_hot; do \
	  rm -rf build/step-run.$$c; \
	  signoff sim runs/step.toml step_study --corner $$c --out build/step-run.$$c > build/step-run.$$c.log 2>&1 & \
	done; wait
	@for c in tt ff_hot; do \
	  rm -rf build/step-run.cal.$$c build/step-run.calref.$$c build/step-run.cal0.$$c build/step-run.calref0.$$c; \
	  signoff sim runs/step.toml cal --corner $$c --samples 0 --out build/step-run.cal0.$$c \
	    > build/step-run.cal0.$$c.log 2>&1 & \
	  signoff sim runs/step.toml cal --corner $$c --samples 2 -j 2 --out build/step-run.cal.$$c \
	    > build/step-run.cal.$$c.log 2>&1 & \
	  CAL_RELTOL=1e-5 signoff sim runs/step.toml cal --corner $$c --samples 0 \
	    --out build/step-run.calref0.$$c > build/step-run.calref0.$$c.log 2>&1 & \
	  CAL_RELTOL=1e-5 signoff sim runs/step.toml cal --corner $$c --samples 2 -j 2 \
	    --out build/step-run.calref.$$c > build/step-run.calref.$$c.log 2>&1 & \
	done; wait
	@set -o pipefail; python3 runs/step_report.py | tee build/step-run.txt

# The tone range: the cal bench at tt and at ff_hot (the corner of least det slope) with the tone
# at -35 to -10 dBm, four runs at a time; the search's loss against the best code is printed for
# each (the datasheet gives the range within 1 dB, aim 0.3 dB). runs/range_report.py fails when a
# run gave no result; a loss over 1 dB is a miss.
RANGE_DBM := -35 -30 -25 -20 -15 -10
range-run: rtl joined
	@mkdir -p build
	@for set in "tt:-35 tt:-30 tt:-25 tt:-20" "tt:-15 tt:-10 ff_hot:-35 ff_hot:-30" \
	            "ff_hot:-25 ff_hot:-20 ff_hot:-15 ff_hot:-10"; do \
	  for cp in $$set; do \
	    c=$${cp%%:*}; p=$${cp#*:}; rm -rf build/range-run.$$c.$$p; \
	    CAL_PIN_DBM=$$p signoff sim signoff/bistack_lna.toml cal --corner $$c --samples 0 \
	      --out build/range-run.$$c.$$p > build/range-run.$$c.$$p.log 2>&1 & \
	  done; wait; \
	done
	@set -o pipefail; python3 runs/range_report.py tt ff_hot -- $(RANGE_DBM) | tee build/range-run.txt

# The review of step 6a (doc/design_review.rst AZ1-AZ5), each run once and judged by
# runs/az_report.py:
# AZ1: cmp_trip over 30 mismatch samples at ss_hot, the trip point after the auto-zero.
az1-run:
	@mkdir -p build; rm -rf build/az1-run
	signoff sim signoff/bistack_lna.toml cmp_trip --corner ss_hot --samples 30 -j 4 --out build/az1-run \
	  > build/az1-run.log 2>&1 || true
	@set -o pipefail; python3 runs/az_report.py az1 | tee build/az1-run.txt

# AZ2: th_step over 30 mismatch samples at ss_hot, the hold's margin step and its spread; then
# cmp_kick (the hold on the bias cell's own vbn) at the four corners, its steady margin beside
# the loop's (cal's k1_margin_own_mv).
az2-run:
	@mkdir -p build; rm -rf build/az2-run
	signoff sim signoff/bistack_lna.toml th_step --corner ss_hot --samples 30 -j 4 --out build/az2-run \
	  > build/az2-run.log 2>&1 || true
	@for c in tt ss_cold ss_hot ff_hot; do rm -rf build/az2-run.kick.$$c; \
	  signoff sim signoff/bistack_lna.toml cmp_kick --corner $$c --out build/az2-run.kick.$$c \
	    > build/az2-run.kick.$$c.log 2>&1 & done; wait
	@set -o pipefail; python3 runs/az_report.py az2 | tee build/az2-run.txt

# AZ3: the cal bench at ss_hot over 8 samples, with a seeded Gaussian source in series
# with the comparator's det input, sized from cmp_noise at ss_hot (doc/design_notes.md, the
# margin's budget): sigma AZ3_NOISE_UV, a new value every AZ3_NOISE_NS. Through the comparator's
# 10 MHz noise bandwidth (cmp_noise, ss_hot) a held random sequence of sigma s and period T gives
# s sqrt(2 T B) = 200 uV x sqrt(0.4) = 126 uV rms, the sum of the preamplifier's 96 uV, held's
# kT/C 64 uV and det's 45 uV.
AZ3_NOISE_UV ?= 200
AZ3_NOISE_NS ?= 20
az3-run: rtl joined
	@mkdir -p build; rm -rf build/az3-run
	CAL_NOISE_UV=$(AZ3_NOISE_UV) CAL_NOISE_NS=$(AZ3_NOISE_NS) signoff sim signoff/bistack_lna.toml cal \
	  --corner ss_hot --samples 8 -j 5 --out build/az3-run > build/az3-run.log 2>&1 || true
	@set -o pipefail; python3 runs/az_report.py az3 | tee build/az3-run.txt

# AZ4: pd_step at the four corners: det's slope at d's swings for the -25 and -35 dBm tones.
az4-run:
	@mkdir -p build
	@for c in tt ss_cold ss_hot ff_hot; do rm -rf build/az4-run.$$c; \
	  signoff sim signoff/bistack_lna.toml pd_step --corner $$c --out build/az4-run.$$c \
	    > build/az4-run.$$c.log 2>&1 & done; wait
	@set -o pipefail; python3 runs/az_report.py az4 | tee build/az4-run.txt

# AZ5: one cosimulated cal at ff_hot with warm = 1 from rst_n (no valid stored code): the search
# must follow a whole az window.
az5-run: rtl joined
	@mkdir -p build; rm -rf build/az5-run
	CAL_WARM_RST=1 signoff sim signoff/bistack_lna.toml cal --corner ff_hot --samples 0 --out build/az5-run \
	  > build/az5-run.log 2>&1 || true
	@set -o pipefail; python3 runs/az_report.py az5 | tee build/az5-run.txt

# ---- the datasheet's plots and table, from `make test`'s signoff run and `make b1-run` -----
SIGNOFF_RUN ?= build/signoff
RUN_LABEL   ?= the last `make test` and `make b1-run` in this tree
datasheet: $(PYTHON) layout
	$(PYTHON) doc/datasheet.py --run $(SIGNOFF_RUN) --b1 build --gds build/layout/core.gds \
	  --label "$(RUN_LABEL)"

# ---- the tests (what CI runs) ------------------------------------------------------------
test: rtl layout pytest signoff pending

pytest: $(PYTHON) joined
	$(PYTHON) -m pytest -q tests

# each configuration's processor time (user, sys) is printed after it, from bash's `times`.
# Half the cores, at least two: eight cal transients at once on eight cores take 1.5 times the
# processor time of one alone, four at once 1.24 times, two 1.09 (doc/failures.md 64)
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n / 2 : 2 )))
signoff: rtl layout $(PYTHON) joined
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c -j $(SIGNOFF_JOBS)"; \
	  bash -c "signoff run $$c -j $(SIGNOFF_JOBS); rc=\$$?; echo \"== processor time of signoff run $$c (user, sys; the shell, then its children):\"; \
	    times; exit \$$rc"; done

pending:
	@echo "== signoff/pending (items not met or not built yet)"; cat signoff/pending

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
