PYTHON ?= python3
W ?= weights/ref.toml
CORNER ?= typical
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim test ci pytest signoff pending layout crossings model-params tester model-check rate-sweep

all: netlist

netlist:
	$(PYTHON) netlist/write_matrix.py $(W) build/netlist/matrix.spice

sim: netlist layout
	signoff sim signoff/nensign.toml macro --corner $(CORNER) --out build/signoff/sim-$(CORNER)

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest layout
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=$$?; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

ci: test

# each block's shortest bench at the corner crossings, outside CI; one log a run in build/crossings
CROSSINGS := slow_cold ff_hot_low ss_bcs_hot ff_wcs_cold
CROSSING_BENCHES := decision switch droop kickback stress
crossings: netlist layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$corner $$bench"; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$1 --corner $$0 -j 1 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "== $$0 $$1"; cat build/crossings/$$0-$$1.log'
	@signoff sim benches/crossings.toml trip --corner slow_cold --at flag=1 -j 1 --out build/crossings/slow_cold-trip | tee build/crossings/slow_cold-trip.log

layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/core.py build/layout/core.gds

model-params tester model-check rate-sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1
