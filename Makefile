VENV = build/venv
PYTHON ?= $(VENV)/bin/python
INSTALLED = $(VENV)/installed
CENTRAL = portage_ebufn_8 portage_inv_4 portage_mux2_4 portage_tap_1 portage_tiehi_1 portage_tielo_1
CELLS ?= $(CENTRAL)
export PDK_ROOT ?= /opt/pdk

# CELLS= on the command line would otherwise build or check nothing and still exit 0
need_cells = $(if $(strip $(CELLS)),,$(error CELLS names no cell; name one or more, or leave it unset for the central cells))

# every view that the sign-off reads; a failed build removes those of the cells it was given
SIGNOFF_VIEWS = $(foreach cell,$(CENTRAL),build/gds/$(cell).gds build/lef/$(cell).lef build/verilog/$(cell).v) \
	build/lef/portage_tall.lef build/lib/portage_central_tt_025C_1v80.lib build/lib/portage_central_ss_100C_1v60.lib \
	$(BLOCK_ODB) $(BLOCK_GDS)
need = @missing=""; for view in $(1); do [ -f $$view ] || missing="$$missing $$view"; done; \
	if [ -n "$$missing" ]; then echo "views missing, so the last build failed or did not run (make all):$$missing" >&2; exit 1; fi
need_views = $(call need,$(SIGNOFF_VIEWS))
# the tap has no devices, so it has no netlist to characterise
CHAR_CELLS = $(filter-out portage_tap_1,$(CENTRAL))

# the central block, placed and routed with the central cells alone
export FLOW_HOME ?= /opt/orfs/flow
BLOCK = portage_bussel16_central
BLOCK_DIR = build/block
BLOCK_GDS = $(BLOCK_DIR)/$(BLOCK).gds
BLOCK_ODB = $(BLOCK_DIR)/$(BLOCK).odb
TECH_LEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
CELL_LEFS = build/lef/portage_tall.lef $(foreach cell,$(CENTRAL),build/lef/$(cell).lef)
# everything that a run of the block writes, removed before the next run starts so that no report outlives its ODB
BLOCK_OUTPUTS = $(BLOCK_GDS) $(BLOCK_ODB) $(addprefix $(BLOCK_DIR)/,$(BLOCK).def $(BLOCK).v $(BLOCK).routed.v \
	$(BLOCK).spef template.tcl flow.log report.log report.txt timing_tt.rpt timing_ss.rpt electrical.rpt route_drc.rpt)
BLOCK_WORK = $(addprefix $(BLOCK_DIR)/,functest functest_routed merge)
THREADS ?= $(shell nproc)

# the views that each step writes
SITE_LEF = build/lef/portage_tall.lef
LAYOUT = $(foreach cell,$(CENTRAL),build/gds/$(cell).gds build/lef/$(cell).lef)
EXTRACTED = $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)
LIBERTY = build/lib/portage_central_tt_025C_1v80.lib build/lib/portage_central_ss_100C_1v60.lib
VERILOG = $(foreach cell,$(CENTRAL),build/verilog/$(cell).v)
extract_cells = for cell in $(CHAR_CELLS); do signoff extract signoff/central.toml $$cell || exit 1; done

# the steps that this make takes, every one for all and views; a step waits for those whose views it reads when
# they are among them, and otherwise reads the views already built
STEPS = site layout lib verilog block
RUNNING = $(if $(filter all views,$(or $(MAKECMDGOALS),all)),$(STEPS),$(filter $(STEPS) extract,$(MAKECMDGOALS)))
running = $(filter $(1),$(RUNNING))
# before any step starts, every view that a step of this make writes is removed, so that a failed run leaves no
# view of an earlier one where it would have written its own
views_site = $(SITE_LEF)
views_extract = $(EXTRACTED)
views_lib = $(EXTRACTED) $(LIBERTY)
views_verilog = $(foreach cell,$(CELLS),build/verilog/$(cell).v)
views_block = $(BLOCK_OUTPUTS)
REPLACED = $(sort $(foreach step,$(RUNNING),$(views_$(step))))

.PHONY: all layout extract lib verilog site block replaced roundtrip check test signoff views clean

all: site layout lib verilog block

$(INSTALLED): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

replaced:
	$(if $(REPLACED),@rm -f $(REPLACED))

site: replaced | $(INSTALLED)
	$(PYTHON) -m portage.build site

layout: replaced | $(INSTALLED)
	$(need_cells)
	$(PYTHON) -m portage.build layout --cells $(CELLS)

# netlists with parasitics, the ones that the sign-off simulates, for the characteriser
extract: replaced $(call running,layout)
	$(call need,$(filter build/gds/%,$(LAYOUT)))
	@$(extract_cells)

# Liberty at the specification's corners; no file is written while any table point fails
lib: replaced $(call running,layout) | $(INSTALLED)
	$(call need,$(LAYOUT))
	@$(extract_cells)
	$(PYTHON) -m portage.char --cells $(CENTRAL) --library portage_central --out build/lib

verilog: replaced $(call running,lib) | $(INSTALLED)
	$(need_cells)
	$(PYTHON) -m portage.build verilog --cells $(CELLS)

# netlist and its function test, then place and route, the function test again on the routed netlist, figures,
# the electrical limits and the merged GDS; a failed step leaves no ODB or GDS
block: replaced $(call running,site layout lib verilog) | $(INSTALLED)
	rm -rf $(BLOCK_WORK)
	$(call need,$(SITE_LEF) $(LAYOUT) $(LIBERTY) $(VERILOG))
	$(PYTHON) -m portage.block --lanes block/$(BLOCK).lanes.toml --out $(BLOCK_DIR)/$(BLOCK).v
	$(PYTHON) -m portage.functest --netlist $(BLOCK_DIR)/$(BLOCK).v --top $(BLOCK) --work $(BLOCK_DIR)/functest \
	  --models $(foreach cell,$(CENTRAL),build/verilog/$(cell).v)
	$(PYTHON) -m portage.flowvars --out $(BLOCK_DIR)/template.tcl
	BLOCK=$(BLOCK) NETLIST=$(BLOCK_DIR)/$(BLOCK).v SDC=block/$(BLOCK).sdc \
	  LIBERTY=build/lib/portage_central_tt_025C_1v80.lib TECH_LEF=$(TECH_LEF) TRACKS=$(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl \
	  CELL_LEFS="$(CELL_LEFS)" \
	  SETTINGS=$(BLOCK_DIR)/template.tcl OUT=$(BLOCK_DIR) THREADS=$(THREADS) \
	  openroad -no_init -no_splash -exit block/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 \
	  || { grep '^flow:' $(BLOCK_DIR)/flow.log | tail -1; rm -f $(BLOCK_ODB); exit 1; }
	$(PYTHON) -m portage.functest --netlist $(BLOCK_DIR)/$(BLOCK).routed.v --top $(BLOCK) --work $(BLOCK_DIR)/functest_routed \
	  --models $(foreach cell,$(CENTRAL),build/verilog/$(cell).v) || { rm -f $(BLOCK_ODB); exit 1; }
	odb=$$(sha256sum $(BLOCK_ODB)) && BLOCK=$(BLOCK) ODB_SHA256=$${odb%% *} SDC=block/$(BLOCK).sdc \
	  LIBERTY_TT=build/lib/portage_central_tt_025C_1v80.lib LIBERTY_SS=build/lib/portage_central_ss_100C_1v60.lib \
	  RCX_RULES=$(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules FLOW_LOG=$(BLOCK_DIR)/flow.log OUT=$(BLOCK_DIR) \
	  openroad -no_init -no_splash -exit block/report.tcl > $(BLOCK_DIR)/report.log 2>&1 \
	  || { tail -3 $(BLOCK_DIR)/report.log; rm -f $(BLOCK_ODB); exit 1; }
	$(PYTHON) block/electrical_check.py --report $(BLOCK_DIR)/electrical.rpt --odb $(BLOCK_ODB) || { rm -f $(BLOCK_ODB); exit 1; }
	$(PYTHON) block/merge_gds.py --def $(BLOCK_DIR)/$(BLOCK).def --lef $(TECH_LEF) $(CELL_LEFS) \
	  --gds $(foreach cell,$(CENTRAL),build/gds/$(cell).gds) --top $(BLOCK) --out $(BLOCK_GDS) --work $(BLOCK_DIR)/merge \
	  || { rm -f $(BLOCK_ODB); exit 1; }
	@cat $(BLOCK_DIR)/report.txt

# the read-back runs only on the gds that this round trip has just written
roundtrip: | $(INSTALLED)
	$(need_cells)
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m portage.roundtrip --mag build/mag/$$cell.mag --gds build/gds/$$cell.gds --work build/roundtrip/$$cell \
	    && $(PYTHON) -m portage.readback --gds build/roundtrip/$$cell/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q

# the library stage runs only on a central stage that ended in PASS or OPEN; the energy bench's second methods
# and open items are read from the library stage's run
signoff: | $(INSTALLED)
	$(need_views)
	@status=0; \
	signoff run signoff/central.toml > build/central.verdict.txt 2>&1 || status=1; \
	cat build/central.verdict.txt; \
	case "$$(tail -n 1 build/central.verdict.txt)" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) \
	    signoff run signoff/portage.toml || status=1; \
	    $(PYTHON) -m portage.energy_report verify || status=1 ;; \
	  *) echo "the library stage did not run, because the central stage did not end in SIGNOFF PASS or OPEN"; status=1 ;; \
	esac; \
	exit $$status

check: | $(INSTALLED)
	$(need_views)
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib && cp build/lib/*.lib lib/

clean:
	rm -rf build/mag build/gds build/lef build/verilog build/roundtrip build/signoff build/extracted build/lib build/char build/block
