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
