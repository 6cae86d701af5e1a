# ======================================================================================================================
# Makefile  Benches, models, tests and sign-off of baztailpll
# ======================================================================================================================
PYTHON ?= python3
CORNER ?= tt
TAIL ?= filter
FULL ?= 0
SWEEP ?= 0
N_filter = 31
N_fallback = 30
N ?= $(N_$(TAIL))
RUNS = build/bench

.PHONY: loop test vco pump vforce divider quad pfd tspc behav signoff logic model vco-sweep vco-drift vco-checks cp_offset top_op div2-layout \
        datasheet pnr isf noise spur crossings

# every bench takes BENCH_WORKERS, the number of ngspice runs side by side (one thread each); default: all cores
# the main job: the closed loop on transistors at one corner (tt, filter mode by default).
# FULL=1: the whole-transistor settling run instead (hours at tt: doc/runs/loop_full_tt.md)
loop:
ifeq ($(FULL),1)
	CORNER=$(CORNER) $(PYTHON) benches/loop.py --tail $(TAIL) --n $(N) --full
else
	CORNER=$(CORNER) $(PYTHON) benches/loop.py --tail $(TAIL) --n $(N) --plot doc/plots/lock_$(CORNER)_$(TAIL).png
endif

# pytest on every measurement that the benches make, with the cases in tests/cases/
test:
	$(PYTHON) -m pytest -q tests

vco:
	CORNER=$(CORNER) $(PYTHON) benches/vco.py

# seven-point tuning sweep and Kvco spread of every band (doc/runs/vco_sweep_<corner>.md)
VCO_PLOT ?= build/bench/$(CORNER)/vco_tuning.png
vco-sweep:
	CORNER=$(CORNER) $(PYTHON) benches/vco.py --run sweep --plot $(VCO_PLOT)

# f(VMID) of every band at -40 and 105 C, tt process, 1.2 V (doc/runs/vco_drift_tt.md)
vco-drift:
	CORNER=tt $(PYTHON) benches/vco.py --run drift

# once-off checks: staircase, varactor model, time step (doc/runs/vco_staircase_tt.md, vco_timestep_tt.md)
vco-checks:
	CORNER=tt $(PYTHON) benches/vco.py --run staircase
	CORNER=tt $(PYTHON) benches/vco.py --run varactor
	CORNER=tt $(PYTHON) benches/vco.py --run timestep

pump:
	CORNER=$(CORNER) $(PYTHON) benches/pump.py

cp_offset:
	CORNER=$(CORNER) $(PYTHON) benches/cp_offset.py

top_op:
	CORNER=$(CORNER) $(PYTHON) benches/top_op.py

vforce:
	CORNER=$(CORNER) $(PYTHON) benches/vforce.py

divider:
	CORNER=$(CORNER) $(PYTHON) benches/divider.py

quad:
	CORNER=$(CORNER) $(PYTHON) benches/quad.py

pfd:
	CORNER=$(CORNER) $(PYTHON) benches/pfd.py

tspc:
	CORNER=$(CORNER) $(PYTHON) benches/tspc.py

# the model at one corner: block figures, loop gain, lock time; Bode plot and phase-step response to doc/plots/
# SWEEP=1: the crossings that the three corners leave out, once (doc/runs/model_sweep.md)
model:
ifeq ($(SWEEP),1)
	$(PYTHON) benches/model_bench.py --sweep
else
	CORNER=$(CORNER) $(PYTHON) benches/model_bench.py --bode doc/plots/model_bode_$(CORNER).png --lock-plot doc/plots/model_lock_$(CORNER).png
	CORNER=$(CORNER) $(PYTHON) benches/noise.py --plot doc/plots/pn_sources_$(CORNER).png
endif

# random jitter and the filter's phase-noise gain alone (the second step of make model)
noise:
	CORNER=$(CORNER) $(PYTHON) benches/noise.py --plot doc/plots/pn_sources_$(CORNER).png

# the three ISFs of the VCO from kicks and from the tail-capacitor formulas, both tail modes, with alpha
isf:
	CORNER=$(CORNER) $(PYTHON) isf/run.py --plot doc/plots/isf_$(CORNER).png

# pfd, pump and filter in lock with the measured VCO gain
spur:
	CORNER=$(CORNER) $(PYTHON) benches/spur.py

# pll_ctrl in Icarus around the loop model, reset test and d_cosim deck (no corner)
logic:
	$(PYTHON) tb/run.py

# pll_ctrl through the kit's stock OpenROAD flow, timed at slow and fast (doc/runs/flow.md)
pnr:
	$(PYTHON) flow/pnr.py

# the behavioural loop (a design aid; it never stands in the IP)
behav:
	$(PYTHON) behav/loop.py --n 31
	$(PYTHON) behav/loop.py --n 30

# each block's shortest bench at the four corner crossings, the divider and quad block runs and every sign-off bench
# at one crossing or more, outside CI, with the record doc/runs/crossings.md. JOBS benches run side by side, longest
# first, each with BENCH_WORKERS ngspice runs (default 1); JOBS defaults to nproc / BENCH_WORKERS. On 8 cores the
# whole target takes about 728 core-minutes and 94 minutes of wall time, estimated from the recorded costs
# (python3 benches/crossings.py --estimate). DRY=1 prints and checks the plan and runs nothing.
# ONLY="pfd tspc" runs some benches, POINTS="ss_cold ss_-40C_1.26V" other points (give such a run its own RECORD)
ONLY ?=
POINTS ?=
RECORD ?= doc/runs/crossings.md
JOBS ?=
DRY ?= 0
crossings:
	$(PYTHON) benches/crossings.py --record $(RECORD) $(if $(ONLY),--only $(ONLY)) $(if $(POINTS),--points $(POINTS)) \
	    $(if $(JOBS),--parallel $(JOBS)) $(if $(filter 1,$(DRY)),--dry-run)

# the project's sign-off, whole (only SIGNOFF PASS is signed off)
signoff:
	signoff run signoff/baztailpll.toml

# quadgen's layout: Magic draws it, the kit layers it omits are added, and the match is extracted
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
div2-layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/quadgen.tcl < /dev/null > build/layout/magic.log 2>&1
	grep -q "No errors found" build/layout/magic.log
	$(PYTHON_EXE) layout/finish_gds.py build/layout/quadgen.gds
	signoff extract signoff/quadgen.toml

# the datasheet's results tables from sign-off values files (RUN: date, time and commit of the run)
VALUES ?= build/signoff/baztailpll/spec/values.csv build/signoff/quadgen/spec/values.csv
RUN ?=
datasheet:
	$(PYTHON) doc/datasheet.py $(VALUES) --run "$(RUN)"
