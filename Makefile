VENV = build/venv
PYTHON ?= $(VENV)/bin/python
INSTALLED = $(VENV)/installed
CENTRAL = portage_ebufn_8 portage_inv_4 portage_mux2_4 portage_tap_1 portage_tiehi_1 portage_tielo_1
CELLS ?= $(CENTRAL)
# the tap has no devices, so it has no netlist to characterise
CHAR_CELLS = $(filter-out portage_tap_1,$(CENTRAL))

.PHONY: all layout extract lib verilog site roundtrip check test signoff views clean

all: site layout lib verilog

$(INSTALLED): requirements.txt
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

site: | $(INSTALLED)
	$(PYTHON) -m portage.build site

layout: | $(INSTALLED)
	$(PYTHON) -m portage.build layout --cells $(CELLS)

# netlists with parasitics, the ones that the sign-off simulates, for the characteriser
extract:
	@for cell in $(CHAR_CELLS); do signoff extract signoff/central.toml $$cell || exit 1; done

# Liberty at the specification's corners; no file is written while any table point fails
lib: extract | $(INSTALLED)
	rm -f build/lib/portage_central_*.lib
	$(PYTHON) -m portage.char --cells $(CENTRAL) --library portage_central --out build/lib

verilog: | $(INSTALLED)
	$(PYTHON) -m portage.build verilog --cells $(CELLS)

roundtrip: | $(INSTALLED)
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m portage.roundtrip --mag build/mag/$$cell.mag --gds build/gds/$$cell.gds --work build/roundtrip/$$cell || status=1; \
	  $(PYTHON) -m portage.readback --gds build/roundtrip/$$cell/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/central.toml

check: | $(INSTALLED)
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run signoff/central.toml || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

views: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib && cp build/lib/*.lib lib/

clean:
	rm -rf build/mag build/gds build/lef build/verilog build/roundtrip build/signoff build/extracted build/lib build/char
