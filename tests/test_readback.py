import gdstk
import pytest

from portage import cells, readback, roundtrip
from portage.gdswrite import write_gds


def gds_of(path, name, shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for shape in shapes:
        cell.add(shape)
    library.write_gds(str(path))
    return path


def renamed(source, path, name):
    library = gdstk.read_gds(str(source))
    library.top_level()[0].name = name
    library.write_gds(str(path))
    return path


def test_off_grid_shape_names_the_file_and_layer(tmp_path):
    path = gds_of(tmp_path / "offgrid.gds", "offgrid", [gdstk.rectangle((0, 0), (0.502, 0.17), layer=67, datatype=20)])
    with pytest.raises(roundtrip.RoundTripError, match=r"offgrid\.gds: layer 67/20: .*off the 5 nm grid"):
        readback.gds_regions(path)


def test_top_cell_of_another_name_is_refused(tmp_path):
    ours = write_gds(cells.build("portage_inv_4"), tmp_path)
    wrong = renamed(ours, tmp_path / "wrong.gds", "portage_tap_1")
    with pytest.raises(roundtrip.RoundTripError, match="top cell is portage_tap_1, not portage_inv_4"):
        readback.gds_regions(wrong, "portage_inv_4")


def test_command_line_refuses_another_top_cell(tmp_path, capsys):
    ours = write_gds(cells.build("portage_inv_4"), tmp_path)
    wrong = renamed(ours, tmp_path / "wrong.gds", "portage_tap_1")
    assert readback.main(["--gds", str(wrong), "--cell", "portage_inv_4"]) == 1
    assert "top cell is portage_tap_1" in capsys.readouterr().err


def test_command_line_unknown_cell_fails_without_traceback(tmp_path, capsys):
    ours = write_gds(cells.build("portage_inv_4"), tmp_path)
    unknown = renamed(ours, tmp_path / "unknown.gds", "portage_inv_4x")
    assert readback.main(["--gds", str(unknown), "--cell", "portage_inv_4x"]) == 1
    assert "no generator for portage_inv_4x" in capsys.readouterr().err


def test_round_trip_compare_refuses_another_top_cell(tmp_path):
    ours = write_gds(cells.build("portage_inv_4"), tmp_path)
    wrong = renamed(ours, tmp_path / "wrong.gds", "portage_tap_1")
    with pytest.raises(roundtrip.RoundTripError, match="top cell is portage_tap_1, not portage_inv_4"):
        roundtrip.compare(wrong, ours, "portage_inv_4")
    with pytest.raises(roundtrip.RoundTripError, match="top cell is portage_tap_1, while"):
        roundtrip.compare(wrong, ours)
    with pytest.raises(roundtrip.RoundTripError, match="top cell is portage_inv_4, while .* has portage_tap_1"):
        roundtrip.compare(ours, wrong)
