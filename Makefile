PYTHON ?= python3
SIGNOFF ?= signoff
BENCH ?= high
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes each preprocessed module under a fixed name in the temporary folder and
# deletes it once loaded, so two KLayout runs that start together can lose it. Each make takes a folder
# of its own under build/, and each signoff run in it one more.
export TMPDIR := $(shell mkdir -p build && mktemp -d $(CURDIR)/build/tmp.XXXXXX)

.PHONY: test unit signoff sim caps rugged crossings split sweeps sweep-check layout layout-png lvs-kit clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# The core's configuration keeps about three cores busy and the crossings' takes seconds, so both run
# beside the amplifier's and their logs are printed after it. The make fails if any failed.
signoff:
	mkdir -p build
	TMPDIR=$$(mktemp -d) $(SIGNOFF) run signoff/stack_core.toml > build/stack_core.log 2>&1 & core=$$!; \
	TMPDIR=$$(mktemp -d) $(SIGNOFF) run signoff/pa_crossings.toml > build/pa_crossings.log 2>&1 & crossings=$$!; \
	status=0; \
	TMPDIR=$$(mktemp -d) $(SIGNOFF) run signoff/pa.toml || status=1; \
	wait $$core || status=1; \
	wait $$crossings || status=1; \
	echo; cat build/stack_core.log; \
	echo; cat build/pa_crossings.log; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

sim:
	$(SIGNOFF) sim signoff/pa.toml $(BENCH) --corner $(CORNER)

caps:
	$(PYTHON) design/stack_caps.py

# STUDIES
# Outside CI. Each writes its figures and the post-processing notes to build/. Every run is made even
# when an earlier one fails, and the target fails at the end, after the log, naming each failed run.
# signoff sim fails a run on a missed row as well as on a crash, so the log tells which it was.

# Ruggedness at 3.6 V: VSWR 3 at eight phases at 0 and +3 dBm, overdrive into 50 ohm, and the load
# step and the range switch into the worst phase, run to 600 ns after the event, which is past the
# slowest corner's settling (ss_cold, about 450 ns), at the corners and the crossings. The +6 dBm
# overdrive runs as long, so that the loop's settled figure under it is read too. Each case is one
# signoff sim over every corner, with its own number of parallel runs. The five cases run side by side,
# so that every long run starts at once and none is left alone at the end. build/rugged.log holds what
# signoff printed for each case and then every run's figures and notes, a line each, led by the case
# and the run's folder. A run without a settling figure is a failed one.
RUGGED_NS ?= 45
RUGGED_STEP_NS ?= 650
# The steady cases' worst phase on the circuit of 657f0c0, where M2 peaks.
RUGGED_WORST ?= 180
RUGGED_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
# x_ss_cold_3v6 differs from x_ss_cold_bcs only in the cell, so at 3.6 V it would repeat its runs.
RUGGED_CROSSINGS ?= x_ss_cold_bcs x_ff_hot_2v7 x_ss_hot_bcs x_ff_cold_wcs
JOBS ?= 8
LONG_JOBS ?= 10

comma := ,
empty :=
space := $(empty) $(empty)
RUGGED_AT = $(subst $(space),$(comma),$(strip $(RUGGED_CORNERS) $(RUGGED_CROSSINGS)))
RUGGED_CASES = \
	"vswr $(JOBS) rugged --at gmag=0.5 --at gdeg=0,45,90,135,180,225,270,315 --at pin_dbm=0,3 --at tstop=$(RUGGED_NS)n" \
	"overdrive $(JOBS) rugged --at resistive=1 --at pin_dbm=3 --at tstop=$(RUGGED_NS)n" \
	"overdrive_long $(LONG_JOBS) rugged --at resistive=1 --at pin_dbm=6 --at tstop=$(RUGGED_STEP_NS)n" \
	"step $(LONG_JOBS) rugged_step --at gmag=0.5 --at gdeg=$(RUGGED_WORST) --at pin_dbm=0 --at tstop=$(RUGGED_STEP_NS)n" \
	"range $(LONG_JOBS) rugged_range --at gmag=0.5 --at gdeg=$(RUGGED_WORST) --at pin_dbm=0 --at tstop=$(RUGGED_STEP_NS)n"

rugged:
	rm -rf build/rugged && mkdir -p build/rugged
	: > build/rugged.log
	for case in $(RUGGED_CASES); do \
	  name=$${case%% *}; rest=$${case#* }; jobs=$${rest%% *}; \
	  { $(SIGNOFF) sim study/rugged.toml $${rest#* } --corner $(RUGGED_AT) --samples 0 --at vdd=3.6 -j $$jobs \
	      --out build/rugged/$$name > build/rugged/$$name.log 2>&1 || touch build/rugged/$$name.failed; } & \
	done; \
	wait; \
	set --; \
	for case in $(RUGGED_CASES); do \
	  name=$${case%% *}; \
	  cat build/rugged/$$name.log >> build/rugged.log; \
	  test ! -e build/rugged/$$name.failed || set -- "$$@" "$$name (signoff sim)"; \
	  for run in build/rugged/$$name/spec/*/*; do \
	    test -d $$run || continue; \
	    if grep -q '^settle_ns = ' $$run/post.log 2> /dev/null; then \
	      sed "s|^|$$name $$(basename $$run): |" $$run/post.log >> build/rugged.log; \
	    else set -- "$$@" "$$name $$(basename $$run)"; fi; \
	  done; \
	done; \
	test $$# -eq 0 || printf 'FAILED: %s\n' "$$@" >> build/rugged.log; \
	cat build/rugged.log; \
	test $$# -eq 0

# Model sweeps at every corner, each from a fresh model bench run, tabled in doc/model_sweeps.md.
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot

sweeps: layout
	rm -rf build/sweeps
	$(SIGNOFF) sim signoff/pa.toml model --corner $(CORNERS) --samples 0 -j 5 --out build/sweeps
	$(PYTHON) -m model.report build/sweeps doc/model_sweeps.md
	cat doc/model_sweeps.md

# Transistor points of the high range at tt, against the model's tt sweep from the last make sweeps.
SWEEP_POINTS = -20,-10,-5,-2,0,2,4,6

sweep-check: layout
	test -f build/sweeps/spec/model/tt/sweep_high.txt || $(MAKE) sweeps
	rm -rf build/sweep-check
	$(SIGNOFF) sim study/sweep.toml sweep --corner tt --samples 0 -j 8 --at pin_dbm=$(SWEEP_POINTS) --out build/sweep-check
	$(PYTHON) -m model.check build/sweep-check build/sweeps/spec/model/tt/sweep_high.txt

CROSSINGS = x_ss_cold_bcs,x_ss_cold_3v6,x_ff_hot_2v7,x_ss_hot_bcs,x_ff_cold_wcs
CROSSING_BENCHES = bias_op startup core_op gain stability low high guard_trip guard_loop detuned

crossings:
	mkdir -p build
	: > build/crossings.log
	set --; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim study/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) >> build/crossings.log 2>&1 \
	    || set -- "$$@" "$$bench at $(CROSSINGS)"; \
	done; \
	test $$# -eq 0 || printf 'FAILED: %s\n' "$$@" >> build/crossings.log; \
	cat build/crossings.log; \
	test $$# -eq 0

# Small-signal gain at tt with one cause moved at a time, both ranges.
SPLITS = tt,process_ss,process_ff,cell_2v7,cell_3v6,temp_cold,temp_hot,passive_wcs,passive_bcs,res_wcs,res_bcs,cap_wcs,cap_bcs

split:
	mkdir -p build
	$(SIGNOFF) sim study/split.toml gain --corner $(SPLITS) --samples 0 -j $(JOBS) > build/split.log 2>&1; \
	status=$$?; cat build/split.log; exit $$status

# STACK CORE LAYOUT
# Magic knows no isolbox, so it matches a copy of the schematic without them, and the drawn ones are
# added to its netlist afterwards.
# The kit's deck passes two wide lines that face each other too closely, so wide_space.py checks its
# wide-line spacing rules on the drawn cell before anything is extracted.
layout:
	mkdir -p build/gds build/layout
	klayout -zz -r layout/stack_core.py
	$(PYTHON) layout/wide_space.py build/gds/stack_core.gds
	grep -v -i isolbox spice/stack_core.sp > build/layout/stack_core_magic.sp
	$(SIGNOFF) extract signoff/stack_core.toml -j 1 -D schematic=build/layout/stack_core_magic.sp -D extracted=
	$(PYTHON) layout/add_isolboxes.py build/gds/stack_core.gds build/extracted/stack_core.spice build/layout/stack_core.spice

layout-png:
	klayout -zz -r layout/picture.py -rd gds=build/gds/stack_core.gds -rd out=doc/layout.png

# The kit's own LVS, which has an isolbox device. It reads CDL, so the schematic is rewritten first.
# Its deck leaves each isolbox's n-region terminal on a net of its own, as it joins nBuLay to nothing,
# so the rings' ties to vbat and nr3 are not seen. Every device and net matches but those two
# terminals and the nets they touch (vbat, nr3 and, through the isolboxes, vss).
lvs-kit:
	rm -rf build/lvs && mkdir -p build/lvs
	$(PYTHON) layout/kit_cdl.py spice/stack_core.sp build/lvs/stack_core.cdl
	$(PYTHON) $(KLAYOUT_PATH)/tech/lvs/run_lvs.py --layout=build/gds/stack_core.gds \
		--netlist=build/lvs/stack_core.cdl --run_dir=build/lvs --topcell=stack_core --run_mode=flat
	@grep -q "Netlists match" build/lvs/stack_core.log || { echo "lvs-kit: no match, see build/lvs/stack_core.lvsdb"; exit 1; }

clean:
	rm -rf build .pytest_cache
