import os
import re
import subprocess
from pathlib import Path

import pytest

from portage import flowvars, template as template_module

ROOT = Path(__file__).parent.parent
STEPS = ROOT / "block" / "steps.tcl"
FLOW = ROOT / "block" / "flow.tcl"
SDC = ROOT / "block" / "portage_bussel16_central.sdc"
CASES = ROOT / "tests" / "cases" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "sky130hd"
TECH_LEF = PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"
TRACKS = PLATFORM / "make_tracks.tcl"
# the site comes before the cells that name it
SITE_LEF = ROOT / "lef" / "portage_tall.lef"
CELL_LEFS = [SITE_LEF] + sorted(path for path in (ROOT / "lef").glob("*.lef") if path != SITE_LEF)
TYPICAL = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"


def openroad(tmp_path, script, env=None):
    path = tmp_path / "script.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120, env=env)
    return result.returncode, result.stdout + result.stderr


def design(placed=False, filled=False):
    """Two inverters in three rows of 32 sites, placed and filled as asked."""
    lines = [f"source {STEPS}", f"read_lef {TECH_LEF}"]
    lines += [f"read_lef {lef}" for lef in CELL_LEFS]
    lines += [f"read_verilog {CASES / 'two_inverters.v'}", "link_design two_inverters",
              "initialize_floorplan -site portage_tall -die_area {0 0 20.24 16.32} -core_area {2.76 0 17.48 16.32}"]
    if placed:
        lines += ["foreach inst [[ord::get_db_block] getInsts] {",
                  "  $inst setLocation 5520 0",
                  "  $inst setPlacementStatus PLACED",
                  "}",
                  "detailed_placement"]
    if filled:
        lines.append("filler_placement portage_tap_1")
    return "\n".join(lines) + "\n"


# steps

def test_step_names_the_failure(tmp_path):
    status, output = openroad(tmp_path, f"source {STEPS}\nstep pins {{error boom}}\nputs after\n")
    assert status == 1
    assert "flow: step pins failed: boom" in output
    assert "after" not in output


def test_step_passes_through(tmp_path):
    status, output = openroad(tmp_path, f"source {STEPS}\nstep pins {{set x 1}}\nputs \"after $x\"\n")
    assert status == 0, output
    assert "after 1" in output


def test_unplaced_instances_fail(tmp_path):
    status, output = openroad(tmp_path, design() + "step detailed_placement {check_all_placed}\n")
    assert status == 1
    assert re.search(r"flow: step detailed_placement failed: 2 instances unplaced: first second", output), output


def test_placed_instances_pass(tmp_path):
    status, output = openroad(tmp_path, design(placed=True) + "step detailed_placement {check_all_placed}\nputs done\n")
    assert status == 0, output
    assert "done" in output


def test_gaps_fail(tmp_path):
    status, output = openroad(tmp_path, design(placed=True) + "step fill {check_filled}\n")
    assert status == 1
    assert re.search(r"flow: step fill failed: 3 rows not filled: .*ROW_0 has 26 empty sites", output), output


def test_one_empty_site_fails(tmp_path):
    # the first tap filler removed again leaves exactly one empty site
    script = design(placed=True, filled=True) + "\n".join([
        "set block [ord::get_db_block]",
        "foreach inst [$block getInsts] {",
        "  if {[string match FILLER_* [$inst getName]]} {",
        "    odb::dbInst_destroy $inst",
        "    break",
        "  }",
        "}",
        "step fill {check_filled}",
    ]) + "\n"
    status, output = openroad(tmp_path, script)
    assert status == 1
    assert re.search(r"flow: step fill failed: 1 rows not filled: .*has 1 empty sites", output), output


def test_filled_rows_pass(tmp_path):
    status, output = openroad(tmp_path, design(placed=True, filled=True) + "step fill {check_filled}\nputs done\n")
    assert status == 0, output
    assert "done" in output


# li1 tracks

GRID = "check_li1_grid 0.23 0.46 0.17 0.34"


def test_platform_tracks_on_the_pin_grid(tmp_path):
    status, output = openroad(tmp_path, design() + f"source {TRACKS}\nstep floorplan {{{GRID}}}\nputs done\n")
    assert status == 0, output
    assert "done" in output


@pytest.mark.parametrize("tracks, message", [
    ("make_tracks li1 -x_offset 0.0 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34", "li1 tracks in x start at 460 with a pitch of 460"),
    ("make_tracks li1 -x_offset 0.23 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34", "li1 tracks in x start at 230 with a pitch of 340"),
    ("make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.0 -y_pitch 0.34", "li1 tracks in y start at 340 with a pitch of 340"),
])
def test_tracks_off_the_pin_grid_fail(tmp_path, tracks, message):
    status, output = openroad(tmp_path, design() + f"{tracks}\nstep floorplan {{{GRID}}}\n")
    assert status == 1
    assert f"flow: step floorplan failed: {message}" in output


def test_no_li1_tracks_fail(tmp_path):
    status, output = openroad(tmp_path, design() + f"step floorplan {{{GRID}}}\n")
    assert status == 1
    assert "flow: step floorplan failed: no li1 tracks" in output


def test_core_off_the_pin_grid_fails(tmp_path):
    # initialize_floorplan snaps the core to whole rows and sites, so the corner is moved by hand
    moved = "[ord::get_db_block] setCoreArea [odb::new_Rect 2760 170 17480 11050]\n"
    status, output = openroad(tmp_path, design() + moved + f"source {TRACKS}\nstep floorplan {{{GRID}}}\n")
    assert status == 1
    assert "flow: step floorplan failed: the core's corner (2760, 170) is off the li1 track pitches" in output


def one_row(sites):
    """A tap at the row's first site, and the inverters at the sites given, in one row of 76 sites."""
    lines = [f"source {STEPS}", f"read_lef {TECH_LEF}"]
    lines += [f"read_lef {lef}" for lef in CELL_LEFS]
    lines += [f"read_verilog {CASES / 'two_inverters.v'}", "link_design two_inverters",
              "initialize_floorplan -site portage_tall -die_area {0 0 40.48 5.44} -core_area {2.76 0 37.72 5.44}",
              "set block [ord::get_db_block]",
              "set tap [odb::dbInst_create $block [[ord::get_db] findMaster portage_tap_1] TAP_0]",
              "$tap setLocation 2760 0",
              "$tap setPlacementStatus FIRM"]
    for name, site in sites.items():
        lines += [f"set inst [$block findInst {name}]",
                  f"$inst setLocation [expr {{2760 + {site} * 460}}] 0",
                  "$inst setPlacementStatus PLACED"]
    return "\n".join(lines) + "\n"


# the tap's centre is at 2.99 um, so an inverter at site 30 ends 14.95 um from it and one at site 31, 15.41 um
@pytest.mark.parametrize("sites, worst", [({"first": 30, "second": 4}, "first"), ({"first": 4, "second": 30}, "second")])
def test_tap_distance_takes_the_farthest_cell(tmp_path, sites, worst):
    script = one_row(sites) + "puts [check_tap_distance portage_tap_1 15.0]\n"
    status, output = openroad(tmp_path, script)
    assert status == 0, output
    assert re.search(rf"^14\.95\d* {worst}$", output, re.M), output


@pytest.mark.parametrize("sites, worst", [({"first": 31, "second": 4}, "first"), ({"first": 4, "second": 31}, "second")])
def test_tap_distance_just_past_the_limit_fails(tmp_path, sites, worst):
    script = one_row(sites) + "step fill {check_tap_distance portage_tap_1 15.0}\n"
    status, output = openroad(tmp_path, script)
    assert status == 1
    assert f"flow: step fill failed: {worst} lies 15.41 um from a tap, over the limit of 15.0 um" in output


def test_row_without_a_tap_fails(tmp_path):
    status, output = openroad(tmp_path, design(placed=True) + "step fill {check_tap_distance portage_tap_1 15.0}\n")
    assert status == 1
    assert re.search(r"flow: step fill failed: (first|second) has no portage_tap_1 in its row", output), output


@pytest.mark.parametrize("count", [1, 3])
def test_routing_violations_fail(tmp_path, count):
    # the router's count is stood in for by a proc of the same name, since this small design routes clean
    script = f"source {STEPS}\nproc detailed_route_num_drvs {{}} {{return {count}}}\n" \
             "step detailed_route {check_routed drc.rpt}\n"
    status, output = openroad(tmp_path, script)
    assert status == 1
    assert f"flow: step detailed_route failed: {count} routing violations left, listed in drc.rpt" in output


def test_no_routing_violations_pass(tmp_path):
    script = f"source {STEPS}\nproc detailed_route_num_drvs {{}} {{return 0}}\n" \
             "step detailed_route {check_routed drc.rpt}\nputs done\n"
    status, output = openroad(tmp_path, script)
    assert status == 0, output


# the flow script

def flow_env(tmp_path, netlist):
    settings = tmp_path / "template.tcl"
    settings.write_text(flowvars.settings_text(template_module.load()))
    env = dict(os.environ, BLOCK=netlist.stem, NETLIST=str(netlist), SDC=str(SDC), LIBERTY=str(TYPICAL),
               TECH_LEF=str(TECH_LEF), TRACKS=str(TRACKS), CELL_LEFS=" ".join(map(str, CELL_LEFS)), SETTINGS=str(settings),
               OUT=str(tmp_path / "out"), THREADS="1")
    return env


def test_flow_needs_its_environment(tmp_path):
    env = flow_env(tmp_path, CASES / "two_inverters.v")
    del env["SDC"]
    status, output = openroad(tmp_path, f"source {FLOW}\n", env=env)
    assert status == 1
    assert "flow: SDC is not set" in output


def test_flow_refuses_an_unknown_cell(tmp_path):
    status, output = openroad(tmp_path, f"source {FLOW}\n", env=flow_env(tmp_path, CASES / "unknown_cell.v"))
    assert status == 1
    assert "flow: step read failed" in output
    assert not (tmp_path / "out" / "unknown_cell.odb").exists()


# template numbers

def test_settings_follow_the_template():
    text = flowvars.settings_text(template_module.load())
    values = dict(re.findall(r"^set template\((\w+)\) (\S+)$", text, re.M))
    assert values["site"] == "portage_tall"
    assert values["row_height"] == "5.440"
    assert values["rail_width"] == "0.960"
    assert values["tap_cell"] == "portage_tap_1"
    assert values["tap_distance"] == "15.000"
    assert (values["li1_x_offset"], values["li1_x_pitch"]) == ("0.230", "0.460")
    assert text.splitlines()[0].startswith("# generated by portage/flowvars.py")


def test_settings_refuse_rails_off_met1(tmp_path):
    source = (ROOT / "template" / "tall16.toml").read_text()
    changed = tmp_path / "tall16.toml"
    changed.write_text(source.replace('metal_layer = "m1"', 'metal_layer = "m2"'))
    with pytest.raises(ValueError, match="metal_layer"):
        flowvars.settings_text(template_module.load(changed))


def test_settings_cli_leaves_nothing_on_failure(tmp_path, monkeypatch):
    out = tmp_path / "template.tcl"
    out.write_text("old")

    def broken(*args):
        raise template_module.TemplateError("broken template")

    monkeypatch.setattr(template_module, "load", broken)
    assert flowvars.main(["--out", str(out)]) == 1
    assert not out.exists()


def test_settings_cli_writes_the_file(tmp_path):
    out = tmp_path / "sub" / "template.tcl"
    assert flowvars.main(["--out", str(out)]) == 0
    assert out.read_text() == flowvars.settings_text(template_module.load())
    assert sorted(path.name for path in out.parent.iterdir()) == ["template.tcl"]


def test_settings_cli_refuses_a_directory(tmp_path, capsys):
    out = tmp_path / "template.tcl"
    out.mkdir()
    (out / "kept").write_text("kept")
    assert flowvars.main(["--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"flowvars: {out} is a directory") and "Traceback" not in error, error
    assert (out / "kept").read_text() == "kept"


@pytest.mark.parametrize("under", ["template.tcl", "template.tcl/block"])
def test_settings_cli_refuses_a_path_under_a_file(tmp_path, capsys, under):
    file = tmp_path / "block"
    file.write_text("kept")
    assert flowvars.main(["--out", str(file / under)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"flowvars: {file / under} lies under {file}, which is a file"), error
    assert file.read_text() == "kept"


# constraints

def sdc_commands():
    return [line for line in SDC.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_inputs_driven_by_a_library_cell():
    drivers = [line for line in sdc_commands() if line.startswith("set_driving_cell")]
    assert drivers == ["set_driving_cell -lib_cell portage_inv_4 -pin Y [all_inputs]"]
    assert "sky130_fd_sc" not in SDC.read_text()


# antennas

ROUTED_DEF = ROOT / "build" / "block" / "portage_bussel16_central.def"

# hand-made areas in um^2, so that these cases do not rest on the LEF writer: gate areas are W times L summed over
# the gates on the pin's net in cells/*.cdl, and diffusion areas are the ad and as on the pin's net in
# build/extracted, for the outputs and for A0 and A1, which reach only transmission-gate diffusion
HAND_AREAS = {
    "portage_ebufn_8": {"A": (0.3345, None), "TE_B": (0.315, None), "Z": (None, 0.826)},
    "portage_inv_4": {"A": (0.99, None), "Y": (None, 0.924)},
    "portage_mux2_4": {"A0": (None, 0.2184), "A1": (None, 0.2184), "S": (0.252, None), "X": (None, 0.7155)},
    "portage_tiehi_1": {"HI": (0.063, 0.1113)},
    "portage_tielo_1": {"LO": (0.063, 0.1113)},
}
SIGNAL_PINS = sum(len(pins) for pins in HAND_AREAS.values())

# a single mcon cut on the pin, 0.17 um square in the technology LEF, whose partial area ratio limit without
# diffusion is 3
MCON_AREA = 0.17 * 0.17
LIMIT_INSTANCE = "drive_0"


def routed_def():
    if not ROUTED_DEF.exists():
        pytest.fail(f"{ROUTED_DEF} is missing; run make block")
    return ROUTED_DEF


def antenna_lefs(folder, areas=HAND_AREAS):
    """Copies of the cell LEFs with only the antenna areas given, in the order of CELL_LEFS."""
    folder.mkdir(exist_ok=True)
    paths = []
    for lef in CELL_LEFS:
        text = re.sub(r"^ +ANTENNA\w+ .*\n", "", lef.read_text(), flags=re.M)
        for pin, (gate, diffusion) in areas.get(lef.stem, {}).items():
            lines = ""
            if gate is not None:
                lines += f"    ANTENNAGATEAREA {gate} ;\n"
            if diffusion is not None:
                lines += f"    ANTENNADIFFAREA {diffusion} ;\n"
            text, count = re.subn(rf"^(  PIN {re.escape(pin)}\n)", lambda match: match.group(1) + lines, text, flags=re.M)
            assert count == 1, f"{lef}: pin {pin}"
        paths.append(folder / lef.name)
        paths[-1].write_text(text)
    return paths


def antenna_script(lefs, def_path, extra=""):
    """The flow's antenna step on a routed DEF, read as the flow's read step reads its inputs."""
    lines = [f"source {STEPS}", "step read {", f"  read_lef {TECH_LEF}"]
    lines += [f"  read_lef {lef}" for lef in lefs]
    lines += [f"  read_def {def_path}", extra, "}", "step antennas {check_routed_antennas}", "puts done"]
    return "\n".join(lines) + "\n"


def without_routing(def_path, out, nets=None):
    """The DEF with the routing of the nets named (every net if none) taken out."""
    lines, kept, net, inside = def_path.read_text().splitlines(), [], None, False
    for line in lines:
        if line.startswith("NETS "):
            inside = True
        elif line.startswith("END NETS"):
            inside = False
        elif inside and line.lstrip().startswith("- "):
            net = line.split()[1]
        if inside and re.match(r"\s+(\+ ROUTED|NEW) ", line) and (nets is None or net in nets):
            if line.rstrip().endswith(";"):
                kept[-1] += " ;"
            continue
        kept.append(line)
    out.write_text("\n".join(kept) + "\n")
    return out


def test_antennas_pass_with_areas_from_the_cdl(tmp_path):
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), routed_def()))
    assert status == 0, output
    assert "Found 0 net violations" in output and "Found 0 pin violations" in output, output
    assert output.rstrip().endswith("done"), output


def test_tiny_gate_areas_fail(tmp_path):
    tiny = {cell: {pin: (0.001 if gate else None, diffusion) for pin, (gate, diffusion) in pins.items()}
            for cell, pins in HAND_AREAS.items()}
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef", tiny), routed_def()))
    assert status == 1, output
    found = re.search(r"flow: step antennas failed: (\d+) nets with antenna violations", output)
    assert found and int(found.group(1)) > 0, output
    assert re.search(r"Found [1-9]\d* pin violations", output), output
    assert "done" not in output


# drive_0 is given a copy of its master whose TE_B gate area puts the pin's mcon ratio either side of 3. Its TE_B
# has one mcon in today's routed DEF, and the other layers stay well inside their limits at that gate area.
@pytest.mark.parametrize("ratio, fails", [(3.01, True), (2.99, False)])
def test_mcon_ratio_at_the_limit(tmp_path, ratio, fails):
    lefs = antenna_lefs(tmp_path / "lef")
    source = next(lef for lef in lefs if lef.stem == "portage_ebufn_8").read_text()
    limit = re.sub(r"(  PIN TE_B\n    ANTENNAGATEAREA )\S+", rf"\g<1>{MCON_AREA / ratio:.6f}", source)
    (tmp_path / "limit.lef").write_text(limit.replace("portage_ebufn_8", "limit_ebufn_8"))
    swap = "\n".join([f"  read_lef {tmp_path / 'limit.lef'}",
                      f"  set inst [[ord::get_db_block] findInst {LIMIT_INSTANCE}]",
                      "  if {![$inst swapMaster [[ord::get_db] findMaster limit_ebufn_8]]} {error swap}"])
    status, output = openroad(tmp_path, antenna_script(lefs, routed_def(), swap))
    if fails:
        assert status == 1, output
        assert "flow: step antennas failed: 1 nets with antenna violations" in output
        assert re.search(rf"Pin: +{LIMIT_INSTANCE}/TE_B \(limit_ebufn_8\)\n +Layer: mcon\n +Partial area ratio: +3\.01\n"
                         r" +Required ratio: +3\.00 \(Gate area\) \(VIOLATED\)", output), output
    else:
        assert status == 0, output
        assert output.rstrip().endswith("done"), output


@pytest.mark.parametrize("cell, pin", [("portage_mux2_4", "A1"), ("portage_mux2_4", "S"), ("portage_tiehi_1", "HI")])
def test_signal_pin_without_antenna_area_fails(tmp_path, cell, pin):
    areas = {name: {key: value for key, value in pins.items() if (name, key) != (cell, pin)}
             for name, pins in HAND_AREAS.items()}
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef", areas), routed_def()))
    assert status == 1, output
    assert f"flow: step antennas failed: 1 signal pins have no antenna area in the LEF: {cell}/{pin}\n" in output


def test_zero_gate_area_fails(tmp_path):
    areas = dict(HAND_AREAS, portage_inv_4={"A": (0.0, None), "Y": (None, 0.924)})
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef", areas), routed_def()))
    assert status == 1, output
    assert "flow: step antennas failed: 1 signal pins have no antenna area in the LEF: portage_inv_4/A\n" in output


def test_lefs_without_antenna_data_fail(tmp_path):
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef", {}), routed_def()))
    assert status == 1, output
    assert f"flow: step antennas failed: {SIGNAL_PINS} signal pins have no antenna area in the LEF: " \
           "portage_ebufn_8/A portage_ebufn_8/TE_B portage_ebufn_8/Z portage_inv_4/A" in output


def test_unrouted_def_fails(tmp_path):
    unrouted = without_routing(routed_def(), tmp_path / "unrouted.def")
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), unrouted))
    assert status == 1, output
    assert re.search(r"flow: step antennas failed: \d+ nets not routed: ", output), output


def test_one_unrouted_net_fails(tmp_path):
    unrouted = without_routing(routed_def(), tmp_path / "unrouted.def", {"oe_n"})
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), unrouted))
    assert status == 1, output
    assert "flow: step antennas failed: 1 nets not routed: oe_n\n" in output


def test_missing_cell_lef_fails(tmp_path):
    lefs = antenna_lefs(tmp_path / "lef")
    lefs[1].unlink()
    status, output = openroad(tmp_path, antenna_script(lefs, routed_def()))
    assert status == 1, output
    assert "flow: step read failed" in output
    assert "done" not in output


def test_garbled_antenna_area_fails(tmp_path):
    areas = dict(HAND_AREAS, portage_inv_4={"A": ("0.99x", None), "Y": (None, 0.924)})
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef", areas), routed_def()))
    assert status == 1, output
    assert "flow: step read failed" in output


@pytest.mark.parametrize("count", ["", "two", "1.5"])
def test_antenna_count_not_a_number_fails(tmp_path, count):
    # the checker's count is stood in for by a proc of the same name
    stand_in = f"  proc check_antennas {{args}} {{return \"{count}\"}}"
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), routed_def(), stand_in))
    assert status == 1, output
    assert f"flow: step antennas failed: check_antennas returned \"{count}\", not a count of nets" in output


# OpenDB's LEF writer is stood in for by a proc of the same name that writes the text given
@pytest.mark.parametrize("written, message", [
    ("MACRO portage_inv_4\n  PIN A\n    ANTENNAGATEAREA abc ;\n  END A\nEND portage_inv_4\n",
     r"line 3 of the LEF written for portage_\w+ is not understood: ANTENNAGATEAREA abc ;"),
    ("MACRO portage_inv_4\n  PIN A\n  END A\n  ANTENNADIFFAREA 0.9 ;\nEND portage_inv_4\n",
     r"line 4 of the LEF written for portage_\w+ is not understood: ANTENNADIFFAREA 0.9 ;"),
    ("ANTENNAGATEAREA 0.9 ;\n", r"line 1 of the LEF written for portage_\w+ is not understood: ANTENNAGATEAREA 0.9 ;"),
    ("", r"\d+ signal pins have no antenna area in the LEF: portage_ebufn_8/A "),
], ids=["garbled area", "area outside a pin", "area outside a macro", "empty"])
def test_unreadable_lef_areas_fail(tmp_path, written, message):
    (tmp_path / "written.lef").write_text(written)
    stand_in = f"  proc ::odb::write_lef {{lib path}} {{file copy -force {tmp_path / 'written.lef'} $path; return 1}}"
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), routed_def(), stand_in))
    assert status == 1, output
    assert re.search(f"flow: step antennas failed: {message}", output), output


def test_lef_writer_failure_fails(tmp_path):
    stand_in = "  proc ::odb::write_lef {lib path} {return 0}"
    status, output = openroad(tmp_path, antenna_script(antenna_lefs(tmp_path / "lef"), routed_def(), stand_in))
    assert status == 1, output
    assert re.search(r"flow: step antennas failed: OpenDB could not write the LEF of portage_\w+\n", output), output


def test_flow_checks_antennas_after_routing():
    text = FLOW.read_text()
    steps = re.findall(r"^step (\w+) ", text, re.M)
    assert steps.index("antennas") == steps.index("detailed_route") + 1 < steps.index("write"), steps
    assert re.search(r"^step antennas \{\n  check_routed_antennas\n\}", text, re.M), text


def test_flow_refuses_lefs_without_antenna_data(tmp_path):
    env = flow_env(tmp_path, CASES / "two_inverters.v")
    env["CELL_LEFS"] = " ".join(map(str, antenna_lefs(tmp_path / "lef", {})))
    status, output = openroad(tmp_path, f"source {FLOW}\n", env=env)
    assert status == 1
    assert "flow: step read failed: 2 signal pins have no antenna area in the LEF: portage_inv_4/A portage_inv_4/Y\n" \
        in output
