# wakrect: make targets.
#   make                         the main bench (harvest) at the typical corner, its figures
#   make test                    what CI runs: the pytest tests, then `signoff run` on every
#                                configuration in signoff/, then the pending list
#   make sim BENCH=loop CORNER=ss_cold   one bench at one corner, while designing
# Python must have numpy, scipy and pytest (.ci/run makes a venv with requirements.txt).

CONFIG  := signoff/wakrect.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= harvest
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all harvest sim test pytest signoff pending clean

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

clean:
	rm -rf build
