# dabtrim: streams, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dabtrim.toml
STREAMS := build/streams/dc.inc build/streams/power.inc build/streams/fullscale.inc build/streams/tone.inc

.PHONY: all deps streams tone test unit signoff bench clean

all: streams

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

streams: $(STREAMS)

$(STREAMS) &: dabtrim/fullloop.py dabtrim/stream.py
	$(PYTHON) -m dabtrim.fullloop streams build/streams

# main job: the 5 kHz tone through the whole macro at the typical corner
tone: deps streams
	$(SIGNOFF) sim $(CONFIG) tone --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: streams
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

# one bench at one corner while designing: make bench BENCH=dc CORNER=tt
BENCH ?= dc
CORNER ?= tt
bench: streams
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# shortest benches at the crossing corners, outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings: deps streams
	$(PYTHON) -m dabtrim.crossings run benches/crossings.toml build/crossings --signoff $(SIGNOFF) --jobs 2
	$(PYTHON) -m dabtrim.crossings doc build/crossings/results.json doc/crossings.rst
