import os

import gdstk
import pytest

from portage.roundtrip import (
    Comparison,
    RoundTripError,
    compare,
    labels,
    pin_boxes,
    xor_layers,
)

UM = 1e-3


def nm(x: int, y: int) -> tuple[float, float]:
    return (x * UM, y * UM)


def box(x0, y0, x1, y1, layer, datatype):
    return gdstk.rectangle(nm(x0, y0), nm(x1, y1), layer=layer, datatype=datatype)


def text(string, x, y, layer, texttype):
    return gdstk.Label(string, nm(x, y), layer=layer, texttype=texttype)


def cell_shapes(**changes):
    shapes = {
        "boundary": box(0, 0, 1000, 500, 235, 4),
        "li": box(0, 0, 500, 200, 67, 20),
        "li_pin": box(50, 50, 150, 150, 67, 16),
        "li_label": text("A", 100, 100, 67, 5),
        "met1": box(0, 300, 1000, 400, 68, 20),
    }
    shapes.update(changes)
    return [shape for shape in shapes.values() if shape is not None]


def write_gds(path, shapes, name="cellA", precision=1e-9):
    library = gdstk.Library(unit=1e-6, precision=precision)
    cell = library.new_cell(name)
    for shape in shapes:
        cell.add(shape)
    library.write_gds(str(path))
    return path


@pytest.fixture
def reference(tmp_path):
    return write_gds(tmp_path / "ours.gds", cell_shapes())


# equal files

def test_equal_files_pass(tmp_path, reference):
    other = write_gds(tmp_path / "magic.gds", list(reversed(cell_shapes())))

    result = compare(reference, other)

    assert result.ok
    assert result.xor == {}
    assert result.only_first_labels == set()
    assert result.only_second_labels == set()
    assert result.pin_differences == {}
    assert result.report() == ""


def test_hierarchy_is_flattened(tmp_path, reference):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell("child")
    child.add(box(0, 0, 500, 100, 67, 20), text("A", 100, 0, 67, 5))
    top = library.new_cell("cellA")
    top.add(gdstk.Reference(child, nm(0, 100)))
    for shape in cell_shapes(li=box(0, 0, 500, 100, 67, 20), li_label=None):
        top.add(shape)
    library.write_gds(str(tmp_path / "nested.gds"))

    assert xor_layers(reference, tmp_path / "nested.gds") == {}
    assert labels(tmp_path / "nested.gds") == labels(reference)


# polygon xor

def test_box_moved_by_5nm_fails_with_layer_area(tmp_path, reference):
    moved = write_gds(tmp_path / "moved.gds", cell_shapes(li=box(5, 0, 505, 200, 67, 20)))

    assert xor_layers(reference, moved) == {(67, 20): 2 * 5 * 200}
    assert xor_layers(moved, reference) == {(67, 20): 2 * 5 * 200}
    result = compare(reference, moved)
    assert not result.ok
    assert "67/20: 2000 nm^2" in result.report()


@pytest.mark.parametrize("extra_first", [True, False])
def test_layer_in_one_file_only_fails(tmp_path, reference, extra_first):
    extra = write_gds(tmp_path / "extra.gds", cell_shapes(poly=box(0, 0, 100, 500, 66, 20)))
    first, second = (extra, reference) if extra_first else (reference, extra)

    assert xor_layers(first, second) == {(66, 20): 100 * 500}
    result = compare(first, second)
    assert not result.ok
    assert "xor 66/20" in result.report()


def test_text_only_layer_is_not_a_polygon_layer(tmp_path, reference):
    tagged = write_gds(tmp_path / "tagged.gds", cell_shapes(note=text("note", 0, 0, 83, 44)))

    assert xor_layers(reference, tagged) == {}
    assert compare(reference, tagged).only_second_labels == {(83, 44, "note", 0, 0)}


# labels

def test_text_moved_to_another_layer_passes_xor_but_fails_labels(tmp_path, reference):
    relayered = write_gds(tmp_path / "relayered.gds", cell_shapes(li_label=text("A", 100, 100, 66, 5)))

    assert xor_layers(reference, relayered) == {}
    result = compare(reference, relayered)
    assert not result.ok
    assert result.only_first_labels == {(67, 5, "A", 100, 100)}
    assert result.only_second_labels == {(66, 5, "A", 100, 100)}
    report = result.report()
    assert "'A' on 67/5 at (100, 100) only in" in report
    assert "'A' on 66/5 at (100, 100) only in" in report


def test_text_moved_by_5nm_fails(tmp_path, reference):
    moved = write_gds(tmp_path / "moved.gds", cell_shapes(li_label=text("A", 105, 100, 67, 5)))

    result = compare(reference, moved)

    assert not result.ok
    assert result.xor == {}
    assert result.only_first_labels == {(67, 5, "A", 100, 100)}
    assert result.only_second_labels == {(67, 5, "A", 105, 100)}


def test_text_string_changed_fails(tmp_path, reference):
    renamed = write_gds(tmp_path / "renamed.gds", cell_shapes(li_label=text("B", 100, 100, 67, 5)))

    assert compare(renamed, reference).only_first_labels == {(67, 5, "B", 100, 100)}


# pin boxes

def test_pin_box_grown_by_5nm_fails(tmp_path, reference):
    grown = write_gds(tmp_path / "grown.gds", cell_shapes(li_pin=box(50, 50, 155, 150, 67, 16)))

    result = compare(reference, grown)

    assert not result.ok
    assert result.pin_differences == {(67, 16): ([(50, 50, 150, 150)], [(50, 50, 155, 150)])}
    assert "pin box 67/16 (50, 50, 155, 150) only in" in result.report()


def test_pin_boxes_on_122_16_are_compared(tmp_path, reference):
    pwell = write_gds(tmp_path / "pwell.gds", cell_shapes(pwell_pin=box(100, 100, 200, 200, 122, 16)))

    assert pin_boxes(pwell)[(122, 16)] == [(100, 100, 200, 200)]
    assert compare(pwell, reference).pin_differences == {(122, 16): ([(100, 100, 200, 200)], [])}
    assert compare(reference, pwell).pin_differences == {(122, 16): ([], [(100, 100, 200, 200)])}


def test_pin_boxes_are_merged_and_sorted(tmp_path, reference):
    split = write_gds(
        tmp_path / "split.gds",
        cell_shapes(
            li_pin=box(100, 50, 150, 150, 67, 16),
            li_pin_left=box(50, 50, 100, 150, 67, 16),
            met1_pin_high=box(600, 300, 700, 400, 68, 16),
            met1_pin_low=box(200, 300, 300, 400, 68, 16),
        ),
    )

    assert pin_boxes(split) == {
        (67, 16): [(50, 50, 150, 150)],
        (68, 16): [(200, 300, 300, 400), (600, 300, 700, 400)],
    }
    assert compare(reference, split).pin_differences == {
        (68, 16): ([], [(200, 300, 300, 400), (600, 300, 700, 400)])
    }


def test_pin_shape_that_is_not_a_box_raises(tmp_path):
    triangle = gdstk.Polygon([nm(0, 0), nm(100, 0), nm(0, 100)], layer=68, datatype=16)
    path = write_gds(tmp_path / "triangle.gds", cell_shapes(met1_pin=triangle))

    with pytest.raises(RoundTripError, match="not a box"):
        pin_boxes(path)


# comparison record

@pytest.mark.parametrize(
    "changes",
    [
        {"xor": {(67, 20): 25}},
        {"only_first_labels": {(67, 5, "A", 0, 0)}},
        {"only_second_labels": {(67, 5, "A", 0, 0)}},
        {"pin_differences": {(67, 16): ([(0, 0, 5, 5)], [])}},
    ],
)
def test_any_single_difference_is_not_ok(changes):
    fields = {"xor": {}, "only_first_labels": set(), "only_second_labels": set(), "pin_differences": {}}
    fields.update(changes)

    result = Comparison(**fields)

    assert not result.ok
    assert len(result.report().splitlines()) == 1


def test_report_names_every_difference():
    result = Comparison(
        xor={(68, 20): 100, (67, 20): 25},
        only_first_labels={(67, 5, "A", 100, 100)},
        only_second_labels={(66, 5, "A", 100, 100)},
        pin_differences={(67, 16): ([(50, 50, 150, 150)], [(50, 50, 155, 150)])},
        first_name="ours.gds",
        second_name="magic.gds",
    )

    assert result.report().splitlines() == [
        "xor 67/20: 25 nm^2 differ",
        "xor 68/20: 100 nm^2 differ",
        "label 'A' on 67/5 at (100, 100) only in ours.gds",
        "label 'A' on 66/5 at (100, 100) only in magic.gds",
        "pin box 67/16 (50, 50, 150, 150) only in ours.gds",
        "pin box 67/16 (50, 50, 155, 150) only in magic.gds",
    ]


# bad inputs

@pytest.mark.parametrize("function", [xor_layers, compare])
@pytest.mark.parametrize("missing_first", [True, False])
def test_missing_file_raises(tmp_path, reference, function, missing_first):
    missing = tmp_path / "missing.gds"
    arguments = (missing, reference) if missing_first else (reference, missing)

    with pytest.raises(RoundTripError, match="missing.gds"):
        function(*arguments)


@pytest.mark.parametrize("function", [labels, pin_boxes])
def test_missing_file_raises_for_single_file_reads(tmp_path, function):
    with pytest.raises(RoundTripError, match="missing.gds"):
        function(tmp_path / "missing.gds")


def test_random_bytes_raise(tmp_path, reference):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(2048))

    with pytest.raises(RoundTripError, match="garbled.gds"):
        compare(reference, garbled)
    with pytest.raises(RoundTripError, match="garbled.gds"):
        labels(garbled)


def test_truncated_gds_raises(tmp_path, reference):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(reference.read_bytes()[:150])

    with pytest.raises(RoundTripError, match="truncated.gds"):
        xor_layers(truncated, reference)


def test_two_top_cells_raise(tmp_path, reference):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("cellA").add(*cell_shapes())
    library.new_cell("stray").add(box(0, 0, 100, 100, 67, 20))
    library.write_gds(str(tmp_path / "two.gds"))

    with pytest.raises(RoundTripError, match="two.gds: expected one top cell, found 2"):
        compare(reference, tmp_path / "two.gds")
    with pytest.raises(RoundTripError, match="found 2"):
        pin_boxes(tmp_path / "two.gds")


def test_no_cell_raises(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.write_gds(str(tmp_path / "empty.gds"))

    with pytest.raises(RoundTripError, match="found 0"):
        labels(tmp_path / "empty.gds")


@pytest.mark.parametrize("fine_first", [True, False])
def test_database_unit_other_than_1nm_raises(tmp_path, reference, fine_first):
    fine = write_gds(tmp_path / "fine.gds", cell_shapes(), precision=5e-10)
    first, second = (fine, reference) if fine_first else (reference, fine)

    with pytest.raises(RoundTripError, match="fine.gds: database unit"):
        xor_layers(first, second)


def test_equal_database_units_other_than_1nm_raise(tmp_path):
    first = write_gds(tmp_path / "first.gds", cell_shapes(), precision=1e-10)
    second = write_gds(tmp_path / "second.gds", cell_shapes(), precision=1e-10)

    with pytest.raises(RoundTripError, match="database unit"):
        compare(first, second)
