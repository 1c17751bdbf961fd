# arihold make targets

PYTHON ?= python3
CORNER ?= tt_025C_1v80
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all loop standby leak noise layout logic test check plots

all: check

loop:
	signoff sim signoff/arihold.toml loop --corner $(CORNER)

standby leak noise layout logic:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

test:
	$(PYTHON) -m pytest -v tests

plots:
	$(PYTHON) doc/plots/lock_transient.py

check: test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending
