# ==============================================================================
# Makefile                          build and check the blueprint-gates library
# ==============================================================================

PYTHON   ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
KIT      ?= $(PDK_ROOT)/ihp-sg13g2
STAGE    ?= central
CELLS    ?= th22_x1
OUT      ?= build

RULES    := tech/sg13g2_rules.json
TEMPLATE := tech/row_template.json

.PHONY: all rules template cells check test signoff clean

all: cells

# --- technology tables --------------------------------------------------------

rules:
	$(PYTHON) -m cellsynth.rules --kit $(KIT) --out $(RULES)

template:
	$(PYTHON) -m cellsynth.template --kit $(KIT) --out $(TEMPLATE)

# --- cells --------------------------------------------------------------------

cells:
	$(PYTHON) -m cellsynth build --rules $(RULES) --template $(TEMPLATE) --out $(OUT) $(CELLS)

# --- checks -------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gates.toml -D stage=$(STAGE)

check: test signoff

clean:
	rm -rf $(OUT)/gds $(OUT)/lef $(OUT)/devices $(OUT)/reports
