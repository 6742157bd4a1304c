# Builds nothing ahead of sign-off: the circuits are hand-written SPICE and the benches are plain decks.

PYTHON ?= python3
BENCH ?= high
CORNER ?= tt

.PHONY: test unit signoff sim caps rugged crossings clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pa.toml; status=$$?; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/pa.toml $(BENCH) --corner $(CORNER)

caps:
	$(PYTHON) design/stack_caps.py

# STUDIES
# Outside CI. Each writes its figures and the post-processing notes to build/.
RUGGED_CORNERS ?= tt ff_cold ff_hot

rugged:
	mkdir -p build
	: > build/rugged.log
	for corner in $(RUGGED_CORNERS); do \
	  signoff sim study/rugged.toml rugged --corner $$corner --samples 0 --at vdd=3.6 --at gdeg=0,45,90,135,180,225,270,315 >> build/rugged.log; \
	  grep -H '^#' build/signoff/rugged.sim.rugged/spec/rugged/*/post.log >> build/rugged.log; \
	  signoff sim study/rugged.toml rugged --corner $$corner --samples 0 --at vdd=3.6 --at gmag=0 --at pin_dbm=3,6 >> build/rugged.log; \
	  grep -H '^#' build/signoff/rugged.sim.rugged/spec/rugged/*/post.log >> build/rugged.log; \
	  signoff sim study/rugged.toml rugged --corner $$corner --samples 0 --at vdd=3.6 --at pin_dbm=3 --at gdeg=0,90,180,270 >> build/rugged.log; \
	  grep -H '^#' build/signoff/rugged.sim.rugged/spec/rugged/*/post.log >> build/rugged.log; \
	done
	cat build/rugged.log

CROSSINGS = x_ss_cold_bcs x_ss_cold_3v6 x_ff_hot_2v7 x_ss_hot_bcs x_ff_cold_wcs
CROSSING_BENCHES = bias_op startup core_op gain stability low high

crossings:
	mkdir -p build
	: > build/crossings.log
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim study/crossings.toml $$bench --corner $$corner --samples 0 >> build/crossings.log; \
	done; done
	cat build/crossings.log

clean:
	rm -rf build .pytest_cache
