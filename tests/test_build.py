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
