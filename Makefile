PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 8
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES = rx_bias rx_input rx_mirror rx_range rx_follower
DISC_PARTS = rx_disc_dac rx_disc_hold rx_disc_comp rx_disc_acq
BENCHES = ac noise loop follower train linearity idle channel pulse powerup
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size bench plots layout pex ratio-rc crossings model datasheet check test signoff

all: tables size bench

tables:
	$(PYTHON) scripts/tables.py

size:
	$(PYTHON) scripts/size.py

bench:
	signoff sim signoff/mamut_rx.toml $(BENCHES) --corner tt -j $(JOBS) --schematic

plots:
	$(PYTHON) scripts/plots.py
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/rx_core.gds doc/plots/layout_core.png --width 1100
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/rx_pixel.gds doc/plots/layout_pixel.png --width 1100

# every cell from nothing, leaves first
layout:
	rm -rf build/layout
	$(MAKE) --no-print-directory $(addprefix layout-,$(LEAVES) rx_core rx_channel $(DISC_PARTS) rx_disc rx_pixel)

layout-%:
	@mkdir -p build/layout
	cd build/layout && CELL=$* $(MAGIC) ../../layout/batch.tcl > $*.log 2>&1 || { tail -n 30 $*.log; exit 1; }

# capacitance-only netlists of every drawn cell, as sign-off simulates them
pex:
	for cell in $(LEAVES) rx_disc rx_pixel; do signoff extract signoff/$$cell.toml || exit 1; done

# the range string once with wire resistance, which capacitance-only sign-off can't see
ratio-rc:
	signoff sim signoff/resistance/rx_range.toml string --corner ss_hot,tt

# each leaf's own row at the crossings of the specification's ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py $(JOBS)

# port runs on the extracted core at every corner, then the long records from the model
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_RUNS = build/signoff/mamut_rx.sim.model/spec/model
CI_RUN = build/signoff/mamut_rx

model:
	signoff sim signoff/mamut_rx.toml model --corner $(CORNERS) -j 5
	$(PYTHON) scripts/records.py --ports $(MODEL_RUNS) --out build/model

# from the sign-off runs' tables, the records, a supply-rejection run and the discriminator's delay and walk runs
PIXEL_RUN = build/signoff/mamut_rx_pixel

datasheet: $(CI_RUN)/spec/values.csv $(PIXEL_RUN)/spec/values.csv build/model/records.csv
	signoff sim signoff/mamut_rx.toml psr --corner $(CORNERS) -j 5
	# a missed delay row exits non-zero; the script reads every run's log and fails on any figure missing
	-signoff sim signoff/rx_disc.toml disc --corner $(CORNERS) -j 5
	signoff sim signoff/mamut_rx_pixel.toml walk --corner $(CORNERS) -j 5
	$(PYTHON) scripts/datasheet.py --ci $(CI_RUN) --records build/model/records.csv \
		--psr build/signoff/mamut_rx.sim.psr --pixel $(PIXEL_RUN) --disc build/signoff/rx_disc.sim.disc \
		--walk build/signoff/mamut_rx_pixel.sim.walk --out doc/datasheet.md

$(CI_RUN)/spec/values.csv:
	signoff run signoff/mamut_rx.toml

$(PIXEL_RUN)/spec/values.csv:
	signoff run signoff/mamut_rx_pixel.toml

build/model/records.csv:
	$(MAKE) --no-print-directory model

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status
