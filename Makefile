# ==============================================================================
# Makefile : build, views and tests of the CML library
# ==============================================================================
PYTHON   ?= python3
VENV     := .venv
BIN      := $(VENV)/bin
CONFIG   := signoff/tailcheck.toml
CELLS    := cml_buf_1 cml_dlat_1 cml_ibias_4 cml_tap
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# characterisation and pytest workers, one a core
WORKERS  ?= $(shell nproc)

STEPS    := install all extract qa qa_stdcell kitlvs block qa_block char models signoff pytest
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
LIBS     := build/lib/cml_tt.lib build/lib/cml_ss.lib
MODELS   := $(CELLS:%=build/verilog/%.v)

.PHONY: all install gds lef extract driver char models views block block_scale qa cell qa_cell qa_stdcell qa_block qa_netlist kitlvs \
        pytest signoff test clean

all: gds lef

# ------------------------------------------------------------------------------
# everything CI runs, each step timed
# ------------------------------------------------------------------------------
test:
	@for step in $(STEPS); do \
	    start=$$(date +%s.%N); \
	    $(MAKE) --no-print-directory $$step || { echo "step $$step: FAILED"; exit 1; }; \
	    echo "step $$step: $$(awk "BEGIN { printf \"%.1f\", $$(date +%s.%N) - $$start }") s"; \
	done

# ------------------------------------------------------------------------------
# install
# ------------------------------------------------------------------------------
install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# layout and views
# ------------------------------------------------------------------------------
gds: install
	$(BIN)/tailcheck draw --out build/gds $(CELLS)

lef: gds
	$(BIN)/tailcheck lef --out build/lef $(GDS)

extract: gds
	signoff extract $(CONFIG) $(CELLS)

# the characterisation's input edge, signoff/driver.toml, from the chain of
# eleven cml_buf_1; exits 1 when the output share differs from edges.OUTPUT_AT
driver: extract
	$(BIN)/python -m tailcheck.char.driver

# one ngspice run a worker, one thread a run
char: lef extract
	$(BIN)/tailcheck char --workers $(WORKERS) --tables build/tables --lib build/lib --lef build/lef

models: install
	$(BIN)/tailcheck verilog --lib build/lib/cml_tt.lib --out build/verilog $(CELLS)

views: lef char models
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# ------------------------------------------------------------------------------
# block: any netlist of the library's cells placed and routed on the committed
# LEF into build/block/DESIGN, merged onto the built GDS; its differential pairs
# from OpenRCX on the routed ODB, reported and not checked
# ------------------------------------------------------------------------------
NETLIST  ?= block/cml_block.v
DESIGN   ?= $(basename $(notdir $(NETLIST)))
ROWS     ?=
BLOCK    := $(BIN)/python -m tailcheck.block --netlist $(NETLIST) --design $(DESIGN)
SCALE    := block/cml_scale32.v

block: gds
	$(BLOCK) route --threads $(WORKERS) $(if $(ROWS),--rows $(ROWS))
	$(BLOCK) merge
	$(BLOCK) check
	$(BLOCK) pairs

# the 32-pair scale case, its routed check in a configuration of its own; not in CI
block_scale: gds
	$(MAKE) --no-print-directory block NETLIST=$(SCALE)
	signoff run signoff/scale.toml --only routed

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
qa: gds
	$(BIN)/tailcheck qa --run_dir build/qa $(GDS)

# one cell, for the faults and their twins; python -m reads the patched copy
cell:
	$(BIN)/python -m tailcheck.cli draw --out build/gds $(CELL)

qa_cell:
	$(BIN)/python -m tailcheck.cli qa --run_dir build/qa/$(CELL) --cell $(CELL) build/gds/$(CELL).gds

qa_stdcell: install
	$(BIN)/tailcheck qa --run_dir build/qa/sg13g2_stdcell --any --bias_table cells/sg13g2_stdcell.toml $(STDCELL)

# the routed block's GDS from make block, then its netlist for the block form of R2
qa_block: qa_netlist
	$(BIN)/tailcheck qa --run_dir build/qa/$(DESIGN) build/block/$(DESIGN)/$(DESIGN).gds

qa_netlist: install
	$(BIN)/python -m tailcheck.cli qa --run_dir build/qa/netlist --netlist $(NETLIST)

kitlvs: gds
	$(BIN)/python -m tailcheck.kitlvs --pending signoff/pending $(CELLS)

# after make block and make signoff: the divider test reads the sign-off's bisection;
# the chain tests share one worker
pytest: all extract
	$(BIN)/pytest -q -n $(WORKERS) --dist loadgroup

# after make block, whose GDS the routed check reads
signoff: all extract
	signoff run $(CONFIG)

clean:
	rm -rf build
