PYTHON ?= python3
CONFIG := signoff/carvest.toml

.PHONY: setup build test typical signoff fit plots clean layout

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

build:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT has no sky130A"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

typical: build
	signoff sim $(CONFIG) sense --corner tt

signoff: build
	signoff run $(CONFIG)

fit: build
	$(PYTHON) -m carvest.fit --out doc

layout: build/gds/multiplier.gds build/gds/limiter.gds

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

clean:
	rm -rf build spec .pytest_cache

plots:
	$(PYTHON) -m carvest.plots
