# saimp

CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: sim trim test unit signoff plots cases clean

# Python packages the measurement code imports
build/.packages: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# trim and one acquisition at one corner
sim: build/.packages
	$(SIGNOFF) sim signoff/saimp.toml channel --corner $(CORNER) --samples 0

# production trim alone
trim: build/.packages
	SAIMP_TRIM_ONLY=1 $(SIGNOFF) sim signoff/saimp.toml channel --corner $(CORNER) --samples 0

# unit tests, then every configuration whole
test: unit signoff

unit: build/.packages
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# plot of the last make sim at CORNER
plots: build/.packages
	$(PYTHON) doc/plot_channel.py --corner $(CORNER)

# regenerate the measurement test cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build spec
