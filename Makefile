PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff clean

# Mp alone at every droop point; the whole-circuit bench is not built yet
sim:
	signoff sim signoff/olosh.toml switch_leakage

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest \
		|| $(PYTHON) -m pip install --quiet --no-cache-dir --break-system-packages pytest
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec .pytest_cache
