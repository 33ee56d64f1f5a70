# Jorwen build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup demo unit signoff pending test clean

setup:
	$(PYTHON) -m pip install --quiet numpy pytest

demo: setup
	$(PYTHON) -m jorwen.demo

unit: setup
	$(PYTHON) -m pytest -q tests

# Run every configuration whole, then list what is still open.
signoff: setup
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
