# ==============================================================================
# Makefile                          build and check the blueprint-gates library
# ==============================================================================

PYTHON   ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
KIT      ?= $(PDK_ROOT)/ihp-sg13g2
STAGE    ?= central
STAGES   := central sequential library
CENTRAL  := th22_x1 th23_x1 th34w2_x1 aoi222_x1
SEQUENCE := th22r_x1 th22s_x1 th33_x1 th24comp_x1
LIBRARY_CELLS := oai222_x1 nand5_x1 nor5_x1 th22_x2
CELLS    ?= $(CENTRAL) $(SEQUENCE) $(LIBRARY_CELLS)
# stage 2 cells whose override pin forces Y, for the override bench
OVERRIDE := th22r_x1 th22s_x1
OUT      ?= build
JOBS     ?= $(shell nproc)

RULES    := tech/sg13g2_rules.json
TEMPLATE := tech/row_template.json
CORNERS  := typ_1p20V_25C slow_1p08V_125C
LIBRARY  := blueprint_gates
TYPICAL  := $(OUT)/lib/$(LIBRARY)_typ_1p20V_25C.lib

.PHONY: all rules template cells cells-central extract liberty verilog views benches bench generic ring study block raised survey check test signoff stages clean

all: verilog

# --- technology tables --------------------------------------------------------

rules:
	$(PYTHON) -m cellsynth.rules --kit $(KIT) --out $(RULES)

template:
	$(PYTHON) -m cellsynth.template --kit $(KIT) --out $(TEMPLATE)

# --- cells --------------------------------------------------------------------

# One synthesiser process a cell, JOBS at a time; any failure fails the target.
cells:
	printf '%s\n' $(CELLS) | xargs -P $(JOBS) -I{} \
	    $(PYTHON) -m cellsynth build --rules $(RULES) --template $(TEMPLATE) --out $(OUT) {}

# The rule-spacing fault and the raised run rebuild the central cells only, so
# their cost does not grow with the library.
cells-central:
	$(MAKE) --no-print-directory cells CELLS="$(CENTRAL)"

# The last stage's configuration names every cell.
extract: cells
	signoff extract signoff/gates.toml -D stage=$(lastword $(STAGES)) $(CELLS)

# Every corpus netlist built, one folder each, the library cells' reports read
# from the library build (make cells, run first by make), and the corpus gates
# through signoff drc, lvs and abutment; fails when the table or the sign-off
# configuration differs from the committed one (time aside), or a miss or a
# failing sign-off item has no pending row.
survey:
	$(PYTHON) -m cellsynth.survey --corpus tests/cases/corpus/corpus.txt --library cells --jobs $(JOBS) \
	    --rules $(RULES) --template $(TEMPLATE) --out $(OUT)/survey --table doc/survey.md --pending signoff/pending \
	    --signoff signoff/survey.toml --limits signoff/gates.limits.toml --built $(OUT)

# --- models -------------------------------------------------------------------

# A stage run judges exactly the cells of its own list, so each stage also gets
# a copy of the libraries cut down to those cells, in $(OUT)/lib/STAGE/.
liberty: extract
	for corner in $(CORNERS); do \
	    $(PYTHON) -m cellchar.characterise --corner $$corner --jobs $(JOBS) \
	        --netlists $(OUT)/extracted --lef $(OUT)/lef --out $(OUT)/lib --work $(OUT)/char $(CELLS) || exit 1; \
	done
	for stage in $(STAGES); do \
	    $(PYTHON) -m cellchar.liberty --stage $$stage --out $(OUT)/lib/$$stage \
	        $(foreach corner,$(CORNERS),$(OUT)/lib/$(LIBRARY)_$(corner).lib) || exit 1; \
	done

verilog: liberty
	$(PYTHON) -m cellchar.verilog --lib $(TYPICAL) --out $(OUT)/verilog $(CELLS)

# Views are always built into build/ and only copied here, so that sign-off
# compares the committed files with a fresh build.
views:
	mkdir -p lef lib verilog
	cp $(foreach cell,$(CELLS),$(OUT)/lef/$(cell).lef) lef/
	cp $(foreach corner,$(CORNERS),$(OUT)/lib/$(LIBRARY)_$(corner).lib) lib/
	cp $(foreach cell,$(CELLS),$(OUT)/verilog/$(cell).v) verilog/

# --- benches ------------------------------------------------------------------

# A stage run simulates only the cells of its own configuration, so each stage
# has a hold bench of the cells it names; the override bench is the sequential
# stage's.
benches:
	for stage in $(STAGES); do \
	    $(PYTHON) -m cellchar.hysteresis --stage $$stage --out benches/hysteresis_$$stage.sp || exit 1; \
	done
	$(PYTHON) -m cellchar.override deck --out benches/override.sp $(OVERRIDE)

# Characterisation and routed-block time on two cores, written into doc/budget.md;
# the block timed is the last stage's, the register ring with every cell.
BENCH_STAGE := $(lastword $(STAGES))

bench: extract
	taskset -c 0,1 $(PYTHON) -m cellchar.budget --cells "$(CELLS)" --jobs 2 --out $(OUT)/bench \
	    --command "make bench" --block "$(MAKE) --no-print-directory block PYTHON=$(PYTHON) STAGE=$(BENCH_STAGE)" \
	    --block-name "$(BENCH_STAGE) stage"

# --- circuits -----------------------------------------------------------------

# Generic gates and their techmap, written from the function table and
# committed; make generic writes them again.
generic:
	$(PYTHON) -m cellchar.generic --out circuits/ncl_generic.v --techmap studies/techmap_cells.v

# The register ring's testbench on the generic ring, then on the ring mapped
# by Yosys, with the cells' models and the kit's Verilog; the mapped run must
# count the generic run's DATA wavefronts.  It reads the built Liberty and
# models and rebuilds neither, so make builds them first.
CIRCUITS := $(OUT)/circuits
RING     := $(CIRCUITS)/register_ring_mapped.v
COUNTS   := $(CIRCUITS)/counts.json

ring:
	$(PYTHON) -m cellchar.circuits sim --kind generic --dut register_ring --bench circuits/register_ring_tb.v \
	    --work $(CIRCUITS)/ring_generic --counts $(COUNTS) circuits/register_ring.v circuits/ncl_generic.v
	$(PYTHON) -m cellchar.circuits map --top register_ring --liberty $(TYPICAL) --out $(RING) circuits/register_ring.v
	$(PYTHON) -m cellchar.circuits sim --kind mapped --dut register_ring --bench circuits/register_ring_tb.v \
	    --models $(OUT)/verilog --work $(CIRCUITS)/ring_mapped --counts $(COUNTS) $(RING)

# Three NCL circuits mapped with the library and with the kit's cells alone,
# each run in Icarus, with Yosys area and OpenSTA worst arc at both corners;
# fails when studies/results.md differs from the table of this run, or an
# area miss and the pending list disagree.  It reads the built Liberty and
# models, so make builds them first.
study:
	$(PYTHON) -m cellchar.study --lib-folder $(OUT)/lib --models $(OUT)/verilog --work $(OUT)/study \
	    --table studies/results.md --pending signoff/pending

# --- routed block -------------------------------------------------------------

# The stage's block, generated from its cell list and run through ORFS on the
# ihp-sg13g2 platform; its final database and GDS are copied to where the
# stage configuration's [routed] table looks, once block/kept.py has found
# every generated instance in the flow's final netlist.  The flow is a make of
# its own, so this make's command-line variables are kept out of it.
# The first stage's block is the pipeline; every later stage's is the mapped
# register ring, whose routed netlist runs the ring testbench once more.
PIPELINE  := central
RINGED    := $(filter-out $(PIPELINE),$(STAGE))
DESIGN    := $(if $(RINGED),ring,block)_$(STAGE)
BLOCK_DIR := build/block/$(STAGE)
BLOCK_RUN := $(BLOCK_DIR)/orfs/results/ihp-sg13g2/$(DESIGN)/base

block: $(if $(RINGED),ring)
	rm -rf $(BLOCK_DIR)
	$(PYTHON) block/generate.py --stage $(STAGE) --views $(OUT) --out $(BLOCK_DIR) \
	    $(if $(RINGED),--ring $(RING))
	env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_DIR))/config.mk \
	    WORK_HOME=$(abspath $(BLOCK_DIR))/orfs > $(BLOCK_DIR)/flow.log 2>&1 \
	    || { tail -n 40 $(BLOCK_DIR)/flow.log; echo "block: the flow failed, log in $(BLOCK_DIR)/flow.log"; exit 1; }
	$(PYTHON) block/kept.py $(BLOCK_DIR)/$(DESIGN).v $(BLOCK_RUN)/6_final.v
	$(if $(RINGED),$(PYTHON) -m cellchar.circuits sim --kind routed --dut $(DESIGN) \
	    --bench circuits/register_ring_tb.v --models $(OUT)/verilog --work $(CIRCUITS)/ring_routed_$(STAGE) \
	    --counts $(COUNTS) $(BLOCK_RUN)/6_final.v)
	cp $(BLOCK_RUN)/6_final.odb $(BLOCK_DIR)/$(DESIGN).odb
	cp $(BLOCK_RUN)/6_final.gds $(BLOCK_DIR)/$(DESIGN).gds
	@echo "block: $(BLOCK_DIR)/$(DESIGN).odb and $(DESIGN).gds"

# --- raised spacing -----------------------------------------------------------

# The central cells built from a rule table with Cnt.f raised by 0.1 um, signed
# off for drc, abutment and lvs, and judged against the normal build: every cell
# clean, none narrower and at least one wider.
RAISED := build/raised

raised:
	$(PYTHON) -m cellsynth.raised table --rules $(RULES) --rule Cnt.f --step 0.1 --out $(RAISED)/sg13g2_rules.json
	printf '%s\n' $(CENTRAL) | xargs -P $(JOBS) -I{} \
	    $(PYTHON) -m cellsynth build --rules $(RAISED)/sg13g2_rules.json --template $(TEMPLATE) --out $(RAISED) {}
	signoff run signoff/raised.toml -D stage=central --only drc,abutment,lvs
	$(PYTHON) -m cellsynth.raised judge --report build/signoff/raised-central/report.json --normal $(OUT)/gds \
	    --raised $(RAISED)/gds $(CENTRAL)

# --- checks -------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gates.toml -D stage=$(STAGE)

# Stages in order, each with its own block; the first that fails stops the
# check.  Each stage prints its block and sign-off times for doc/budget.md.
check: test
	start=$$(date +%s); $(MAKE) --no-print-directory study PYTHON=$(PYTHON) || exit 1; \
	    echo "check: study $$(($$(date +%s) - start)) s"
	for stage in $(STAGES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory block PYTHON=$(PYTHON) STAGE=$$stage || exit 1; \
	    routed=$$(date +%s); \
	    $(MAKE) --no-print-directory signoff STAGE=$$stage || exit 1; \
	    echo "check: stage $$stage, block $$((routed - start)) s, sign-off $$(($$(date +%s) - routed)) s"; \
	done

# the stage list, for CI's verdict
stages:
	@echo $(STAGES)

clean:
	rm -rf $(OUT)/gds $(OUT)/lef $(OUT)/devices $(OUT)/reports $(OUT)/extracted $(OUT)/char $(OUT)/lib $(OUT)/verilog \
	    build/block
