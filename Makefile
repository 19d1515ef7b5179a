# wakrect: make targets.
#   make                         the main bench (harvest) at the typical corner, its figures
#   make test                    what CI runs: the pytest tests, then `signoff run` on every
#                                configuration in signoff/, then the pending list
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner, while designing
#   make venv                    the Python packages of requirements.txt into build/venv
#   make layout                  build/layout/*.gds from the Magic scripts in layout/
#   make records                 the recorded runs outside CI (the review table): harvest with its
#                                preset moved by +/-100 mV at tt; startup at ss_cold from 4.5 Vpp
# The trim bench and the tests need numpy, scipy and pytest: build/venv (made by `make venv` or
# .ci/run) comes first on PATH when it exists.

CONFIG  := signoff/wakrect.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= harvest
CORNER  ?= tt
PYTHON  ?= python3
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all harvest sim test pytest signoff pending clean venv records layout

all: harvest

harvest:
	signoff sim $(CONFIG) harvest --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, even when one before it failed; the status is kept.
signoff:
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=$$?; done; exit $$rc

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test:
	@rc=0; $(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; exit $$rc

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

# Magic does not fail on a script error, so the rule checks that the GDS was written.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

venv:
	python3 -m venv build/venv && build/venv/bin/pip install -q -r requirements.txt

clean:
	rm -rf build

records:
	signoff sim $(CONFIG) harvest --corner tt --at dv0=0.1,-0.1
	signoff sim $(CONFIG) startup --corner ss_cold --at vpp=4.5
