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
need_views = @missing=""; for view in $(SIGNOFF_VIEWS); do [ -f $$view ] || missing="$$missing $$view"; done; \
	if [ -n "$$missing" ]; then echo "views missing, so the last build failed or did not run (make all):$$missing" >&2; exit 1; fi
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

# the views that each step writes; a step first removes its own views and every view made from them, so that a
# failed step, or one that it waits for, leaves no view of an earlier run that its output would have replaced
SITE_LEF = build/lef/portage_tall.lef
EXTRACTED = $(foreach cell,$(CHAR_CELLS),build/extracted/$(cell).spice)
LIBERTY = build/lib/portage_central_tt_025C_1v80.lib build/lib/portage_central_ss_100C_1v60.lib
VERILOG = $(foreach cell,$(CENTRAL),build/verilog/$(cell).v)
made_from_verilog = $(BLOCK_OUTPUTS)
made_from_lib = $(VERILOG) $(made_from_verilog)
made_from_extract = $(LIBERTY) $(made_from_lib)
made_from_layout = $(EXTRACTED) $(made_from_extract)
extract_cells = for cell in $(CHAR_CELLS); do signoff extract signoff/central.toml $$cell || exit 1; done

.PHONY: all layout extract lib verilog site block roundtrip check test signoff views clean

# each step waits for the steps whose views it reads, so make -j gives the views that make does
all: site layout lib verilog block

$(INSTALLED): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

site: | $(INSTALLED)
	@rm -f $(SITE_LEF) $(BLOCK_OUTPUTS)
	$(PYTHON) -m portage.build site

layout: | $(INSTALLED)
	$(need_cells)
	@rm -f $(made_from_layout)
	$(PYTHON) -m portage.build layout --cells $(CELLS)

# netlists with parasitics, the ones that the sign-off simulates, for the characteriser
extract: layout
	@rm -f $(EXTRACTED) $(made_from_extract)
	@$(extract_cells)

# Liberty at the specification's corners; no file is written while any table point fails
lib: layout | $(INSTALLED)
	@rm -f $(EXTRACTED) $(made_from_extract)
	@$(extract_cells)
	$(PYTHON) -m portage.char --cells $(CENTRAL) --library portage_central --out build/lib

verilog: lib | $(INSTALLED)
	$(need_cells)
	@rm -f $(made_from_verilog)
	$(PYTHON) -m portage.build verilog --cells $(CELLS)

# netlist and its function test, then place and route, the function test again on the routed netlist, figures,
# the electrical limits and the merged GDS; a failed step leaves no ODB or GDS
block: site layout lib verilog | $(INSTALLED)
	@rm -f $(BLOCK_OUTPUTS)
	rm -rf $(BLOCK_WORK)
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
