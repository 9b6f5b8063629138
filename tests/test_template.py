import pytest

from portage import template, units
from portage.template import TemplateError

REAL = template.TEMPLATE.read_text()


def changed(tmp_path, old, new):
    assert REAL.count(old) == 1, old
    path = tmp_path / "tall16.toml"
    path.write_text(REAL.replace(old, new))
    return path


def load_changed(tmp_path, old, new):
    return template.load(changed(tmp_path, old, new))


# the real template

def test_real_template_loads():
    loaded = template.load()
    assert loaded.height == 16 * 340 == 5440
    assert loaded.site_width == 460
    assert loaded.text("site", "name") == "portage_tall"
    assert loaded.span("implants", "tap_nsdm") == (2690, 5060)


def test_track_points():
    loaded = template.load()
    assert (loaded.track_x(0), loaded.track_y(0)) == (230, 170)
    assert (loaded.track_x(2), loaded.track_y(7)) == (1150, 2550)


@pytest.mark.parametrize("x, y, expected", [
    (230, 170, True),
    (690, 2550, True),
    (235, 170, False),
    (225, 170, False),
    (230, 175, False),
    (230, 165, False),
])
def test_on_track(x, y, expected):
    assert template.load().on_track(x, y) is expected


# unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="no such template"):
        template.load(tmp_path / "nokit.toml")


def test_folder_is_refused(tmp_path):
    with pytest.raises(TemplateError):
        template.load(tmp_path)


def test_garbled_toml(tmp_path):
    with pytest.raises(TemplateError, match="tall16.toml"):
        load_changed(tmp_path, "height = 5440", "height = = 5440")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00unit\x80")
    with pytest.raises(TemplateError):
        template.load(path)


# missing entries

def test_missing_height(tmp_path):
    with pytest.raises(TemplateError, match=r"\[row\] height is missing"):
        load_changed(tmp_path, "height = 5440\n", "")


def test_missing_track_count(tmp_path):
    with pytest.raises(TemplateError, match=r"\[row\] tracks is missing"):
        load_changed(tmp_path, "tracks = 16\n", "")


def test_section_that_is_not_a_table(tmp_path):
    section = "[row]\ntracks = 16\ntrack_pitch = 340\nheight = 5440\n"
    assert REAL.count(section) == 1
    path = tmp_path / "tall16.toml"
    path.write_text("row = 5\n" + REAL.replace(section, ""))
    with pytest.raises(TemplateError, match=r"\[row\] .* is missing"):
        template.load(path)


def test_text_that_is_not_a_string(tmp_path):
    loaded = load_changed(tmp_path, 'name = "portage_tall"', "name = 5")
    with pytest.raises(TemplateError, match=r"\[site\] name must be a string"):
        loaded.text("site", "name")


# units and grid

def test_height_one_nanometre_off_grid(tmp_path):
    path = changed(tmp_path, "track_pitch = 340\nheight = 5440", "track_pitch = 340\nheight = 5441")
    with pytest.raises(units.OffGridError, match=r"\[row\] height: 5441 nm"):
        template.load(path)


def test_site_width_one_nanometre_off_grid(tmp_path):
    with pytest.raises(units.OffGridError, match=r"\[site\] width: 461 nm"):
        load_changed(tmp_path, "width = 460\n", "width = 461\n")


def test_site_width_one_grid_step_wider_loads(tmp_path):
    assert load_changed(tmp_path, "width = 460\n", "width = 465\n").site_width == 465


def test_float_length(tmp_path):
    with pytest.raises(units.UnitError, match="float"):
        load_changed(tmp_path, "width = 460\n", "width = 460.0\n")


def test_float_in_span(tmp_path):
    with pytest.raises(units.UnitError, match="float"):
        load_changed(tmp_path, "nsdm = [0, 2310]", "nsdm = [0.0, 2310]")


def test_span_off_grid(tmp_path):
    with pytest.raises(units.OffGridError, match=r"\[implants\] nsdm"):
        load_changed(tmp_path, "nsdm = [0, 2310]", "nsdm = [0, 2311]")


def test_unit_centimicron(tmp_path):
    with pytest.raises(units.UnitError, match="'cum'"):
        load_changed(tmp_path, 'unit = "nm"', 'unit = "cum"')


def test_unit_missing(tmp_path):
    with pytest.raises(units.UnitError, match="None"):
        load_changed(tmp_path, 'unit = "nm"\n', "")


@pytest.mark.parametrize("grid", ["10", "5.0", '"5"'])
def test_grid_other_than_five(tmp_path, grid):
    with pytest.raises(units.UnitError, match="grid"):
        load_changed(tmp_path, "grid = 5\n", f"grid = {grid}\n")


def test_height_not_tracks_times_pitch(tmp_path):
    with pytest.raises(TemplateError, match="tracks times track pitch"):
        load_changed(tmp_path, "height = 5440", "height = 5780")


@pytest.mark.parametrize("tracks", ["0", "16.0", '"16"', "true"])
def test_track_count_not_a_whole_number(tmp_path, tracks):
    with pytest.raises(TemplateError, match=r"\[row\] tracks"):
        load_changed(tmp_path, "tracks = 16\n", f"tracks = {tracks}\n")


def test_one_track_row_loads(tmp_path):
    path = changed(tmp_path, "tracks = 16\ntrack_pitch = 340\nheight = 5440", "tracks = 1\ntrack_pitch = 340\nheight = 340")
    assert template.load(path).height == 340


@pytest.mark.parametrize("pitch", ["0", "-460"])
def test_track_pitch_not_above_zero(tmp_path, pitch):
    with pytest.raises(TemplateError, match=r"\[tracks\] x_pitch must be greater than zero"):
        load_changed(tmp_path, "x_pitch = 460", f"x_pitch = {pitch}")


def test_contact_pitch_zero(tmp_path):
    with pytest.raises(TemplateError, match=r"\[rails\] contact_pitch must be greater than zero"):
        load_changed(tmp_path, "contact_pitch = 460", "contact_pitch = 0")


def test_smallest_track_pitch_loads(tmp_path):
    loaded = load_changed(tmp_path, "x_pitch = 460", "x_pitch = 5")
    assert loaded.on_track(235, 170) and loaded.on_track(240, 170)


# spans

@pytest.mark.parametrize("value", ["[0, 2310, 5440]", "[0]", "2310", '"ab"'])
def test_span_that_is_not_a_pair(tmp_path, value):
    with pytest.raises(TemplateError, match=r"\[implants\] nsdm must be a pair"):
        load_changed(tmp_path, "nsdm = [0, 2310]", f"nsdm = {value}")


def test_missing_span(tmp_path):
    with pytest.raises(TemplateError, match=r"\[implants\] tap_nsdm is missing"):
        load_changed(tmp_path, "tap_nsdm = [2690, 5060]\n", "")
