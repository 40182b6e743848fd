PYTHON ?= python3
W ?= weights/ref.toml
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim test ci pytest signoff pending layout model-params tester model-check rate-sweep

all: netlist

netlist:
	$(PYTHON) netlist/write_matrix.py $(W) build/netlist/matrix.spice

sim: netlist
	signoff sim signoff/nensign.toml macro --corner $(CORNER) --out build/signoff/sim-$(CORNER)

pytest: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit $$?; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=$$?; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

ci: test

layout model-params tester model-check rate-sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1
