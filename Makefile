PYTHON ?= python3
CONFIG := signoff/carvest.toml
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ff_rc_high,ss_rc_low
CROSSING_BENCHES := reframp startup storage loop quiescent headroom sense
JOBS ?= 8
SENSE_POWERS := -20,-18,-16,-14,-12,-10,-6,-2,3
# --schematic here simulates the drawn cells' schematics
SWEEP_FLAGS ?=

.PHONY: setup build test typical signoff fit plots layout-plots clean layout crossings mismatch ook sweep-sense

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

build: build/carvest.osdi
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }

build/carvest.osdi: model/carvest.va
	@command -v openvaf >/dev/null || { echo "openvaf is missing"; exit 1; }
	mkdir -p build
	openvaf $< -o $@

test: build/carvest.osdi
	$(PYTHON) -m pytest -q tests

typical: build layout
	signoff sim $(CONFIG) sense --corner tt

signoff: build layout
	signoff run $(CONFIG)

fit: build
	$(PYTHON) -m carvest.fit --out doc

layout: $(foreach cell,multiplier limiter reference amplifier follower divider comparator,build/gds/$(cell).gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# sweeps outside CI; a row that misses is recorded, so the simulator's exit status is not the end
crossings: build layout
	-signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings > build/crossings.log 2>&1
	$(PYTHON) -m carvest.sweeps crossings build/crossings doc/crossings.md

mismatch: build layout
	-signoff sim $(CONFIG) startup --corner tt --samples 30 -j $(JOBS) --out build/mismatch/startup-tt > build/mismatch-startup-tt.log 2>&1
	-signoff sim $(CONFIG) startup --corner ss_cold,ff_hot --samples 10 -j $(JOBS) --out build/mismatch/startup-corners > build/mismatch-startup-corners.log 2>&1
	-signoff sim $(CONFIG) rail --corner tt --samples 30 -j $(JOBS) --out build/mismatch/rail-tt > build/mismatch-rail-tt.log 2>&1
	-signoff sim $(CONFIG) rail --corner ss_cold,ff_hot --samples 10 -j $(JOBS) --out build/mismatch/rail-corners > build/mismatch-rail-corners.log 2>&1
	$(PYTHON) -m carvest.sweeps mismatch build/mismatch doc/mismatch.md tt=30,ss_cold=10,ff_hot=10

ook: build layout
	-signoff sim signoff/carvest.toml model --corner tt --out build/ook-model > build/ook-model.log 2>&1
	-signoff sim sweeps/ook.toml ook --corner tt --out build/ook > build/ook.log 2>&1
	$(PYTHON) -m carvest.ook record build/ook build/ook-model doc/ook.md

sweep-sense: build layout
	-signoff sim $(CONFIG) sense --corner tt --at pin_dbm=$(SENSE_POWERS) --at iload=2e-6 $(SWEEP_FLAGS) -j $(JOBS) --out build/sweep-sense > build/sweep-sense.log 2>&1
	$(PYTHON) -m carvest.sweeps sense build/sweep-sense doc/sense-sweep.md $(SENSE_POWERS)

clean:
	rm -rf build spec .pytest_cache

plots:
	$(PYTHON) -m carvest.plots

# layout pictures of the drawn blocks
layout-plots: layout
	for cell in multiplier reference amplifier follower divider comparator; do \
		$(PYTHON) -m carvest.plots layout build/gds/$$cell.gds || exit 1; done
	$(PYTHON) layout/limiter.py doc/limiter_layout.png
