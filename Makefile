# gamut-rail build and test entry points

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gamut_rail.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# At most four simulations at once, here and in the records: on the eight-core machine the function
# bench at tt took 293 CPU-seconds alone, 281 to 299 four at once and about 475 eight at once
# (doc/simulation.md), so eight at once cost about 1.6 times the CPU for little more throughput.
JOBS ?= $(shell n=$$(nproc); if [ $$n -gt 4 ]; then echo 4; else echo $$n; fi)

include cosim/cosim.mk

.PHONY: all sim test signoff gmid picks crossings light-rise model-corners logic flow clean

all: cosim

# whole core at typical, figures printed
sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# unit tests, then every configuration in signoff/, whole.
test: cosim layout
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS); done

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid --summary doc/gmid_tables.md

# logic's pick against the steady bench's pick, Vin 0.6, 0.8 and 1.0 V at tt, ss_cold and ff_hot
picks: cosim layout
	$(PYTHON) tools/compare_picks.py --out doc/calibration_picks.md

# records outside CI: each block's shortest bench at the crossings of the ranges, and the light rise
comma := ,
CROSSINGS := ss_hot,ff_cold_low,ff_hot_low,ss_passives_fast,ff_passives_slow
crossings: cosim layout
	$(SIGNOFF) sim tools/records.toml clock --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/clock
	$(SIGNOFF) sim tools/records.toml comparator --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/comparator
	$(SIGNOFF) sim tools/records.toml switch --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/switch
	$(SIGNOFF) sim tools/records.toml nonoverlap --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/nonoverlap
	$(SIGNOFF) sim tools/records.toml function --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/function

# the model's parameters at each corner, from its own block benches, for the logic bench
MODEL_CORNERS := tt ss_cold ff_hot
model-corners: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 3 --out build/model_corners
	for corner in $(MODEL_CORNERS); do cp build/model_corners/spec/model/$$corner/parameters.toml model/corners/$$corner.toml; done

# the calibration logic's cocotb bench and reset test, and its OpenROAD flow
logic:
	$(PYTHON) tests/logic/run.py

flow:
	$(PYTHON) flow/run_flow.py

light-rise: cosim layout
	$(SIGNOFF) sim tools/records.toml light_rise --corner tt --at vin=0.65 --out build/light_rise

clean:
	rm -rf build

# power stage drawn from its netlist, into build/gds
.PHONY: layout
layout:
	$(PYTHON) layout/power_stage.py
