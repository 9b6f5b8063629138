import pytest

from portage import build, cells


def test_unknown_cell_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    assert build.main(["layout", "--cells", "portage_nokit_1"]) == 1
    assert "portage_nokit_1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_failing_generator_leaves_no_partial_views(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    real = cells.generator

    def broken(name):
        module = real(name)
        layout = module.build()
        layout.labels.append(layout.labels[0].__class__("li", layout.labels[0].rect, "A", 1, "output", "signal"))
        module.build = lambda template=None: layout
        return module

    monkeypatch.setattr(cells, "generator", broken)
    assert build.main(["layout", "--cells", "portage_inv_4"]) == 1
    assert "port 1" in capsys.readouterr().err
    assert not any(tmp_path.rglob("*.*"))


def test_layout_views_are_written(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    assert build.main(["layout", "--cells", "portage_tap_1"]) == 0
    assert sorted(path.name for path in tmp_path.rglob("*.*")) == ["portage_tap_1.gds", "portage_tap_1.lef", "portage_tap_1.mag"]


def cell_copy(tmp_path, monkeypatch, schematic_edit=None, generator_edit=None):
    source = cells.CELLS_DIR
    folder = tmp_path / "cells"
    folder.mkdir()
    schematic = (source / "portage_inv_4.cdl").read_text()
    generator = (source / "portage_inv_4.py").read_text()
    if schematic_edit:
        schematic = schematic_edit(schematic)
    if generator_edit:
        generator = generator_edit(generator)
    (folder / "portage_inv_4.cdl").write_text(schematic)
    (folder / "portage_inv_4.py").write_text(generator)
    monkeypatch.setattr(cells, "CELLS_DIR", folder)
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    return folder


def test_device_outside_the_template_names_the_line(tmp_path, monkeypatch, capsys):
    folder = cell_copy(tmp_path, monkeypatch, schematic_edit=lambda text: text.replace(
        "MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ", "MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt "))
    assert build.main(["layout", "--cells", "portage_inv_4"]) == 1
    error = capsys.readouterr().err
    assert f"{folder / 'portage_inv_4.cdl'}:6:" in error
    assert "pfet_01v8_hvt" in error
    assert not (tmp_path / "build").exists()


def test_width_below_the_floor_names_the_line(tmp_path, monkeypatch, capsys):
    folder = cell_copy(tmp_path, monkeypatch, schematic_edit=lambda text: text.replace(
        "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3", "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.415"))
    assert build.main(["verilog", "--cells", "portage_inv_4"]) == 1
    assert f"{folder / 'portage_inv_4.cdl'}:4:" in capsys.readouterr().err


def test_pin_off_the_grid_names_the_pin(tmp_path, monkeypatch, capsys):
    cell_copy(tmp_path, monkeypatch, generator_edit=lambda text: text.replace(
        'cell.pin("Y", 6, t.track_x(1), t.track_y(8), "output")', 'cell.pin("Y", 6, t.track_x(1), t.track_y(8) + 5, "output")'))
    assert build.main(["layout", "--cells", "portage_inv_4"]) == 1
    assert "pin Y" in capsys.readouterr().err


def test_pin_on_another_layer_names_the_pin(tmp_path, monkeypatch, capsys):
    # the pin point moves onto the input's poly, where the output's li1 runs
    cell_copy(tmp_path, monkeypatch, generator_edit=lambda text: text.replace(
        'cell.pin("A", 1, t.track_x(0), y_input, "input")', 'cell.pin("A", 1, t.track_x(1), y_input, "input")'))
    assert build.main(["layout", "--cells", "portage_inv_4"]) == 1
    assert "pin A" in capsys.readouterr().err


# stale views and broken generators

def stale_views(folder, names):
    for name in names:
        for sub, suffix in (("mag", "mag"), ("gds", "gds"), ("lef", "lef")):
            path = folder / sub / f"{name}.{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("from an earlier build\n")


def broken_generator(monkeypatch, name, build):
    real = cells.generator

    def generator(asked):
        module = real(asked)
        if asked == name:
            module.build = build
        return module

    monkeypatch.setattr(cells, "generator", generator)


def raise_in_generator(template=None):
    raise ZeroDivisionError("division by zero")


def test_failed_build_leaves_no_view_of_the_cells_it_was_given(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    asked = ["portage_inv_4", "portage_tiehi_1", "portage_tielo_1"]
    stale_views(tmp_path, asked + ["portage_tap_1"])
    broken_generator(monkeypatch, "portage_tiehi_1", raise_in_generator)

    assert build.main(["layout", "--cells", *asked]) == 1
    error = capsys.readouterr().err
    assert "build layout portage_tiehi_1: ZeroDivisionError" in error
    assert "Traceback" in error
    left = sorted(path.name for path in tmp_path.rglob("*.*"))
    assert left == ["portage_tap_1.gds", "portage_tap_1.lef", "portage_tap_1.mag"]


def test_generator_returning_none_names_the_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    broken_generator(monkeypatch, "portage_tiehi_1", lambda template=None: None)

    assert build.main(["layout", "--cells", "portage_tiehi_1"]) == 1
    error = capsys.readouterr().err
    assert "portage_tiehi_1" in error and "returned NoneType, not a Layout" in error
    assert "Traceback" not in error


def test_generator_returning_another_cell_is_refused(monkeypatch):
    broken_generator(monkeypatch, "portage_tiehi_1", lambda template=None: cells.build("portage_tielo_1"))
    with pytest.raises(ValueError, match="named 'portage_tielo_1', not portage_tiehi_1"):
        cells.build("portage_tiehi_1")


def test_failed_verilog_removes_the_verilog_of_the_cells_it_was_given(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    stale = tmp_path / "verilog" / "portage_inv_4.v"
    stale.parent.mkdir()
    stale.write_text("from an earlier build\n")

    assert build.main(["verilog", "--cells", "portage_inv_4", "--liberty", str(tmp_path / "absent.lib")]) == 1
    assert "absent.lib" in capsys.readouterr().err
    assert not stale.exists()


@pytest.mark.parametrize("argv", [["layout", "--cells"], ["verilog", "--cells"], ["layout", "--cells", " "]])
def test_empty_cell_list_fails(argv, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    with pytest.raises(SystemExit) as stop:
        build.main(argv)
    assert stop.value.code == 2
    assert "--cells" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_unreadable_template_removes_the_views_it_was_to_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    stale_views(tmp_path, ["portage_inv_4"])
    broken = tmp_path / "tall16.toml"
    broken.write_text("unit = \"nm\"\ngrid = 5\n[row]\ntracks = 0\n")
    monkeypatch.setattr(build.template_module, "TEMPLATE", broken)
    monkeypatch.setattr(build.template_module.load, "__defaults__", (broken,))

    assert build.main(["layout", "--cells", "portage_inv_4"]) == 1
    assert str(broken) in capsys.readouterr().err
    assert not any(tmp_path.rglob("*.mag")) and not any(tmp_path.rglob("*.lef"))
