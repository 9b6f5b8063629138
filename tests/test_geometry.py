import pytest

from portage.geometry import (
    RASTER_LIMIT,
    GeometryError,
    Rect,
    Region,
    bloat_all,
    bloat_or,
    bridge,
    close,
    polygon_rects,
    squares_grid,
)
from portage.units import CENTIMICRON, Length, OffGridError, RangeError, UnitError, nm


def region(*boxes):
    return Region(Rect(*box) for box in boxes)


def boxes(shape):
    return [(rect.x0, rect.y0, rect.x1, rect.y1) for rect in shape.rects()]


def ring(x, y, hole_width, hole_height, wall=50):
    return region(
        (x, y, x + hole_width + 2 * wall, y + wall),
        (x, y + wall, x + wall, y + wall + hole_height),
        (x + wall + hole_width, y + wall, x + hole_width + 2 * wall, y + wall + hole_height),
        (x, y + wall + hole_height, x + hole_width + 2 * wall, y + hole_height + 2 * wall),
    )


# rect


def test_rect_measures():
    rect = Rect(0, 0, 100, 40)
    assert (rect.width, rect.height, rect.area) == (100, 40, 4000)


def test_rect_accepts_declared_lengths_and_stores_ints():
    rect = Rect(nm(0), 0, nm(10), 5)
    assert rect == Rect(0, 0, 10, 5)
    assert type(rect.x0) is int


@pytest.mark.parametrize("corners", [(0, 0, 0, 10), (0, 0, 10, 0), (10, 0, 5, 10), (0, 10, 10, 5)])
def test_rect_without_extent_fails(corners):
    with pytest.raises(GeometryError):
        Rect(*corners)


def test_rect_one_step_wide_passes():
    assert Rect(0, 0, 5, 5).area == 25


def test_rect_off_grid_names_the_corner():
    with pytest.raises(OffGridError, match=r"^rect x1: 1001 nm is off the 5 nm grid$"):
        Rect(0, 0, 1001, 10)


def test_named_rect_prefixes_the_shape():
    with pytest.raises(OffGridError, match=r"^poly rect x0: 1003 nm is off the 5 nm grid$"):
        Rect.named("poly", 1003, 0, 2000, 150)
    with pytest.raises(GeometryError, match=r"^poly rect: y0 150 is not below y1 150$"):
        Rect.named("poly", 0, 150, 2000, 150)
    assert Rect.named("poly", 0, 0, 2000, 150) == Rect(0, 0, 2000, 150)


@pytest.mark.parametrize("value", ["100", None, 5.0, True])
def test_rect_garbled_coordinate_fails(value):
    with pytest.raises(UnitError):
        Rect(0, 0, value, 10)


def test_rect_length_in_other_unit_fails():
    with pytest.raises(UnitError, match="centimicron"):
        Rect(0, 0, Length(10, CENTIMICRON), 10)


def test_rect_moves():
    rect = Rect(10, 20, 50, 40)
    assert rect.translated(-15, 5) == Rect(-5, 25, 35, 45)
    assert rect.mirrored_x() == Rect(-50, 20, -10, 40)
    assert rect.mirrored_y() == Rect(10, -40, 50, -20)
    assert rect.mirrored_x().mirrored_x() == rect
    with pytest.raises(OffGridError):
        rect.translated(1, 0)


def test_rect_center_on_and_off_grid():
    assert Rect(0, 0, 10, 20).center == (5, 10)
    assert Rect(-20, -10, 0, 0).center == (-10, -5)
    with pytest.raises(OffGridError):
        _ = Rect(0, 0, 15, 20).center
    with pytest.raises(OffGridError):
        _ = Rect(0, 0, 20, 5).center


def test_rect_contains_point_up_to_its_edge():
    rect = Rect(0, 0, 100, 50)
    assert rect.contains_point(0, 0) and rect.contains_point(100, 50) and rect.contains_point(40, 20)
    assert not rect.contains_point(105, 20)
    assert not rect.contains_point(40, -5)
    with pytest.raises(OffGridError):
        rect.contains_point(101, 20)


def test_rects_sort_and_hash():
    assert sorted([Rect(5, 0, 10, 5), Rect(0, 5, 5, 10), Rect(0, 0, 5, 5)])[0] == Rect(0, 0, 5, 5)
    assert len({Rect(0, 0, 5, 5), Rect(0, 0, 5, 5)}) == 1


# polygons


L_SHAPE = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 400), (0, 400)]


def test_polygon_becomes_maximal_strips():
    assert [(r.x0, r.y0, r.x1, r.y1) for r in polygon_rects(L_SHAPE)] == [(0, 0, 300, 100), (0, 100, 100, 400)]


def test_polygon_closing_point_is_optional():
    assert polygon_rects(L_SHAPE + [L_SHAPE[0]]) == polygon_rects(L_SHAPE)
    assert Region.from_polygon(L_SHAPE) == region((0, 0, 300, 100), (0, 100, 100, 400))


def test_polygon_u_shape():
    u_shape = [(0, 0), (300, 0), (300, 200), (200, 200), (200, 100), (100, 100), (100, 200), (0, 200)]
    assert boxes(Region.from_polygon(u_shape)) == [(0, 0, 300, 100), (0, 100, 100, 200), (200, 100, 300, 200)]


def test_polygon_diagonal_edge_names_the_edge():
    with pytest.raises(GeometryError, match=r"edge 1 \(300, 0\) -> \(250, 100\) is neither horizontal nor vertical"):
        polygon_rects([(0, 0), (300, 0), (250, 100), (0, 100)])


def test_polygon_off_grid_vertex_fails():
    with pytest.raises(OffGridError, match="polygon point 2 y: 101 nm"):
        polygon_rects([(0, 0), (300, 0), (300, 101), (0, 101)])


@pytest.mark.parametrize(
    "points",
    [
        [(0, 0), (300, 0), (300, "100"), (0, 100)],
        [(0, 0), (300, 0), (300, None), (0, 100)],
        [(0, 0), (300, 0), (300, 100.0), (0, 100)],
    ],
)
def test_polygon_garbled_coordinate_fails(points):
    with pytest.raises(UnitError):
        polygon_rects(points)


@pytest.mark.parametrize(
    "points",
    [
        None,
        "0,0 10,0 10,10 0,10",
        [(0, 0), (300, 0), None, (0, 100)],
        [(0, 0), (300, 0), (0, 100)],
        [(0, 0), (300, 0), (300, 0), (300, 100), (0, 100)],
        [(0, 0), (300, 0), (600, 0), (300, 0)],
    ],
)
def test_polygon_malformed_fails(points):
    with pytest.raises(GeometryError):
        polygon_rects(points)


# region


def test_strips_are_maximal_and_independent_of_input_order():
    pieces = [(0, 0, 50, 50), (50, 0, 100, 50), (0, 50, 100, 100), (100, 0, 150, 20)]
    forward = Region(Rect(*piece) for piece in pieces)
    backward = Region(Rect(*piece) for piece in reversed(pieces))
    assert boxes(forward) == boxes(backward) == [(0, 0, 150, 20), (0, 20, 100, 100)]
    assert forward == backward and hash(forward) == hash(backward)


def test_strips_merge_vertically_only_with_equal_extent():
    stacked = region((0, 0, 100, 30), (0, 30, 100, 60), (0, 60, 90, 100))
    assert boxes(stacked) == [(0, 0, 100, 60), (0, 60, 90, 100)]


def test_strips_of_a_t_shape_sorted_by_bottom_then_left():
    tee = region((100, 0, 200, 300), (0, 300, 300, 400))
    assert boxes(tee) == [(100, 0, 200, 300), (0, 300, 300, 400)]
    notched = region((0, 0, 100, 100), (200, 0, 300, 100), (0, 100, 300, 150))
    assert boxes(notched) == [(0, 0, 100, 100), (200, 0, 300, 100), (0, 100, 300, 150)]


def test_region_measures():
    shape = region((0, 0, 100, 100), (50, 50, 200, 80))
    assert shape.area() == 100 * 100 + 100 * 30
    assert shape.bbox() == Rect(0, 0, 200, 100)
    assert shape and not shape.is_empty()
    assert Region().bbox() is None and Region().area() == 0 and not Region()


def test_region_refuses_garbled_items():
    with pytest.raises(GeometryError):
        Region([Rect(0, 0, 5, 5), (0, 0, 5, 5)])
    with pytest.raises(GeometryError):
        Region(None)
    with pytest.raises(GeometryError):
        Region("rect")


WIDE = region((0, 0, 100, 50))
TALL = region((50, 20, 200, 80))


@pytest.mark.parametrize("first, second", [(WIDE, TALL), (TALL, WIDE)])
def test_set_operations_on_unequal_overlapping_rects(first, second):
    assert boxes(first | second) == [(0, 0, 100, 20), (0, 20, 200, 50), (50, 50, 200, 80)]
    assert boxes(first & second) == [(50, 20, 100, 50)]
    assert boxes(first ^ second) == [(0, 0, 100, 20), (0, 20, 50, 50), (100, 20, 200, 50), (50, 50, 200, 80)]
    assert (first | second).area() == first.area() + second.area() - (first & second).area()


def test_difference_in_both_orders():
    assert boxes(WIDE - TALL) == [(0, 0, 100, 20), (0, 20, 50, 50)]
    assert boxes(TALL - WIDE) == [(100, 20, 200, 50), (50, 50, 200, 80)]
    assert (WIDE - WIDE).is_empty()


def test_region_moves():
    shape = region((0, 0, 300, 100), (0, 100, 100, 400))
    assert boxes(shape.translated(10, -20)) == [(10, -20, 310, 80), (10, 80, 110, 380)]
    assert boxes(shape.mirrored_x()) == [(-300, 0, 0, 100), (-100, 100, 0, 400)]
    assert boxes(shape.mirrored_y()) == [(0, -400, 100, -100), (0, -100, 300, 0)]
    assert shape.mirrored_y().mirrored_y() == shape
    assert shape.mirrored_x() == Region(rect.mirrored_x() for rect in shape.rects())


def test_components_join_through_edges_and_overlap_but_not_corners():
    # corner-only contact makes two pieces, as Magic's bloat-all flood crosses shared edges only
    corner = region((0, 0, 100, 100), (100, 100, 200, 200))
    assert [boxes(part) for part in corner.components()] == [[(0, 0, 100, 100)], [(100, 100, 200, 200)]]
    edge = region((0, 0, 100, 100), (100, 95, 200, 200))
    assert len(edge.components()) == 1
    apart = region((0, 0, 100, 100), (105, 0, 200, 100), (0, 300, 50, 350))
    assert [part.bbox() for part in apart.components()] == [
        Rect(0, 0, 100, 100), Rect(105, 0, 200, 100), Rect(0, 300, 50, 350)
    ]
    assert Region().components() == []


# grow and shrink


L_REGION = region((0, 0, 300, 100), (0, 100, 100, 400))


def test_grow_l_shape():
    assert boxes(L_REGION.grow(20)) == [(-20, -20, 320, 120), (-20, 120, 120, 420)]


def test_shrink_l_shape():
    assert boxes(L_REGION.shrink(20)) == [(20, 20, 280, 80), (20, 80, 80, 380)]


def test_grow_then_shrink_fills_notch_up_to_twice_the_distance():
    notch = region((0, 0, 100, 100), (140, 0, 240, 100))
    assert boxes(notch.grow(20).shrink(20)) == [(0, 0, 240, 100)]
    wider = region((0, 0, 100, 100), (145, 0, 245, 100))
    assert wider.grow(20).shrink(20) == wider


@pytest.mark.parametrize("arm, kept", [(35, None), (40, None), (45, (220, 20, 225, 380))])
def test_shrink_removes_arms_up_to_twice_the_distance(arm, kept):
    comb = region((0, 0, 160, 400), (160, 200, 160 + 40, 220), (160 + 40, 0, 160 + 40 + arm, 400))
    result = comb.shrink(20)
    assert (20, 20, 140, 380) in boxes(result)
    assert len(result.components()) == (2 if kept else 1)
    if kept:
        assert kept in boxes(result)


def test_grow_and_shrink_distances():
    assert L_REGION.grow(0) == L_REGION and L_REGION.shrink(0) == L_REGION
    assert Region().grow(10).is_empty()
    with pytest.raises(GeometryError):
        L_REGION.grow(-5)
    with pytest.raises(OffGridError):
        L_REGION.shrink(7)
    with pytest.raises(UnitError):
        L_REGION.grow(5.0)


# bloat-or


SOURCE = region((0, 0, 1000, 1000))
LOWER_RIGHT = region((1000, 0, 2000, 500))
UPPER_RIGHT = region((1000, 500, 2000, 1000))


def test_bloat_or_two_neighbours_on_one_side_far_one_below():
    # each piece of the right side moves by the distance of its own neighbour; the
    # bottom edge then runs on by the distance of the lowest right neighbour
    result = bloat_or(SOURCE, 15, [(LOWER_RIGHT, 30), (UPPER_RIGHT, 10)])
    assert boxes(result) == [(-15, -15, 1030, 500), (-15, 500, 1010, 1015)]
    assert bloat_or(SOURCE, 15, [(UPPER_RIGHT, 10), (LOWER_RIGHT, 30)]) == result


def test_bloat_or_two_neighbours_on_one_side_far_one_above():
    result = bloat_or(SOURCE, 15, [(UPPER_RIGHT, 30), (LOWER_RIGHT, 10)])
    assert boxes(result) == [(-15, -15, 1010, 500), (-15, 500, 1030, 1015)]
    assert bloat_or(SOURCE, 15, [(LOWER_RIGHT, 10), (UPPER_RIGHT, 30)]) == result


def test_bloat_or_zero_distance_keeps_edges_in_place():
    result = bloat_or(SOURCE, 0, [(LOWER_RIGHT, 30)])
    assert boxes(result) == [(0, 0, 1030, 500), (0, 500, 1000, 1000)]


def test_bloat_or_corners_follow_magic_tiles():
    # an L of two tiles: the inner corner is filled by both tiles' strips
    shape = region((0, 0, 300, 100), (0, 100, 100, 400))
    assert bloat_or(shape, 10, []) == shape.grow(10)


def test_bloat_or_refuses_overlaps_and_garbled_neighbours():
    with pytest.raises(GeometryError):
        bloat_or(SOURCE, 15, [(region((900, 0, 1100, 100)), 30)])
    with pytest.raises(GeometryError):
        bloat_or(SOURCE, 15, [(LOWER_RIGHT, 30), (region((1500, 400, 1600, 600)), 10)])
    with pytest.raises(GeometryError):
        bloat_or(SOURCE, 15, [LOWER_RIGHT])
    with pytest.raises(GeometryError):
        bloat_or(SOURCE, 15, [(Rect(1000, 0, 2000, 500), 30)])
    with pytest.raises(GeometryError):
        bloat_or(SOURCE, -5, [])
    with pytest.raises(UnitError):
        bloat_or(SOURCE, 15, [(LOWER_RIGHT, "30")])


# bloat-all


def test_bloat_all_on_one_plane_takes_source_and_pieces_sharing_an_edge():
    gate = region((100, 0, 200, 100))
    diffusion = region(
        (0, 0, 100, 100), (200, 0, 300, 100), (300, 0, 400, 100), (0, 300, 100, 400), (200, 100, 300, 200)
    )
    result = bloat_all(gate, diffusion)
    assert boxes(result) == [(0, 0, 400, 100), (200, 100, 300, 200)]


def test_bloat_all_ignores_corner_contact():
    gate = region((100, 100, 200, 200))
    assert bloat_all(gate, region((200, 200, 300, 300))) == gate


def test_bloat_all_across_planes_takes_overlapped_pieces_and_the_source():
    wells = region((0, 0, 500, 500), (600, 0, 900, 500), (500, 0, 505, 5))
    assert boxes(bloat_all(region((100, 100, 200, 200)), wells)) == [(0, 0, 505, 5), (0, 5, 500, 500)]
    overhang = region((400, 100, 550, 200))
    assert boxes(bloat_all(overhang, wells)) == [
        (0, 0, 505, 5), (0, 5, 500, 100), (0, 100, 550, 200), (0, 200, 500, 500)
    ]
    assert bloat_all(Region(), wells).is_empty()
    with pytest.raises(GeometryError):
        bloat_all(overhang, [Rect(0, 0, 5, 5)])


# squares-grid


@pytest.mark.parametrize(
    "side, cuts",
    [
        (170, [(0, 0, 170, 170)]),
        (335, [(80, 80, 250, 250)]),
        (340, [(85, 85, 255, 255)]),
        (505, [(165, 165, 335, 335)]),
        (510, [(0, 0, 170, 170), (340, 0, 510, 170), (0, 340, 170, 510), (340, 340, 510, 510)]),
        (515, [(0, 0, 170, 170), (340, 0, 510, 170), (0, 340, 170, 510), (340, 340, 510, 510)]),
    ],
)
def test_squares_grid_on_squares(side, cuts):
    assert boxes(squares_grid(region((0, 0, side, side)), 0, 170, 170)) == cuts


def test_squares_grid_square_just_too_small():
    assert squares_grid(region((0, 0, 165, 165)), 0, 170, 170).is_empty()


def test_squares_grid_339_square_is_off_grid():
    with pytest.raises(OffGridError):
        squares_grid(region((0, 0, 339, 339)), 0, 170, 170)


def test_squares_grid_long_strip():
    cuts = squares_grid(region((0, 0, 170, 1190)), 0, 170, 170)
    assert boxes(cuts) == [(0, y, 170, y + 170) for y in (0, 340, 680, 1020)]


@pytest.mark.parametrize(
    "tile, cut",
    [((235, 650, 405, 820), (235, 650, 405, 820)), ((500, 1000, 840, 1340), (585, 1085, 755, 1255))],
)
def test_squares_grid_matches_observed_magic_cuts(tile, cut):
    assert boxes(squares_grid(region(tile), 0, 170, 170)) == [cut]


def test_squares_grid_with_border_centres_on_the_cut_grid():
    assert boxes(squares_grid(region((0, 0, 500, 280)), 40, 200, 200)) == [(150, 40, 350, 240)]


def test_squares_grid_strip_ending_on_contact_is_shortened():
    # the strip under the pad loses one separation at its joined end before its cuts are placed
    pad_and_strip = region((0, 0, 170, 700), (0, 700, 600, 1300))
    assert boxes(squares_grid(pad_and_strip, 0, 170, 170)) == [
        (0, 10, 170, 180), (0, 350, 170, 520),
        (45, 745, 215, 915), (385, 745, 555, 915), (45, 1085, 215, 1255), (385, 1085, 555, 1255),
    ]


def test_squares_grid_off_its_grid_falls_back_to_the_exact_tile():
    # magic paints a contact tile of exactly one cut even where its grid has no room
    assert boxes(squares_grid(region((5, 0, 175, 170)), 0, 170, 170, 10, 10)) == [(5, 0, 175, 170)]
    assert squares_grid(region((5, 0, 175, 175)), 0, 170, 170, 10, 10).is_empty()


@pytest.mark.parametrize("size", [0, -5])
def test_squares_grid_refuses_a_size_that_is_not_above_zero(size):
    with pytest.raises(GeometryError, match=rf"^squares-grid size: {size} nm must be greater than zero$"):
        squares_grid(region((0, 0, 170, 170)), 0, size, 170)


def test_squares_grid_refuses_bad_parameters():
    with pytest.raises(GeometryError):
        squares_grid(region((0, 0, 170, 170)), 0, 0, 170)
    with pytest.raises(GeometryError):
        squares_grid(region((0, 0, 170, 170)), -5, 170, 170)
    with pytest.raises(OffGridError):
        squares_grid(region((0, 0, 170, 170)), 0, 170, 170, 3)
    with pytest.raises(UnitError):
        squares_grid(region((0, 0, 170, 170)), None, 170, 170)


# close


def test_close_fills_a_hole_just_below_the_area():
    shape = ring(0, 0, 500, 525)
    assert boxes(close(shape, 262505)) == [(0, 0, 600, 625)]


def test_close_keeps_a_hole_at_or_above_the_area():
    shape = ring(0, 0, 500, 525)
    assert close(shape, 262500) == shape
    assert close(shape, 262495) == shape


@pytest.mark.parametrize("small_first", [True, False])
def test_close_fills_only_the_smaller_of_two_holes(small_first):
    small, large = ring(0, 0, 100, 100), ring(0, 0, 300, 300)
    if small_first:
        shape = small | large.translated(1000, 0)
        expected = region((0, 0, 200, 200)) | large.translated(1000, 0)
    else:
        shape = large | small.translated(1000, 0)
        expected = large | region((1000, 0, 1200, 200))
    assert close(shape, 20000) == expected


def test_close_never_fills_open_space():
    open_ring = ring(0, 0, 100, 100) - region((50, 0, 100, 50))
    assert close(open_ring, 10**9) == open_ring


def test_close_fills_a_hole_touching_outside_only_at_a_corner():
    shape = region((0, 0, 30, 10), (0, 10, 10, 30), (20, 10, 30, 20), (10, 20, 20, 30))
    assert boxes(close(shape, 1000)) == [(0, 0, 30, 20), (0, 20, 20, 30)]


@pytest.mark.parametrize(
    "area, error", [(0, GeometryError), (-25, GeometryError), (265000.0, UnitError), (True, UnitError)]
)
def test_close_refuses_bad_area(area, error):
    with pytest.raises(error):
        close(ring(0, 0, 100, 100), area)


# bridge


def squares(gap_x, gap_y):
    return region((0, 0, 500, 500), (500 + gap_x, 500 + gap_y, 1500, 1500))


def test_bridge_catecorner_gap_just_below_spacing():
    assert boxes(bridge(squares(375, 375), 380, 380)) == [
        (0, 0, 500, 495), (0, 495, 1255, 500), (120, 500, 1255, 875), (120, 875, 1500, 880), (875, 880, 1500, 1500)
    ]


@pytest.mark.parametrize("gap", [380, 385])
def test_bridge_catecorner_gap_at_or_above_spacing(gap):
    assert bridge(squares(gap, gap), 380, 380) == squares(gap, gap)


def test_bridge_corners_touching():
    assert boxes(bridge(squares(0, 0), 380, 380)) == [
        (0, 0, 500, 310), (0, 310, 830, 500), (170, 500, 1500, 690), (500, 690, 1500, 1500)
    ]


def test_bridge_unequal_gaps_in_both_orders():
    assert boxes(bridge(squares(100, 300), 380, 380)) == [
        (0, 0, 500, 460), (0, 460, 980, 500), (120, 500, 980, 800), (120, 800, 1500, 840), (600, 840, 1500, 1500)
    ]
    assert boxes(bridge(squares(300, 100), 380, 380)) == [
        (0, 0, 500, 120), (0, 120, 840, 500), (460, 500, 840, 600), (460, 600, 1500, 980), (800, 980, 1500, 1500)
    ]


def test_bridge_widens_a_pinch():
    pinch = region((0, 0, 500, 500), (450, 450, 1000, 1000))
    assert boxes(bridge(pinch, 380, 380)) == [
        (0, 0, 500, 285), (0, 285, 765, 450), (0, 450, 1000, 500), (185, 500, 1000, 665), (450, 665, 1000, 1000)
    ]


def test_bridge_lower_right_corner_looks_below_the_left_end():
    # magic tests the tile under the left end of a bottom edge, so this step is
    # taken for an outer corner and bridged to the block on the right
    step = region((0, 500, 500, 1000), (100, 0, 500, 500), (600, 0, 1000, 400))
    assert (500, 400, 955, 640) in boxes(bridge(step, 380, 380) - step)
    mirrored = region((0, 500, 500, 1000), (0, 0, 400, 500), (600, 0, 1000, 400))
    assert bridge(mirrored, 380, 380) == mirrored


def test_bridge_refuses_bad_distances():
    with pytest.raises(GeometryError):
        bridge(squares(0, 0), 0, 380)
    with pytest.raises(OffGridError):
        bridge(squares(0, 0), 380, 383)
    with pytest.raises(GeometryError):
        bridge([Rect(0, 0, 5, 5)], 380, 380)


# limits

def test_rect_beyond_gds_range_names_the_shape():
    with pytest.raises(RangeError, match=r"^poly rect \(0, 0, 1099511627775, 170\): poly rect x1: .* signed 32-bit"):
        Rect.named("poly", 0, 0, 2**40 - 1, 170)


def test_rect_at_the_gds_range_passes():
    assert Rect(2**31 - 173, 0, 2**31 - 3, 170).x1 == 2**31 - 3


def test_derived_box_beyond_gds_range_names_the_layer():
    from portage.gdswrite import gds_shapes
    from portage.layout import Layout

    layout = Layout("edge")
    layout.paint("ndiff", Rect(2**31 - 1003, 0, 2**31 - 3, 420))
    with pytest.raises(RangeError, match=r"^edge 93/44: .*beyond the signed 32-bit range"):
        gds_shapes(layout)


def test_raster_just_within_the_limit_passes():
    side = 4096 * 5
    assert RASTER_LIMIT == 4096 * 4096
    shape = region((0, 0, 5, 5), (side - 5, side - 5, side, side))
    assert len(shape.rects()) == 2


@pytest.mark.parametrize("far", [(4097 * 5, 4096 * 5), (4096 * 5, 4097 * 5)])
def test_raster_one_step_past_the_limit_fails(far):
    with pytest.raises(GeometryError, match=r"raster of 409[67] x 409[67] grid points, above the limit of 16777216"):
        region((0, 0, 5, 5), (far[0] - 5, far[1] - 5, *far))


def test_shapes_50_um_apart_are_refused_before_any_raster():
    near = Region([Rect(0, 0, 100, 100)])
    far = Region([Rect(50000, 50000, 50100, 50100)])
    with pytest.raises(GeometryError, match="10020 x 10020"):
        near | far
