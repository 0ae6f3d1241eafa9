# Our own measurement of LU.b and the wide-metal spacing rules on the drawn integrators

RULE_CELLS := $(LAYOUTS)

.PHONY: rules

# Both cells are judged before the target fails, so one run lists every broken rule.
rules: venv
	@status=0; for cell in $(RULE_CELLS); do \
	  $(PYTHON) analysis/kit_rules.py --top $$cell build/layout/$$cell.gds || status=1; \
	done; exit $$status
