"""Every neighbour walk of the geometry core ends: a looping link raises GeometryError instead of hanging.

Each call that could hang runs in a daemon thread with a join timeout, so a
missing bound fails the test instead of stopping the run.
"""

import ctypes
import hashlib
import importlib.util
import random
import threading

import pytest

from portage import geometry
from portage.geometry import GeometryError, Rect, Region, bloat_all, bridge, close, squares_grid

TIMEOUT = 20


def bounded(call, timeout=TIMEOUT):
    """call() in a daemon thread; fails the test if it has not returned within the timeout."""
    outcome = {}

    def run():
        try:
            outcome["value"] = call()
        except BaseException as error:  # handed back to the test
            outcome["error"] = error

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    thread.join(timeout)
    if thread.is_alive():
        # stop the spinning thread so it does not eat the rest of the run
        ctypes.pythonapi.PyThreadState_SetAsyncExc(ctypes.c_ulong(thread.ident), ctypes.py_object(SystemExit))
        thread.join(5)
        pytest.fail(f"the call did not return within {timeout} s: a walk has no bound")
    if "error" in outcome:
        raise outcome["error"]
    return outcome.get("value")


def region(*boxes):
    return Region(Rect(*box) for box in boxes)


# tiles of several heights and offsets, so that a search over the middle follows every link
STAGGERED = region(
    (0, 0, 200, 100), (300, 0, 500, 150), (600, 50, 800, 200),
    (100, 200, 400, 300), (450, 250, 700, 400), (0, 350, 250, 450),
    (300, 450, 550, 600), (650, 500, 800, 650),
)


def plane_of(shape, margin=100):
    window = geometry._Window.around([shape._strips], margin)
    return geometry._TilePlane(window, window.mask(shape._strips))


def overlapping(plane, x0, y0, x1, y1):
    return {
        tile for tile, (left, bottom, right, top) in enumerate(plane.boxes)
        if left < x1 and right > x0 and bottom < y1 and top > y0
    }


def middle(plane):
    window = plane.window
    return window.cell_x(50), window.cell_y(25), window.cell_x(750), window.cell_y(625)


def self_link(monkeypatch, name):
    calls = []

    def looping(self, tile):
        calls.append(tile)
        return tile

    monkeypatch.setattr(geometry._TilePlane, name, looping)
    return calls


def test_search_reports_each_overlapping_tile_once():
    plane = plane_of(STAGGERED)
    area = middle(plane)
    order = bounded(lambda: plane.search(*area))
    assert len(order) == len(set(order))
    assert set(order) == overlapping(plane, *area)


@pytest.mark.parametrize("link", ["lb", "tr", "bl"])
def test_search_with_a_self_link_names_the_walk(monkeypatch, link):
    plane = plane_of(STAGGERED)
    area = middle(plane)
    calls = self_link(monkeypatch, link)
    # a link back to the tile reports it again, or for bl spins on the walk back left
    with pytest.raises(GeometryError, match=r"tile search, .*: walk passed \d+ steps; a neighbour link loops"):
        bounded(lambda: plane.search(*area))
    assert calls, f"the search never followed {link}"


@pytest.mark.parametrize("link", ["lb", "tr", "bl"])
def test_bridge_with_a_self_link_names_the_walk(monkeypatch, link):
    # squares catecorner under the bridge spacing, so bridge searches beyond each corner
    squares = region((0, 0, 500, 500), (875, 875, 1500, 1500), (100, 1700, 400, 2000), (1600, 100, 1900, 400))
    self_link(monkeypatch, link)
    with pytest.raises(GeometryError, match=r"tile search.*walk passed \d+ steps"):
        bounded(lambda: bridge(squares, 380, 380))


def test_self_lb_beside_a_taller_tile_stops_the_walk_down_the_right_side(monkeypatch):
    # the tile right of the first one starts above the area, so the search walks down from it
    shape = region((0, 0, 100, 1000), (200, 600, 300, 1000), (0, 1200, 300, 1300))
    plane = plane_of(shape)
    window = plane.window
    area = (window.cell_x(50), window.cell_y(100), window.cell_x(250), window.cell_y(500))
    self_link(monkeypatch, "lb")
    with pytest.raises(GeometryError, match="tile search, down the right side to the area: walk passed"):
        bounded(lambda: plane.search(*area))


def test_tr_looping_left_of_the_area_stops_the_walk_right(monkeypatch):
    # under a wide tile the next row starts in a narrow tile wholly left of the area
    shape = region((0, 0, 40, 400), (0, 400, 300, 500))
    plane = plane_of(shape)
    window = plane.window
    area = (window.cell_x(50), window.cell_y(100), window.cell_x(250), window.cell_y(450))
    real = geometry._TilePlane.tr
    monkeypatch.setattr(
        geometry._TilePlane, "tr", lambda self, tile: tile if self.right(tile) <= area[0] else real(self, tile)
    )
    with pytest.raises(GeometryError, match="tile search, right to the area's left side: walk passed"):
        bounded(lambda: plane.search(*area))


def test_planted_lb_fault_names_the_walk(monkeypatch):
    # the fault as drawn: lb looks one cell above the tile's bottom, so it finds the tile itself or the one above
    def upward(self, tile):
        x0, y0, x1, y1 = self.boxes[tile]
        return self.at(x0, y0 + 1)

    monkeypatch.setattr(geometry._TilePlane, "lb", upward)
    plane = plane_of(STAGGERED)
    with pytest.raises(GeometryError, match="tile search"):
        bounded(lambda: plane.search(*middle(plane)))


def test_rt_is_followed_once_per_tile_and_never_walked(monkeypatch):
    # bridge reads rt once per corner and the search does not follow it, so a looping rt cannot hang
    squares = region((0, 0, 500, 500), (875, 875, 1500, 1500))
    self_link(monkeypatch, "rt")
    assert bounded(lambda: bridge(squares, 380, 380)) == squares


# walks outside the tile plane, each made to loop by removing the step that moves it on


def mutant(tmp_path, old, new):
    source = geometry.__file__
    text = open(source).read()
    assert text.count(old) == 1, f"{old!r} is not once in {source}; the mutation site has moved"
    path = tmp_path / "geometry_mutant.py"
    path.write_text(text.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"geometry_mutant_{tmp_path.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_union_find_that_stops_moving_names_the_walk(tmp_path):
    module = mutant(tmp_path, "            index = parent[index]\n", "            pass\n")
    ell = module.Region([module.Rect(0, 0, 100, 20), module.Rect(0, 20, 20, 100), module.Rect(40, 40, 60, 60)])
    with pytest.raises(module.GeometryError, match=r"union-find.*walk passed \d+ steps"):
        bounded(ell.components)


def test_run_matching_that_stops_moving_names_the_walk(tmp_path):
    module = mutant(tmp_path, "                i += 1\n", "                i += 0\n")
    ell = module.Region([module.Rect(0, 0, 100, 20), module.Rect(0, 20, 20, 100)])
    with pytest.raises(module.GeometryError, match=r"run matching.*walk passed \d+ steps"):
        bounded(ell.components)


# strips with contact above and below parts of them, so both stretch walks step over solid and space
STRIPS = [(0, 0, 600, 170), (-200, 170, 800, 700), (2000, 0, 3000, 250), (2400, 250, 2600, 600),
          (4400, 0, 4600, 300), (4000, 300, 5000, 470)]


@pytest.mark.parametrize(
    "old, new, walk",
    [
        ("            i -= 1\n        stretch_end", "            i -= 0\n        stretch_end", "stretch walk along the top"),
        ("                j += 1\n            start", "                j += 0\n            start", "stretch walk along the bottom"),
    ],
)
def test_stretch_walk_that_stops_moving_names_the_walk(tmp_path, old, new, walk):
    module = mutant(tmp_path, old, new)
    shape = module.Region([module.Rect(*box) for box in STRIPS])
    with pytest.raises(module.GeometryError, match=rf"{walk}.*walk passed \d+ steps"):
        bounded(lambda: module.squares_grid(shape, 0, 170, 170))


# the bounds never fire on a correct plane: a large region gives the results it gave before the bounds


def large_region(seed, count=400, span=12000):
    rng = random.Random(seed)
    rects = []
    for _ in range(count):
        x = rng.randrange(0, span - 1000, 5)
        y = rng.randrange(0, span - 1000, 5)
        rects.append(Rect(x, y, x + rng.randrange(5, 900, 5), y + rng.randrange(5, 900, 5)))
    return Region(rects)


def fingerprint(shape):
    return hashlib.sha256(repr(shape._strips).encode()).hexdigest()[:16]


LARGE = large_region(11)


# digests of the strips written by the core before the walks were bounded
@pytest.mark.parametrize(
    "name, operation, digest",
    [
        ("bridge 380", lambda shape: bridge(shape, 380, 380), "9e87a448e77e2559"),
        ("bridge 270", lambda shape: bridge(shape, 270, 270), "87444dfead72405d"),
        ("squares-grid", lambda shape: squares_grid(shape, 0, 170, 170), "b1cbf7fc3414a46b"),
        ("components", lambda shape: Region._of([s for part in shape.components() for s in part._strips]), "cb5a7f89a47412c0"),
        ("close", lambda shape: close(shape, 10**7), "a9516f15e0de7a2c"),
        ("bloat-all", lambda shape: bloat_all(shape, large_region(12).translated(500, 0) - shape), "0eca2775978ecd67"),
        ("grow and shrink", lambda shape: shape.grow(100).shrink(130), "af5951609bfb9f48"),
    ],
)
def test_large_region_gives_the_same_results(name, operation, digest):
    assert len(LARGE._strips) == 547 and LARGE.area() == 60004150
    assert fingerprint(bounded(lambda: operation(LARGE))) == digest, name


def test_search_on_a_large_plane_reports_each_overlapping_tile_once():
    plane = plane_of(LARGE, 500)
    rng = random.Random(3)
    nx, ny = plane.window.nx, plane.window.ny
    for _ in range(200):
        x0, y0 = rng.randrange(1, nx - 2), rng.randrange(1, ny - 2)
        x1, y1 = rng.randrange(x0 + 1, nx - 1), rng.randrange(y0 + 1, ny - 1)
        order = plane.search(x0, y0, x1, y1)
        assert len(order) == len(set(order)) <= len(plane.boxes)
        assert set(order) == overlapping(plane, x0, y0, x1, y1)
