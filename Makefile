# Damtap build: leaf netlists, logic for co-simulation, Python package

VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEM_HOME := $(CURDIR)/build/xschem-home
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists venv test signoff check flow settle settle-range full-lock monitor doubled-wire crossings mismatch-seeds attempt datasheet clean

all: netlists rtl venv

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is searched for it
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@
	@! grep -n 'IS MISSING' $@

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	touch $@

test: all
	$(PYTHON) -m pytest -q

# Every configuration in signoff/, whole, with the virtual environment on PATH
SIGNOFF_ALL = for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run -j $$(nproc) $$config || exit 1; \
	done

signoff: all
	@$(SIGNOFF_ALL)

# pytest runs beside the sign-off run, whose settling runs take longest, and its log
# is printed at the end; either failing fails the check
check: all
	@$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	trap 'kill $$tests 2>/dev/null' INT TERM; \
	( $(SIGNOFF_ALL) ); signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "== pytest, run beside the sign-off run"; cat build/pytest.log; \
	[ $$signed -eq 0 ] || echo "check: signoff run failed"; \
	[ $$tested -eq 0 ] || echo "check: pytest failed"; \
	[ $$tested -eq 0 ] && [ $$signed -eq 0 ]

# dll_ctrl through the stock OpenROAD flow alone, in build/flow (about 10 minutes on two threads).
# The flow bench of the sign-off run runs the same script.
flow:
	bash flow/run.sh build/flow

# Settling run at tt with its acquisition alone (benches/settle.toml), leaving the lock
# transient in build/settle/. The bench's progress lines are followed while signoff sim runs,
# and tail stops with this shell. signoff sim exits non-zero while any row of the bench is
# unmet, so the bench's own lock figure decides.
SETTLE_RUN := build/signoff/settle.sim.settle/spec/settle/tt
settle: all
	@mkdir -p build/settle
	rm -rf build/signoff/settle.sim.settle
	@tail -n +1 -F --pid=$$$$ $(SETTLE_RUN)/loop/progress.txt 2>/dev/null & follower=$$!; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/settle.toml settle --corner tt; \
	sleep 2; kill $$follower 2>/dev/null; true
	@test -f $(SETTLE_RUN)/command.log || { echo "make settle: the settling run left no log in $(SETTLE_RUN)" >&2; exit 1; }
	@grep -Eq '^locked = 1$$' $(SETTLE_RUN)/command.log || { grep -h '^loop bench failed' $(SETTLE_RUN)/command.log >&2; \
	  echo "make settle: the settling run did not lock at tt, see $(SETTLE_RUN)/command.log" >&2; exit 1; }
	cp $(SETTLE_RUN)/loop/run/lock_transient.png build/settle/lock_transient_tt.png
	@echo "make settle: locked at tt, lock transient in build/settle/lock_transient_tt.png"

# Full transistor lock at tt, hours long and outside CI
full-lock: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/full_lock.toml full_lock --corner tt

# Settling runs at the ends of the reference range, side by side and outside CI: 1.8 GHz at ff
# and 2.1 GHz at ss. Both run to the end, and the target fails when either misses a row.
RANGE_RUNS := build/signoff/settle_range.sim
settle-range: all
	rm -rf $(RANGE_RUNS).loop_1g8 $(RANGE_RUNS).loop_2g1
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH; \
	signoff sim benches/settle_range.toml loop_1g8 --corner ff & low=$$!; \
	signoff sim benches/settle_range.toml loop_2g1 --corner ss & high=$$!; \
	wait $$low; low_status=$$?; wait $$high; high_status=$$?; \
	for run in loop_1g8/ff loop_2g1/ss; do \
	  log=$(RANGE_RUNS).$${run%/*}/spec/$$run/command.log; \
	  echo "== $$run"; grep -E '^(locked|lock_time_ns|ripple_pp_ps|bandwidth_mhz|settling_mismatch_pct|band|vtune_lock_share) = ' $$log || echo "no figures in $$log"; \
	done; \
	[ $$low_status -eq 0 ] || echo "make settle-range: the run at 1.8 GHz at ff missed a row"; \
	[ $$high_status -eq 0 ] || echo "make settle-range: the run at 2.1 GHz at ss missed a row"; \
	[ $$low_status -eq 0 ] && [ $$high_status -eq 0 ]

# The monitor bench of the sign-off run at tt, ss and ff, one corner after another so that
# each keeps its own run folder. It fails when any corner misses a row.
MONITOR_RUNS := build/signoff/monitor.sim.monitor
monitor: all
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH; status=0; \
	for corner in tt ss ff; do \
	  signoff sim signoff/damtap.toml monitor --corner $$corner --out $(MONITOR_RUNS)_$$corner || status=1; \
	  grep -hE '^(trip_floor_ps|trip_ceiling_ps|fixed_runs_agree|quiet_ok) = ' $(MONITOR_RUNS)_$$corner/spec/monitor/$$corner/command.log 2>/dev/null \
	    || { echo "make monitor: no figures at $$corner"; status=1; }; \
	done; \
	[ $$status -eq 0 ] || echo "make monitor: a corner missed a row, see $(MONITOR_RUNS)_*"; \
	exit $$status

# Runs outside CI on configurations that benches/variants.py writes into build/variants/ from
# signoff/damtap.toml: every row with 0.30 fF of wire on every net, each block's shortest
# bench at the crossings of the specification's ranges, and the mismatch benches over every seed. Each runs to the end, prints its table
# and fails when a row is missed. VARIANT_JOBS sets how many benches run at once.
VARIANT_JOBS ?= $$(nproc)
VARIANT_RUN = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run -j $(VARIANT_JOBS) build/variants/$(1).toml; status=$$?; \
	table=build/signoff/$(1)/spec/table.md; \
	if [ -f $$table ]; then echo "== $(1): $$table"; cat $$table; else echo "make $@: the run left no $$table"; status=1; fi; \
	[ $$status -eq 0 ] || echo "make $@: a row was missed or a check failed, see build/signoff/$(1)"; \
	exit $$status

doubled-wire: all
	$(PYTHON) benches/variants.py doubled-wire build/variants/damtap_doubled_wire.toml
	@$(call VARIANT_RUN,damtap_doubled_wire)

crossings: all
	$(PYTHON) benches/variants.py crossings build/variants/damtap_crossings.toml
	@$(call VARIANT_RUN,damtap_crossings)

# The line mismatch and monitor benches over all thirty seeds at tt, ss and ff; the sign-off
# run gives them the first ten
mismatch-seeds: all
	$(PYTHON) benches/variants.py mismatch-seeds build/variants/damtap_mismatch_seeds.toml
	@$(call VARIANT_RUN,damtap_mismatch_seeds)

# A recorded design attempt, benches/attempts/NAME.patch, runs one bench at one corner on a
# patched copy of the revision that its header names, for example
# make attempt ATTEMPT=NAME BENCH=line_mismatch CORNER=tt
# The copy's own model/ goes first on PYTHONPATH, since the venv's editable install points here.
ATTEMPT_COPY = build/attempts/$(ATTEMPT)
ATTEMPT_PATCH = benches/attempts/$(ATTEMPT).patch
attempt: all
	@test -n "$(ATTEMPT)" -a -n "$(BENCH)" -a -n "$(CORNER)" || { echo "make attempt: give ATTEMPT, BENCH and CORNER"; exit 2; }
	@test -f $(ATTEMPT_PATCH) || { echo "make attempt: no $(ATTEMPT_PATCH)"; exit 2; }
	rm -rf $(ATTEMPT_COPY) && mkdir -p $(ATTEMPT_COPY)
	@revision=$$(sed -n -E 's/^Ran on revision ([0-9a-f]+)(; the diff applies to revision ([0-9a-f]+))?\.$$/\1 \3/p' $(ATTEMPT_PATCH) | awk '{print $$NF}'); \
	test -n "$$revision" || { echo "make attempt: $(ATTEMPT_PATCH) names no revision"; exit 2; }; \
	echo "make attempt: $(ATTEMPT) on revision $$revision"; \
	git archive $$revision | tar -x -C $(ATTEMPT_COPY)
	cd $(ATTEMPT_COPY) && patch -p1 --fuzz=0 --quiet < $(CURDIR)/$(ATTEMPT_PATCH)
	$(MAKE) -C $(ATTEMPT_COPY) netlists rtl
	cd $(ATTEMPT_COPY) && PYTHONPATH=$(CURDIR)/$(ATTEMPT_COPY)/model PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	  signoff sim signoff/damtap.toml $(BENCH) --corner $(CORNER)

# Tables and plots of doc/datasheet.rst from finished runs, for example
# make datasheet RUN=build/signoff/damtap REVISION=1a2b3c4 DOUBLED=<its folder> DOUBLED_REVISION=1a2b3c4
# RUN and DOUBLED may list several folders. A run that is not given prints as not run.
# LOCK_TRANSIENT and LOCK_TRANSIENT_RUN give a lock transient when RUN holds no settling run.
datasheet: venv
	$(PYTHON) -m damtap.datasheet $(foreach run,$(RUN),--run $(run)) $(if $(REVISION),--revision $(REVISION)) \
	  $(foreach run,$(DOUBLED),--doubled $(run)) $(if $(DOUBLED_REVISION),--doubled-revision $(DOUBLED_REVISION)) \
	  $(if $(LOCK_TRANSIENT),--lock-transient $(LOCK_TRANSIENT) --lock-transient-run "$(LOCK_TRANSIENT_RUN)")

clean:
	rm -rf build

include rtl/rtl.mk
