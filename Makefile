PYTHON ?= python3
W ?= weights/ref.toml
CORNER ?= typical
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim test ci pytest signoff pending layout crossings model-params model-check controller flow tester rate-sweep reference-sweep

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

# the model and controller benches run on the parameters of this step, so its block simulations run once
test: pytest layout model-params
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=$$?; done; \
	echo "== core-seconds"; $(PYTHON) doc/ci_time.py build/model/sim-$(CORNER) $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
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

# The model bench's parameter stage writes no threshold, so signoff sim reports model_agreement as
# not measured and exits 1. The bench writes the include only after every parameter run has passed,
# so the include's presence is what decides. The model row of signoff run then reads this include.
model-params: netlist layout
	rm -rf build/model/sim-$(CORNER) build/model/params_$(CORNER).svh
	-MODEL_STAGE=params MODEL_JOBS=$(JOBS) signoff sim signoff/nensign.toml model --corner $(CORNER) -j 1 --out build/model/sim-$(CORNER)
	@test -f build/model/sim-$(CORNER)/spec/model/$(CORNER)/params_$(CORNER).svh || \
	  { echo "make $@: the model bench wrote no parameters; see build/model/sim-$(CORNER)/spec/model/$(CORNER)" >&2; exit 1; }
	cp build/model/sim-$(CORNER)/spec/model/$(CORNER)/params_$(CORNER).svh build/model/params_$(CORNER).svh
	$(PYTHON) model/write_weights.py $(W) build/model/weights.svh

model-check:
	$(PYTHON) model/check.py --corner $(CORNER) --weights $(W)
	$(PYTHON) model/plot_error_rate.py build/model/flag_error_rate_$(CORNER).csv doc/flag_error_rate.png

controller:
	sh tb/run.sh
	sh tb/scan.sh build/controller

flow:
	sh flow/run.sh

# counts of the controller around the real-number model at typical, rising and falling TVT;
# tb/scan.sh needs the model's parameters from make model-params CORNER=typical
tester:
	sh tb/scan.sh build/tb
	$(PYTHON) -m tester build/tb/scan_rising.txt build/tb/scan_falling.txt

# the macro at 150 to 300 MS/s, outside CI, two runs at a time
rate-sweep: netlist layout
	$(PYTHON) benches/macro_sweep.py rate --jobs 2
	$(PYTHON) doc/sweep_plots.py rate

# the macro with VCM or VRST through a larger source resistance, outside CI, two runs at a time
reference-sweep: netlist layout
	$(PYTHON) benches/macro_sweep.py reference --jobs 2
	$(PYTHON) doc/sweep_plots.py reference
