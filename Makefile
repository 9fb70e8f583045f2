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
# The tone runs about a quarter of an hour; dabtrim.progress prints the simulated time meanwhile.
tone: deps streams merged
	@$(PYTHON) -m dabtrim.progress build/tone & watcher=$$!; \
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/tone; status=$$?; \
	kill $$watcher; exit $$status

unit: deps
	$(PYTHON) -m pytest -q -rx tests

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

# area by block: the drawn integrator from its GDS, the other blocks from their devices
.PHONY: area
area: layout
	$(PYTHON) -m dabtrim.area --rst doc/area.rst

doc/integrator_layout.png: layout
	LAYOUT_GDS=build/gds/integrator.gds LAYOUT_PNG=$@ KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build

# shortest benches at the crossing corners, outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings: deps streams merged
	$(PYTHON) -m dabtrim.crossings run benches/crossings.toml build/crossings --signoff $(SIGNOFF) --jobs 3
	$(PYTHON) -m dabtrim.crossings doc build/crossings/results.json doc/crossings.rst

# efficiency against load power on transistors at tt, and its picture
.PHONY: efficiency-curve
efficiency-curve: deps merged
	$(SIGNOFF) sim $(CONFIG) efficiency_curve --corner tt --out build/efficiency
	$(PYTHON) -m dabtrim.curve plot build/efficiency/spec/efficiency_curve/tt/curve.csv doc/efficiency.png

# trim engine: its benches one at a time, the flow, and the tester over 32 mismatch samples
.PHONY: engine engine-flow tester
engine:
	$(SIGNOFF) sim $(CONFIG) engine_sim --corner tt --out build/engine/sim
	$(SIGNOFF) sim $(CONFIG) engine_reset --corner tt --out build/engine/reset

engine-flow:
	$(SIGNOFF) sim $(CONFIG) engine_flow --corner tt --out build/engine_flow

tester: deps streams merged
	$(SIGNOFF) sim $(CONFIG) tester --corner tt --samples 32 --out build/tester
	$(PYTHON) -m tester.spread build/tester --rst doc/tester_spread.rst --png doc/trim_codes.png

# long records of the model at every corner, parameters from the model_params bench at each;
# a failed record is kept in its corner's JSON and the target fails
MODEL_CORNERS ?= tt slow_cold slow_hot fast_cold
.PHONY: model-records model-tone model-plots
model-records: deps merged
	@status=0; for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model_params --corner $$corner --out build/model/$$corner || status=1; \
		$(PYTHON) -m dabtrim.records model $$corner build/model_records || status=1; \
	done; exit $$status

# the transistor tone at tt (about a quarter of an hour) beside the model on the same stream
model-tone: deps streams merged
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/model_records/tone
	$(SIGNOFF) sim $(CONFIG) model_params --corner tt --out build/model/tt
	$(PYTHON) -m dabtrim.records tone build/model_records/tone build/model_records

model-plots: deps
	$(PYTHON) -m dabtrim.records plot build/model_records doc
	$(PYTHON) -m dabtrim.records doc build/model_records doc/model_records.rst

# model parameters from the block simulations at the four locked corners, in build/model/CORNER/params.txt
.PHONY: model-params
model-params: deps merged
	@for corner in $(MODEL_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model_params --corner $$corner --out build/model/$$corner || exit 1; \
		cp build/model/$$corner/spec/model_params/$$corner/params.txt build/model/$$corner/params.txt || exit 1; \
	done
