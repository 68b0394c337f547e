PYTHON ?= python3
JOBS ?= 8
BENCHES = ac noise loop follower train linearity idle channel pulse powerup headroom poles node_a
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size bench plots layout pex model datasheet check test signoff

all: tables size bench

tables:
	$(PYTHON) scripts/tables.py

size:
	$(PYTHON) scripts/size.py

bench:
	signoff sim signoff/mamut_rx.toml $(BENCHES) --corner tt -j $(JOBS)

plots:
	$(PYTHON) scripts/plots.py

# not built yet; each stands in signoff/pending
layout pex model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@false

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status
