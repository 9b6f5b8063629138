import json
import re
import tomllib

import pytest

from portage import cells, template, units
from portage.template import TemplateError

DROP = object()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def toml_text(data):
    lines = [f"{name} = {toml_value(value)}" for name, value in data.items() if not isinstance(value, dict)]
    for name, table in data.items():
        if isinstance(table, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def edited(tmp_path, changes):
    """The real template with changes {(section, key): value}; a one-name key is top level, DROP removes it."""
    data = tomllib.loads(template.TEMPLATE.read_text())
    for (*sections, key), value in changes.items():
        table = data
        for section in sections:
            table = table.setdefault(section, {})
        if value is DROP:
            del table[key]
        else:
            table[key] = value
    path = tmp_path / "tall16.toml"
    path.write_text(toml_text(data))
    return path


def load_with(tmp_path, section, key, value):
    return template.load(edited(tmp_path, {(section, key): value}))


def refused(tmp_path, section, key, value, error=TemplateError):
    """The load error for one changed entry, checked to name the file, the section and the key."""
    path = edited(tmp_path, {(section, key): value})
    with pytest.raises(error) as caught:
        template.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    assert re.search(rf"\[{section}\] {key}\b", message), message
    return message


# the real template

def test_real_template_loads():
    loaded = template.load()
    assert loaded.height == 16 * 340 == 5440
    assert loaded.site_width == 460
    assert loaded.text("site", "name") == "portage_tall"
    assert loaded.span("implants", "tap_nsdm") == (2690, 5060)


def test_written_copy_loads_the_same(tmp_path):
    assert template.load(edited(tmp_path, {})).data == template.load().data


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
    path = tmp_path / "tall16.toml"
    path.write_text(template.TEMPLATE.read_text() + "height = = 5440\n")
    with pytest.raises(TemplateError, match="tall16.toml"):
        template.load(path)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00unit\x80")
    with pytest.raises(TemplateError):
        template.load(path)


# missing entries

def test_missing_height(tmp_path):
    with pytest.raises(TemplateError, match=r"\[row\] height is missing"):
        load_with(tmp_path, "row", "height", DROP)


def test_missing_track_count(tmp_path):
    with pytest.raises(TemplateError, match=r"\[row\] tracks is missing"):
        load_with(tmp_path, "row", "tracks", DROP)


def test_section_that_is_not_a_table(tmp_path):
    with pytest.raises(TemplateError, match=r"\[row\] .* is missing"):
        template.load(edited(tmp_path, {("row",): 5}))


def test_text_that_is_not_a_string(tmp_path):
    assert "must be a string" in refused(tmp_path, "site", "name", 5)


# units and grid

def test_height_one_nanometre_off_grid(tmp_path):
    message = refused(tmp_path, "row", "height", 5441, units.OffGridError)
    assert "[row] height: 5441 nm" in message


def test_site_width_one_nanometre_off_grid(tmp_path):
    assert "[site] width: 461 nm" in refused(tmp_path, "site", "width", 461, units.OffGridError)


def test_site_width_one_grid_step_wider_loads(tmp_path):
    assert load_with(tmp_path, "site", "width", 465).site_width == 465


def test_float_length(tmp_path):
    assert "float" in refused(tmp_path, "site", "width", 460.0, units.UnitError)


def test_float_in_span(tmp_path):
    assert "float" in refused(tmp_path, "implants", "nsdm", [0.0, 2310], units.UnitError)


def test_span_off_grid(tmp_path):
    refused(tmp_path, "implants", "nsdm", [0, 2311], units.OffGridError)


def test_unit_centimicron(tmp_path):
    with pytest.raises(units.UnitError, match="'cum'"):
        template.load(edited(tmp_path, {("unit",): "cum"}))


def test_unit_missing(tmp_path):
    with pytest.raises(units.UnitError, match="None"):
        template.load(edited(tmp_path, {("unit",): DROP}))


@pytest.mark.parametrize("grid", [10, 5.0, "5"])
def test_grid_other_than_five(tmp_path, grid):
    with pytest.raises(units.UnitError, match="grid"):
        template.load(edited(tmp_path, {("grid",): grid}))


def test_height_not_tracks_times_pitch(tmp_path):
    assert "tracks times track pitch, 16 x 340" in refused(tmp_path, "row", "height", 5780)


@pytest.mark.parametrize("tracks", [0, 16.0, "16", True])
def test_track_count_not_a_whole_number(tmp_path, tracks):
    refused(tmp_path, "row", "tracks", tracks)


def test_one_track_row_loads(tmp_path):
    loaded = template.load(edited(tmp_path, {("row", "tracks"): 1, ("row", "track_pitch"): 5440}))
    assert loaded.count("row", "tracks") == 1
    assert loaded.height == 5440


@pytest.mark.parametrize("pitch", [0, -460])
def test_track_pitch_not_above_zero(tmp_path, pitch):
    assert "must be greater than zero" in refused(tmp_path, "tracks", "x_pitch", pitch)


def test_contact_pitch_zero(tmp_path):
    assert "must be greater than zero" in refused(tmp_path, "rails", "contact_pitch", 0)


def test_smallest_track_pitch_loads(tmp_path):
    loaded = load_with(tmp_path, "tracks", "x_pitch", 5)
    assert loaded.on_track(235, 170) and loaded.on_track(240, 170)


# spans

@pytest.mark.parametrize("value", [[0, 2310, 5440], [0], 2310, "ab"])
def test_span_that_is_not_a_pair(tmp_path, value):
    assert "must be a pair" in refused(tmp_path, "implants", "nsdm", value)


def test_missing_span(tmp_path):
    with pytest.raises(TemplateError, match=r"\[implants\] tap_nsdm is missing"):
        load_with(tmp_path, "implants", "tap_nsdm", DROP)


# cases of the bad-input probe

@pytest.mark.parametrize("section, key, value, reason", [
    ("devices", "min_width", -420, "at least 420"),
    ("rails", "metal_width", 0, "greater than zero"),
    ("rails", "metal_width", -960, "greater than zero"),
    ("rails", "local_width", 0, "greater than zero"),
    ("rails", "local_width", -340, "greater than zero"),
    ("rails", "contact_size", 0, "greater than zero"),
    ("rails", "contact_size", -170, "greater than zero"),
    ("implants", "nsdm", [2310, 0], "upward"),
    ("nwell", "bottom", 6000, "inside the row"),
    ("nwell", "top_overhang", -190, "zero or more"),
    ("nwell", "side_overhang", -190, "zero or more"),
])
def test_probe_case_is_refused(tmp_path, section, key, value, reason):
    assert reason in refused(tmp_path, section, key, value)


def test_refused_min_width_never_reaches_the_cdl_reader(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(cells, "read_cdl", lambda *args: calls.append(args))
    path = edited(tmp_path, {("devices", "min_width"): -420})
    with pytest.raises(TemplateError, match=r"\[devices\] min_width"):
        cells.schematic("portage_inv_4", template.load(path))
    assert calls == []


# sizes and pitches

SIZES = [
    ("row", "track_pitch"), ("row", "height"), ("site", "width"), ("tracks", "x_pitch"), ("tracks", "y_pitch"),
    ("rails", "metal_width"), ("rails", "local_width"), ("rails", "contact_size"), ("rails", "contact_pitch"),
    ("taps", "max_distance"),
]


@pytest.mark.parametrize("section, key", SIZES)
def test_size_of_zero_is_refused(tmp_path, section, key):
    assert "must be greater than zero" in refused(tmp_path, section, key, 0)


# the other sizes cannot be 5 without breaking a position or an ordering
@pytest.mark.parametrize("section, key", [
    ("tracks", "x_pitch"), ("rails", "contact_size"), ("rails", "contact_pitch"), ("taps", "max_distance"),
])
def test_smallest_size_loads(tmp_path, section, key):
    assert load_with(tmp_path, section, key, 5).length(section, key) == 5


# clearances and overhangs

CLEARANCES = [("nwell", "top_overhang"), ("nwell", "side_overhang"), ("bands", "edge_clearance")]


@pytest.mark.parametrize("section, key", CLEARANCES)
def test_negative_clearance_is_refused(tmp_path, section, key):
    assert "must be zero or more" in refused(tmp_path, section, key, -5)


@pytest.mark.parametrize("section, key", CLEARANCES)
def test_zero_clearance_loads(tmp_path, section, key):
    assert load_with(tmp_path, section, key, 0).length(section, key) == 0


# vertical positions

@pytest.mark.parametrize("section, key", [("nwell", "bottom"), ("bands", "ndiff_top"), ("bands", "pdiff_bottom")])
@pytest.mark.parametrize("value", [-5, 0, 5440, 5445])
def test_position_outside_the_row_is_refused(tmp_path, section, key, value):
    assert "must lie inside the row" in refused(tmp_path, section, key, value)


@pytest.mark.parametrize("section, key, value", [
    ("bands", "ndiff_top", 5),
    ("nwell", "bottom", 1975),
    ("nwell", "bottom", 2485),
    ("bands", "pdiff_bottom", 5435),
])
def test_position_at_its_limit_loads(tmp_path, section, key, value):
    assert load_with(tmp_path, section, key, value).length(section, key) == value


@pytest.mark.parametrize("section, key, value", [
    ("nwell", "bottom", 1970),
    ("nwell", "bottom", 2490),
    ("bands", "ndiff_top", 2310),
    ("bands", "pdiff_bottom", 2310),
])
def test_bands_out_of_order_are_refused(tmp_path, section, key, value):
    assert "must be less than" in refused(tmp_path, section, key, value)


@pytest.mark.parametrize("value", [-5, 340, 345])
def test_track_origin_outside_the_pitch_is_refused(tmp_path, value):
    assert "y_pitch 340" in refused(tmp_path, "tracks", "y_offset", value)


@pytest.mark.parametrize("value", [0, 335])
def test_track_origin_inside_the_pitch_loads(tmp_path, value):
    assert load_with(tmp_path, "tracks", "y_offset", value).track_y(0) == value


# horizontal positions

@pytest.mark.parametrize("value", [-5, 460])
def test_track_x_offset_outside_the_site_is_refused(tmp_path, value):
    assert "inside the site" in refused(tmp_path, "tracks", "x_offset", value)


@pytest.mark.parametrize("value", [0, 455])
def test_track_x_offset_inside_the_site_loads(tmp_path, value):
    assert load_with(tmp_path, "tracks", "x_offset", value).track_x(0) == value


@pytest.mark.parametrize("value", [-85, 80, 380, 460])
def test_rail_contact_outside_the_site_is_refused(tmp_path, value):
    assert "contact_size 170" in refused(tmp_path, "rails", "contact_x_offset", value)


@pytest.mark.parametrize("value", [85, 375])
def test_rail_contact_at_the_site_edge_loads(tmp_path, value):
    assert load_with(tmp_path, "rails", "contact_x_offset", value).length("rails", "contact_x_offset") == value


# implant spans

IMPLANTS = ["nsdm", "psdm", "tap_psdm", "tap_nsdm", "tap_edge_nsdm", "tap_edge_psdm"]


@pytest.mark.parametrize("key", IMPLANTS)
def test_inverted_span_is_refused(tmp_path, key):
    low, high = template.load().span("implants", key)
    assert "upward" in refused(tmp_path, "implants", key, [high, low])


@pytest.mark.parametrize("key", IMPLANTS)
def test_empty_span_is_refused(tmp_path, key):
    low, _ = template.load().span("implants", key)
    assert "upward" in refused(tmp_path, "implants", key, [low, low])


@pytest.mark.parametrize("value", [[-5, 2310], [0, 5445]])
def test_span_outside_the_row_is_refused(tmp_path, value):
    assert "0 <= low < high <= 5440" in refused(tmp_path, "implants", "nsdm", value)


@pytest.mark.parametrize("value", [[0, 5440], [0, 5], [5435, 5440]])
def test_span_at_the_row_edges_loads(tmp_path, value):
    assert load_with(tmp_path, "implants", "nsdm", value).span("implants", "nsdm") == tuple(value)


# device floors

@pytest.mark.parametrize("key, value", [("min_length", 145), ("min_length", 0)])
def test_length_floor_is_refused(tmp_path, key, value):
    assert "sky130 minimum" in refused(tmp_path, "devices", key, value)


@pytest.mark.parametrize("value", [360, 415, 0])
def test_width_floor_is_refused(tmp_path, value):
    message = refused(tmp_path, "devices", "min_width", value)
    assert "must be at least 420" in message
    assert "sky130_fd_pr__special_nfet_01v8" in message and "model bins start at 420" in message


def test_width_off_grid_below_the_floor_is_refused(tmp_path):
    refused(tmp_path, "devices", "min_width", 419, units.OffGridError)


@pytest.mark.parametrize("key, value", [("min_length", 150), ("min_width", 420)])
def test_device_floor_loads(tmp_path, key, value):
    rules = load_with(tmp_path, "devices", key, value).device_rules()
    assert getattr(rules["sky130_fd_pr__nfet_01v8"], f"{key}_nm") == value
    assert getattr(rules["sky130_fd_pr__pfet_01v8"], f"{key}_nm") == value


def test_one_width_floor_for_both_kinds(tmp_path):
    rules = load_with(tmp_path, "devices", "min_width", 425).device_rules()
    assert rules["sky130_fd_pr__nfet_01v8"].min_width_nm == 425
    assert rules["sky130_fd_pr__pfet_01v8"].min_width_nm == 425


# widest finger, the height of its diffusion band
@pytest.mark.parametrize("changes, nfet, pfet", [
    ({}, 1835, 2815),
    ({("bands", "edge_clearance"): 140}, 1830, 2810),
    ({("bands", "ndiff_top"): 1900}, 1765, 2815),
    ({("bands", "pdiff_bottom"): 2600}, 1835, 2705),
])
def test_widest_device_is_its_band_height(tmp_path, changes, nfet, pfet):
    rules = template.load(edited(tmp_path, changes)).device_rules()
    assert rules["sky130_fd_pr__nfet_01v8"].max_width_nm == nfet
    assert rules["sky130_fd_pr__pfet_01v8"].max_width_nm == pfet


# rail widths

@pytest.mark.parametrize("key, value, reason", [
    ("contact_size", 345, "at most [rails] local_width 340"),
    ("local_width", 965, "at most [rails] metal_width 960"),
    ("metal_width", 5440, "less than [row] height 5440"),
])
def test_rail_width_out_of_order_is_refused(tmp_path, key, value, reason):
    assert reason in refused(tmp_path, "rails", key, value)


@pytest.mark.parametrize("key, value", [("contact_size", 340), ("local_width", 960), ("metal_width", 5435)])
def test_rail_width_at_its_limit_loads(tmp_path, key, value):
    assert load_with(tmp_path, "rails", key, value).length("rails", key) == value


# unknown entries

@pytest.mark.parametrize("section, key, value", [
    ("rails", "contact_spacing", 460),
    ("extra", "width", 5),
    ("rails", "note", "a string"),
])
def test_unknown_entry_is_refused(tmp_path, section, key, value):
    path = edited(tmp_path, {(section, key): value})
    with pytest.raises(TemplateError, match=re.escape(f"{path}: [{section}] {key} is not a template key")):
        template.load(path)


def test_unknown_top_level_number_is_refused(tmp_path):
    path = edited(tmp_path, {("tracks_total",): 16})
    with pytest.raises(TemplateError, match=re.escape(f"{path}: tracks_total is not a template key")):
        template.load(path)
