# dabtrim: streams, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabtrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STREAMS := build/streams/dc.inc build/streams/power.inc build/streams/fullscale.inc build/streams/tone.inc

.PHONY: all deps streams tone test unit signoff bench split-rail clean layout merged

all: streams

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

streams: $(STREAMS)

$(STREAMS) &: dabtrim/fullloop.py dabtrim/stream.py
	$(PYTHON) -m dabtrim.fullloop streams build/streams

# main job: the 6.25 kHz tone through the whole macro at the typical corner
tone: deps streams merged
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration, each to its verdict, and fail if any fails
# The drawn integrator's configuration runs beside the whole macro's, whose last runs leave
# cores idle; its output follows once both have ended.
signoff: streams merged
	@mkdir -p build/logs; status=0; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

test: unit signoff

# one bench at one corner while designing: make bench BENCH=dc CORNER=tt
BENCH ?= dc
CORNER ?= tt
bench: streams merged
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# offset against split rails at code 32 without mismatch, tt devices at 0 C
split-rail: streams merged
	$(SIGNOFF) sim $(CONFIG) split_rail --corner tt --at temp=0

# integrator layout from its script and the kit's PCells, and its picture
layout: deps
	$(PYTHON) layout/integrator.py

# the integrator as whole-macro runs simulate it: Magic's extraction with each device's fingers merged back
merged: layout
	$(SIGNOFF) extract signoff/integrator.toml integrator --out build/merged/extract
	$(PYTHON) -m dabtrim.merge build/extracted/integrator.spice build/merged/integrator.spice

doc/integrator_layout.png: layout
	LAYOUT_GDS=build/gds/integrator.gds LAYOUT_PNG=$@ KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build

# shortest benches at the crossing corners, outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings: deps streams merged
	$(PYTHON) -m dabtrim.crossings run benches/crossings.toml build/crossings --signoff $(SIGNOFF) --jobs 3
	$(PYTHON) -m dabtrim.crossings doc build/crossings/results.json doc/crossings.rst
