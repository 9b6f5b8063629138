# portage-mux

portage-mux is a full-custom standard-cell library for SKY130 (sky130A, 1.8 V devices only) that serves one block: a 16-bit result-bus select that takes one of four sources onto a shared long bus through tri-state drivers. The cells sit on a tall row of 16 tracks (5.44 um) and are sized for the least energy per output transition at the delay of the kit's nearest sky130_fd_sc_hd cell.

Every view is rebuilt from source by Python generators. A cell is drawn in Magic's drawn types by its generator in `cells/`, written as a Magic `.mag` and, through the project's own table of derived layers, as GDS. Its schematic (`cells/CELL.cdl`) is written by hand and never extracted.

## Cells

| cell | function | kit neighbour | state |
|---|---|---|---|
| portage_mux2_4 | X = S ? A1 : A0, transmission-gate core, 3.22 x 5.44 um | sky130_fd_sc_hd__mux2_4 | drawn |
| portage_ebufn_8 | Z = A while TE_B is low, else high impedance, 4.60 x 5.44 um | sky130_fd_sc_hd__ebufn_8 | drawn |
| portage_inv_4 | Y = !A, two fingers a side, 1.38 x 5.44 um | sky130_fd_sc_hd__inv_4 | drawn |
| portage_tap_1 | VPWR to n-well, VGND to substrate, 0.46 x 5.44 um | sky130_fd_sc_hd__tapvpwrvgnd_1 | drawn |
| portage_tiehi_1 | HI = 1, cross-coupled pair, 1.38 x 5.44 um | sky130_fd_sc_hd__conb_1 | drawn |
| portage_tielo_1 | LO = 0, cross-coupled pair, 1.38 x 5.44 um | sky130_fd_sc_hd__conb_1 | drawn |

The drawn cells pass every check of the central stage: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, and routed, which signs off the central block built from them. The remaining cells, benches and the full block are listed in `signoff/pending` until they exist.

## Liberty and Verilog

`lib/portage_central_tt_025C_1v80.lib` and `lib/portage_central_ss_100C_1v60.lib` come from the project's characteriser, `python -m portage.char`, which runs ngspice on the netlists that `signoff extract` writes. Tables are 7 by 7 (input slew by load) for delay, slew and internal power, with three-state enable and disable arcs, the three-state output's capacitance with the driver off, and leakage for every input state. Every signal pin of the cell LEFs has its ANTENNAGATEAREA and, where its net reaches diffusion, its ANTENNADIFFAREA, traced from the layout by `portage/antenna.py`. The Verilog models in `verilog/` carry specify delays read from the typical Liberty at the centre of each table. `doc/characterisation.rst` gives the method, the index values and their reasons, and the figures. The input pins whose toggle leaves the output held carry internal power with `when` conditions: S of portage_mux2_4 with A0 and A1 equal, TE_B of portage_ebufn_8 for each value of A, and A of portage_ebufn_8 while TE_B is high. OpenROAD's `report_power` counts it from the activity of those inputs, which comes from a VCD (`read_vcd`) or from `set_power_activity`, for example `set_power_activity -input_ports [get_ports sel*] -activity 0.5` after `set_power_activity -input -activity 0.1`. As usual in Liberty, the charge of the pin itself is not in these tables, because the tool adds it from the pin's capacitance. Any cell list other than the six central cells needs `--library NAME`, so that a partial run never replaces the central library, and a run holds its work folder (`--work`, by default `build/char`) so that a second run on it is refused.

portage_mux2_4 and portage_ebufn_8 have their circuit, sizing and figures against the kit neighbour in `doc/cells/CELL_circuit.rst`, from the testbenches in `cells/sizing/`. With TE_B high, portage_ebufn_8 must hold Z off for any Z between the rails. `python -m portage.offstate` sweeps Z across the supply at tt_025C_1v80 and ss_100C_1v60 on the extracted netlist and fails above 10 nA, and `tests/test_offstate.py` runs it.

portage_inv_4 has the kit neighbour's total device widths (2.6 um of nfet and 4.0 um of pfet) in two fingers a side that share their drain, on the tall diffusion bands. Its pfets are sky130_fd_pr__pfet_01v8, where the kit cell uses the high-threshold pfet_01v8_hvt.

## Central block

`portage_bussel16_central` is the specification's 16-bit bus select built from the six central cells alone. `python -m portage.block` writes its structural Verilog from the lane table in `block/`, `python -m portage.functest` simulates it with the cells' Verilog models in Icarus Verilog, and `block/flow.tcl` places and routes it in OpenROAD with the project's SDC, site and Liberty. `block/merge_gds.py` merges the routed DEF with the cells' GDS, and the routed check of the central stage runs DRC and LVS on the result. `doc/block.rst` gives the function, the flow and the figures of the run.

## Energy bench

`benches/energy.sp` measures portage_inv_4, portage_mux2_4 and portage_ebufn_8 beside sky130_fd_sc_hd__inv_4, __mux2_4 and __ebufn_8 in one ngspice session, each cell on its own supply, with input edges from a kit inverter. The library stage runs it at both corners, and `python -m portage.energy` turns its log into the figures that the limits file names: own energy per output transition, delay, energy per select or enable toggle and the off-state leakage of a disabled driver, each as a ratio to the kit cell's. These rows are reported and not gated. `python -m portage.energy_report verify` then holds the figures to a second method (operating point, Liberty tables, a hand calculation for portage_inv_4) and checks that `signoff/pending` lists exactly the rows that miss. Two binding benches of the library stage run as Python commands that write and run their own ngspice decks from templates in `benches/`. `python -m portage.energy_check` holds each logic cell's supply charge over a full output cycle to the switched charge of its toggling nets, taken by net name from the extracted netlist with the model card values that ngspice reads at the corner, within 0.85 to 1.40. `python -m portage.contention` puts two portage_ebufn_8 on the long bus, enabled at once with opposite and with equal data and for an overlap of 100 ps, and must flag each case while it flags neither one enabled driver nor a clean handover; it also holds the fight current to a hand calculation of the weaker driver's saturation current. `doc/energy.rst` gives the method and the figures.

## Row template

`template/tall16.toml` holds every number of the row once, each with the rule that sets it. The site `portage_tall` is 0.46 um by 5.44 um. Power rails are met1, 0.96 um wide, with an li1 rail and one mcon a site beneath. Pins are li1 shapes that cover a point of the li1 track grid (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k). Logic cells hold no taps. `portage_tap_1` ties both wells and must lie within 15 um of every device. Every cell meets the VGND rail with NSDM and the VPWR rail with PSDM, the tap cell included, so that cells in mirrored rows never leave an implant touching itself at a corner.

## Building and testing

On a fresh machine, from the repository's root:

    make                  # makes build/venv, every cell's mag, GDS, LEF, Liberty and Verilog, and the routed block in build/
    make check            # runs pytest, then the central and library sign-off stages, and prints signoff/pending

`bash .ci/run` installs the Debian packages that the build uses (make, patch, rsync), checks that the tools below are on PATH, and runs these two commands with an empty HOME.

The build has five steps:

| step | writes | reads the views of |
|---|---|---|
| `make site` | the site LEF | |
| `make layout` | each cell's mag, GDS and LEF | |
| `make lib` | the extracted netlists and the central Liberty at both corners | layout |
| `make verilog` | each cell's Verilog model, with delays from the typical Liberty | lib |
| `make block` | the central block | site, layout, lib and verilog |

A step that runs alone reads the views already built and stops, naming them, when one is missing. Steps named together, as in `make all` or `make lib verilog`, wait for the steps whose views they read, so `make -j` may be used and gives the views that `make` does. Before any step starts, make removes every view that the steps of the run write, so a failed run leaves none of the earlier run's views in their place.

`make layout CELLS="portage_mux2_4"` rebuilds the mag, GDS and LEF of the named cells only, and `make roundtrip CELLS=...` runs the Magic round trip on the layout already built. An empty `CELLS=` is an error. `make lib` extracts the cells with `signoff extract` and characterises them at both corners, with no more ngspice processes than the cores that it may use. `make block` writes the central block's netlist, runs its function test, places and routes it, and writes its figures (`build/block/report.txt`), its timing and electrical reports and its GDS. It fails when any pin is past its slew or capacitance limit. Every run first removes everything that the last run wrote, and a failed step leaves no ODB or GDS. Each report starts with the sha256 digest of the ODB that it was made from, and the tests that read a report refuse one whose digest is not that of the ODB in `build/block`. `make views` copies the built LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and `verilog/`.

## Tools

The project needs these tools on PATH, which the machine image provides: Magic 8.3 with the sky130A tech file, netgen, ngspice 45, KLayout, OpenROAD, Icarus Verilog (iverilog and vvp) and `signoff`. The sky130A kit is read from `$PDK_ROOT`. The Makefile and `.ci/run` set it to /opt/pdk when it is unset, while `python -m portage.roundtrip` and the tests run on their own need it in the environment. The block flow reads the sky130hd platform of OpenROAD-flow-scripts (its technology LEF, layer RC values and extraction rules) from `$FLOW_HOME/platforms/sky130hd`, with /opt/orfs/flow when FLOW_HOME is unset.

`signoff` is the project's sign-off. It runs in two stages. The central stage, `signoff/central.toml`, includes the locked limits `signoff/central.limits.toml` and holds the planted faults. The library stage, `signoff/portage.toml`, includes `signoff/portage.limits.toml`, holds the benches, and runs only when the central stage ends in SIGNOFF PASS or SIGNOFF OPEN. Until portage_bussel16 is routed, its routed check takes the central block. Its last line is one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, with its reason. `make check` exits 0 at SIGNOFF OPEN as it does at SIGNOFF PASS, so its exit status alone does not mean signed off. `make signoff` and `make check` stop before the sign-off when a view that it reads is missing, which is the case after a failed build.

Python 3.11 packages are pinned in `requirements.txt` and installed into `build/venv`: numpy 2.4.6, gdstk 1.0.2 (used only to write GDS), klayout 0.30.12 (reading GDS back and XOR), Jinja2 3.1.6 (LEF, Liberty and Verilog text) and pytest 9.2.0. Every package that the specification names is served at these versions.

## Round trip

For every cell, Magic loads the generated `.mag` with the kit's magicrc and writes its own GDS. The KLayout XOR of that GDS against the project's GDS must be empty on every layer that either file holds. Labels (layer, datatype, text and position) and pin boxes must be equal too, because an XOR passes a text that moved to another layer. Magic's GDS is then read back through the project's inverse derivation, and every drawn type must equal the painted one. `tests/test_cells_roundtrip.py` runs this for every cell.

## Repository

| path | holds |
|---|---|
| portage/ | geometry core, SKY130 layer tables, writers, cell builder, round trip, corner and netlist reader (portage/spice.py), off-state sweep, characteriser (portage/char), block netlist writer and function test, energy bench post-processing and its second methods |
| block/ | the central block's lane table, SDC, OpenROAD scripts, GDS merge and picture |
| cells/ | one generator and one CDL schematic for each cell; sizing testbenches in cells/sizing/ |
| benches/ | ngspice decks that the library stage runs at every corner |
| template/ | the row template |
| lef/, lib/, verilog/ | committed views, equal to the rebuilt ones |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | the design review table, the CI time budget, characterisation, the central block, the energy bench, and the circuit notes in doc/cells/ |
