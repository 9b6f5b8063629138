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
