# Builds nothing ahead of sign-off: the circuits are hand-written SPICE and the benches are plain decks.

PYTHON ?= python3
BENCH ?= high
CORNER ?= tt

.PHONY: test unit signoff sim caps clean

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

clean:
	rm -rf build .pytest_cache
