"""Manhattan geometry on the 5 nm grid and Magic's cifoutput operators."""

import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy as np

from portage import units
from portage.units import GRID


class GeometryError(ValueError):
    pass


def _walk_overrun(walk, limit):
    """The error of a walk that took more steps than its bound: a neighbour link loops."""
    return GeometryError(f"{walk}: walk passed {limit} steps; a neighbour link loops")


class _Walk:
    """A step count that raises GeometryError once it passes its limit."""

    __slots__ = ("name", "limit", "steps")

    def __init__(self, name, limit):
        self.name = name
        self.limit = limit
        self.steps = 0

    def step(self):
        self.steps += 1
        if self.steps > self.limit:
            raise _walk_overrun(self.name, self.limit)


def _corners(prefix, x0, y0, x1, y1):
    try:
        x0 = units.coord(x0, f"{prefix} x0")
        y0 = units.coord(y0, f"{prefix} y0")
        x1 = units.coord(x1, f"{prefix} x1")
        y1 = units.coord(y1, f"{prefix} y1")
    except units.RangeError as error:
        raise units.RangeError(f"{prefix} ({x0}, {y0}, {x1}, {y1}): {error}") from None
    if x0 >= x1:
        raise GeometryError(f"{prefix}: x0 {x0} is not left of x1 {x1}")
    if y0 >= y1:
        raise GeometryError(f"{prefix}: y0 {y0} is not below y1 {y1}")
    return x0, y0, x1, y1


def _distance(value, what, positive=False):
    distance = units.coord(value, what)
    if distance < 0 or (positive and distance == 0):
        bound = "greater than zero" if positive else "zero or more"
        raise GeometryError(f"{what}: {distance} nm must be {bound}")
    return distance


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        corners = _corners("rect", self.x0, self.y0, self.x1, self.y1)
        for name, value in zip(("x0", "y0", "x1", "y1"), corners):
            object.__setattr__(self, name, value)

    @classmethod
    def named(cls, name, x0, y0, x1, y1):
        return cls(*_corners(f"{name} rect", x0, y0, x1, y1))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    @property
    def center(self):
        twice_x = self.x0 + self.x1
        twice_y = self.y0 + self.y1
        if twice_x % (2 * GRID) or twice_y % (2 * GRID):
            raise units.OffGridError(
                f"rect center ({twice_x / 2:g}, {twice_y / 2:g}) is off the {GRID} nm grid"
            )
        return twice_x // 2, twice_y // 2

    def translated(self, dx, dy):
        dx = units.coord(dx, "translation dx")
        dy = units.coord(dy, "translation dy")
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self):
        return Rect(-self.x1, self.y0, -self.x0, self.y1)

    def mirrored_y(self):
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def contains_point(self, x, y):
        x = units.coord(x, "point x")
        y = units.coord(y, "point y")
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


# raster of the 5 nm grid; rows are y, columns are x

# the largest central cell needs 1.2 M points; at 2**24 points (20 um square) the
# operators peak near 220 MB, and a raster grows with the square of the spread
RASTER_LIMIT = 2**24


class _Window:
    def __init__(self, x0, y0, x1, y1):
        self.x0 = x0
        self.y0 = y0
        self.nx = (x1 - x0) // GRID
        self.ny = (y1 - y0) // GRID
        if self.nx * self.ny > RASTER_LIMIT:
            raise GeometryError(
                f"shapes spread over ({x0}, {y0}) to ({x1}, {y1}) need a raster of {self.nx} x {self.ny} "
                f"grid points, above the limit of {RASTER_LIMIT}; the core works on one cell at a time"
            )

    @classmethod
    def around(cls, strip_sets, margin=0):
        boxes = [strip for strips in strip_sets for strip in strips]
        if not boxes:
            return None
        x0 = min(box[0] for box in boxes) - margin
        y0 = min(box[1] for box in boxes) - margin
        x1 = max(box[2] for box in boxes) + margin
        y1 = max(box[3] for box in boxes) + margin
        return cls(x0, y0, x1, y1)

    def cell_x(self, x):
        return (x - self.x0) // GRID

    def cell_y(self, y):
        return (y - self.y0) // GRID

    def nm_x(self, cell):
        return self.x0 + cell * GRID

    def nm_y(self, cell):
        return self.y0 + cell * GRID

    def mask(self, strips=()):
        mask = np.zeros((self.ny, self.nx), dtype=bool)
        for x0, y0, x1, y1 in strips:
            left, right = max(self.cell_x(x0), 0), min(self.cell_x(x1), self.nx)
            bottom, top = max(self.cell_y(y0), 0), min(self.cell_y(y1), self.ny)
            if left < right and bottom < top:
                mask[bottom:top, left:right] = True
        return mask

    def strips(self, mask):
        return tuple(
            (self.nm_x(x0), self.nm_y(y0), self.nm_x(x1), self.nm_y(y1))
            for x0, y0, x1, y1 in _cell_strips(mask)
        )


def _row_runs(mask):
    rows, columns = mask.shape
    padded = np.zeros((rows, columns + 2), dtype=np.int8)
    padded[:, 1:-1] = mask
    step = np.diff(padded, axis=1)
    run_rows, starts = np.nonzero(step == 1)
    _, ends = np.nonzero(step == -1)
    return run_rows, starts, ends


def _cell_strips(mask):
    """Maximal horizontal strips of a raster in cells, sorted by (y0, x0)."""
    run_rows, starts, ends = _row_runs(mask)
    if not len(run_rows):
        return []
    bounds = np.searchsorted(run_rows, np.arange(mask.shape[0] + 1))
    starts = starts.tolist()
    ends = ends.tolist()
    strips = []
    open_runs = {}
    for row in range(mask.shape[0] + 1):
        if row < mask.shape[0]:
            lo, hi = bounds[row], bounds[row + 1]
            current = set(zip(starts[lo:hi], ends[lo:hi]))
        else:
            current = set()
        for run in [run for run in open_runs if run not in current]:
            strips.append((run[0], open_runs.pop(run), run[1], row))
        for run in current:
            open_runs.setdefault(run, row)
    strips.sort(key=lambda strip: (strip[1], strip[0]))
    return strips


def _labels(mask):
    """4-connected components of a raster: (label array, count); 0 is background."""
    run_rows, starts, ends = _row_runs(mask)
    count = len(run_rows)
    parent = list(range(count))

    # a parent always has a lower index than its child, so a walk to the root takes fewer than count steps
    def root(index):
        steps = 0
        while parent[index] != index:
            steps += 1
            if steps > count:
                raise _walk_overrun("union-find of raster runs", count)
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    bounds = np.searchsorted(run_rows, np.arange(mask.shape[0] + 1)).tolist()
    starts = starts.tolist()
    ends = ends.tolist()
    for row in range(mask.shape[0] - 1):
        lower = range(bounds[row], bounds[row + 1])
        upper = range(bounds[row + 1], bounds[row + 2])
        i, j = lower.start, upper.start
        # each step moves i or j on by one run, so the two rows' runs bound the walk
        limit, steps = len(lower) + len(upper), 0
        while i < lower.stop and j < upper.stop:
            steps += 1
            if steps > limit:
                raise _walk_overrun(f"run matching of rows {row} and {row + 1}", limit)
            if starts[i] < ends[j] and starts[j] < ends[i]:
                a, b = root(i), root(j)
                if a != b:
                    parent[max(a, b)] = min(a, b)
            if ends[i] <= ends[j]:
                i += 1
            else:
                j += 1

    labels = np.zeros(mask.shape, dtype=np.int32)
    numbers = {}
    for index in range(count):
        number = numbers.setdefault(root(index), len(numbers) + 1)
        labels[run_rows[index], starts[index]:ends[index]] = number
    return labels, len(numbers)


def _label_boxes(labels, count):
    """Cell bounding box (x0, y0, x1, y1) of each label 1..count."""
    rows, columns = np.nonzero(labels)
    numbers = labels[rows, columns]
    low_x = np.full(count + 1, labels.shape[1])
    low_y = np.full(count + 1, labels.shape[0])
    high_x = np.zeros(count + 1, dtype=int)
    high_y = np.zeros(count + 1, dtype=int)
    np.minimum.at(low_x, numbers, columns)
    np.minimum.at(low_y, numbers, rows)
    np.maximum.at(high_x, numbers, columns + 1)
    np.maximum.at(high_y, numbers, rows + 1)
    return [
        (int(low_x[n]), int(low_y[n]), int(high_x[n]), int(high_y[n])) for n in range(1, count + 1)
    ]


def _window_sum(mask, reach, axis):
    size = mask.shape[axis]
    totals = np.cumsum(mask, axis=axis, dtype=np.int32)
    zero_shape = list(mask.shape)
    zero_shape[axis] = 1
    totals = np.concatenate([np.zeros(zero_shape, dtype=np.int32), totals], axis=axis)
    index = np.arange(size)
    upper = np.minimum(index + reach + 1, size)
    lower = np.maximum(index - reach, 0)
    return np.take(totals, upper, axis=axis) - np.take(totals, lower, axis=axis)


def _dilate(mask, reach):
    across = _window_sum(mask, reach, 1) > 0
    return _window_sum(across, reach, 0) > 0


def _erode(mask, reach):
    full = 2 * reach + 1
    across = _window_sum(mask, reach, 1) == full
    return _window_sum(across, reach, 0) == full


def _canonical(boxes):
    if not boxes:
        return ()
    if len(boxes) == 1:
        return tuple(boxes)
    window = _Window.around([boxes])
    return window.strips(window.mask(boxes))


def polygon_rects(points) -> list:
    if points is None or isinstance(points, (str, bytes)):
        raise GeometryError(f"polygon points {points!r} are not a sequence of (x, y) pairs")
    vertices = []
    for index, point in enumerate(points):
        try:
            x, y = point
        except (TypeError, ValueError):
            raise GeometryError(f"polygon point {index}: {point!r} is not an (x, y) pair") from None
        vertices.append((units.coord(x, f"polygon point {index} x"), units.coord(y, f"polygon point {index} y")))
    if len(vertices) > 1 and vertices[0] == vertices[-1]:
        vertices.pop()
    if len(vertices) < 4:
        raise GeometryError(f"polygon has {len(vertices)} corners; a Manhattan polygon needs at least 4")

    verticals = []
    for index, start in enumerate(vertices):
        end = vertices[(index + 1) % len(vertices)]
        if start == end:
            raise GeometryError(f"polygon edge {index} {start} -> {end} has no length")
        if start[0] != end[0] and start[1] != end[1]:
            raise GeometryError(f"polygon edge {index} {start} -> {end} is neither horizontal nor vertical")
        if start[0] == end[0]:
            verticals.append((start[0], min(start[1], end[1]), max(start[1], end[1])))

    # even-odd fill, band by band
    levels = sorted({y for _, y in vertices})
    boxes = []
    for bottom, top in zip(levels, levels[1:]):
        crossings = sorted(x for x, low, high in verticals if low <= bottom and high >= top)
        for left, right in zip(crossings[::2], crossings[1::2]):
            if left < right:
                boxes.append((left, bottom, right, top))
    if not boxes:
        raise GeometryError("polygon encloses no area")
    return [Rect(*strip) for strip in _canonical(boxes)]


class Region:
    """An immutable set of points on the 5 nm grid, kept as maximal horizontal strips."""

    __slots__ = ("_strips",)

    def __init__(self, rects=()):
        if rects is None or isinstance(rects, (str, bytes)):
            raise GeometryError(f"region rects {rects!r} are not an iterable of Rect")
        boxes = []
        for index, rect in enumerate(rects):
            if not isinstance(rect, Rect):
                raise GeometryError(f"region item {index}: {rect!r} is not a Rect")
            boxes.append((rect.x0, rect.y0, rect.x1, rect.y1))
        self._strips = _canonical(boxes)

    @classmethod
    def _of(cls, strips):
        region = cls.__new__(cls)
        region._strips = tuple(strips)
        return region

    @classmethod
    def _of_mask(cls, window, mask):
        return cls._of(window.strips(mask))

    @classmethod
    def from_polygon(cls, points):
        return cls(polygon_rects(points))

    def rects(self):
        return [Rect(*strip) for strip in self._strips]

    def bbox(self):
        if not self._strips:
            return None
        return Rect(
            min(strip[0] for strip in self._strips),
            min(strip[1] for strip in self._strips),
            max(strip[2] for strip in self._strips),
            max(strip[3] for strip in self._strips),
        )

    def area(self):
        return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in self._strips)

    def is_empty(self):
        return not self._strips

    def __bool__(self):
        return bool(self._strips)

    def __eq__(self, other):
        if not isinstance(other, Region):
            return NotImplemented
        return self._strips == other._strips

    def __hash__(self):
        return hash(self._strips)

    def __repr__(self):
        return f"Region({self.rects()!r})"

    def _combine(self, other, operation):
        if not isinstance(other, Region):
            return NotImplemented
        window = _Window.around([self._strips, other._strips])
        if window is None:
            return Region()
        return Region._of_mask(window, operation(window.mask(self._strips), window.mask(other._strips)))

    def __or__(self, other):
        return self._combine(other, np.logical_or)

    def __and__(self, other):
        return self._combine(other, np.logical_and)

    def __sub__(self, other):
        return self._combine(other, lambda a, b: a & ~b)

    def __xor__(self, other):
        return self._combine(other, np.logical_xor)

    def translated(self, dx, dy):
        dx = units.coord(dx, "translation dx")
        dy = units.coord(dy, "translation dy")
        return Region._of((x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in self._strips)

    def mirrored_x(self):
        strips = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in self._strips]
        return Region._of(sorted(strips, key=lambda strip: (strip[1], strip[0])))

    def mirrored_y(self):
        strips = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in self._strips]
        return Region._of(sorted(strips, key=lambda strip: (strip[1], strip[0])))

    def grow(self, d):
        distance = _distance(d, "grow distance")
        if not distance or not self:
            return self
        window = _Window.around([self._strips], distance)
        return Region._of_mask(window, _dilate(window.mask(self._strips), distance // GRID))

    def shrink(self, d):
        distance = _distance(d, "shrink distance")
        if not distance or not self:
            return self
        window = _Window.around([self._strips])
        return Region._of_mask(window, _erode(window.mask(self._strips), distance // GRID))

    def components(self):
        if not self:
            return []
        window = _Window.around([self._strips])
        labels, count = _labels(window.mask(self._strips))
        parts = [[] for _ in range(count)]
        for strip in self._strips:
            parts[labels[window.cell_y(strip[1]), window.cell_x(strip[0])] - 1].append(strip)
        return sorted((Region._of(part) for part in parts), key=lambda part: (part._strips[0][1], part._strips[0][0]))


# magic's plane of one cif layer: tiles of solid and of space, each a maximal
# horizontal strip; cells outside the window stand for magic's boundary tiles


class _TilePlane:
    def __init__(self, window, solid):
        self.window = window
        self.solid = solid
        self.tile = np.full(solid.shape, -1, dtype=np.int32)
        boxes = []
        kinds = []
        for kind, mask in ((True, solid), (False, ~solid)):
            for box in _cell_strips(mask):
                x0, y0, x1, y1 = box
                self.tile[y0:y1, x0:x1] = len(boxes)
                boxes.append(box)
                kinds.append(kind)
        self.boxes = boxes
        self.kinds = kinds

    def at(self, x, y):
        if 0 <= x < self.window.nx and 0 <= y < self.window.ny:
            return int(self.tile[y, x])
        return -1

    def kind(self, tile):
        return None if tile < 0 else self.kinds[tile]

    def left(self, tile):
        return self.boxes[tile][0]

    def bottom(self, tile):
        return self.boxes[tile][1]

    def right(self, tile):
        return self.boxes[tile][2]

    def top(self, tile):
        return self.boxes[tile][3]

    def tr(self, tile):
        x0, y0, x1, y1 = self.boxes[tile]
        return self.at(x1, y1 - 1)

    def rt(self, tile):
        x0, y0, x1, y1 = self.boxes[tile]
        return self.at(x1 - 1, y1)

    def lb(self, tile):
        x0, y0, x1, y1 = self.boxes[tile]
        return self.at(x0, y0 - 1)

    def bl(self, tile):
        x0, y0, x1, y1 = self.boxes[tile]
        return self.at(x0 - 1, y0)

    def search(self, x0, y0, x1, y1):
        """Tiles overlapping a cell area, in the order of Magic's DBSrPaintArea.

        Every walk is bounded by the number of tiles: the search reports each
        tile once, and each inner walk moves strictly down (lb), left (bl) or
        right (tr), so it meets no tile twice. A link that loops raises
        GeometryError instead of walking on for ever.
        """
        limit = len(self.boxes)
        order = []
        tile = self.at(x0, y1 - 1)
        # every pass of both outer loops reports a tile
        while tile >= 0 and self.top(tile) > y0:
            while True:
                if len(order) == limit:
                    raise _walk_overrun("tile search, tiles reported", limit)
                order.append(tile)
                ahead = self.tr(tile)
                if ahead >= 0 and self.left(ahead) < x1:
                    steps = 0
                    while self.bottom(ahead) >= y1:
                        steps += 1
                        if steps > limit:
                            raise _walk_overrun("tile search, down the right side to the area", limit)
                        ahead = self.lb(ahead)
                    if self.bottom(ahead) >= self.bottom(tile) or self.bottom(tile) <= y0:
                        tile = ahead
                        continue
                resumed = False
                steps = 0
                while self.left(tile) > x0:
                    steps += 1
                    if steps > limit:
                        raise _walk_overrun("tile search, back left along the bottoms", limit)
                    if self.bottom(tile) <= y0:
                        return order
                    below = self.lb(tile)
                    tile = self.bl(tile)
                    if self.bottom(below) >= self.bottom(tile) or self.bottom(tile) <= y0:
                        tile = below
                        resumed = True
                        break
                if not resumed:
                    break
            tile = self.lb(tile)
            steps = 0
            while tile >= 0 and self.right(tile) <= x0:
                steps += 1
                if steps > limit:
                    raise _walk_overrun("tile search, right to the area's left side", limit)
                tile = self.tr(tile)
        return order


def _segments(values):
    """Runs of equal values along a side: (start, end, value) in index order."""
    change = np.flatnonzero(values[1:] != values[:-1]) + 1
    bounds = [0, *change.tolist(), len(values)]
    return [(bounds[i], bounds[i + 1], int(values[bounds[i]])) for i in range(len(bounds) - 1)]


def bloat_or(source: Region, default: int, neighbours: list) -> Region:
    """Magic's bloat-or: each side of each source tile grows by the distance of the type across it."""
    if not isinstance(source, Region):
        raise GeometryError(f"bloat-or source {source!r} is not a Region")
    default = _distance(default, "bloat-or default distance")
    others = []
    for index, entry in enumerate(neighbours):
        try:
            region, distance = entry
        except (TypeError, ValueError):
            raise GeometryError(f"bloat-or neighbour {index}: {entry!r} is not a (Region, distance) pair") from None
        if not isinstance(region, Region):
            raise GeometryError(f"bloat-or neighbour {index}: {region!r} is not a Region")
        others.append((region, _distance(distance, f"bloat-or neighbour {index} distance")))
    for index, (region, _) in enumerate(others):
        if region & source:
            raise GeometryError(f"bloat-or neighbour {index} overlaps the source")
        for later, (other, _) in enumerate(others[index + 1:], index + 1):
            if region & other:
                raise GeometryError(f"bloat-or neighbours {index} and {later} overlap")
    if not source:
        return Region()

    # type map around the source: -1 source, 0 anything else, n neighbour n-1
    window = _Window.around([source._strips], GRID)
    types = np.zeros((window.ny, window.nx), dtype=np.int32)
    for number, (region, _) in enumerate(others, 1):
        types[window.mask(region._strips)] = number
    types[window.mask(source._strips)] = -1
    table = {-1: 0, 0: default}
    table.update({number: distance for number, (_, distance) in enumerate(others, 1)})

    def paints(kind):
        return table[kind] != 0 and kind != -1

    boxes = list(source._strips)
    for x0, y0, x1, y1 in (
        (window.cell_x(a), window.cell_y(b), window.cell_x(c), window.cell_y(d)) for a, b, c, d in source._strips
    ):
        left, bottom, right, top = window.nm_x(x0), window.nm_y(y0), window.nm_x(x1), window.nm_y(y1)

        # left side, bottom to top; the first piece reaches down by the distance below its left end
        side = _segments(types[y0:y1, x0 - 1])
        low = bottom - table[int(types[y0 - 1, x0])]
        for start, end, kind in side:
            high = window.nm_y(y0 + end)
            if paints(kind):
                boxes.append((left - table[kind], low, left, high))
            low = high
        top_left = side[-1][2]

        # top side, right to left; the last piece reaches left by the top-left distance
        side = _segments(types[y1, x0:x1])
        high = right
        for start, end, kind in reversed(side):
            low = left - table[top_left] if start == 0 else window.nm_x(x0 + start)
            if paints(kind):
                boxes.append((low, top, high, top + table[kind]))
            high = low

        # right side, top to bottom; the first piece reaches up by the distance above its right end
        side = _segments(types[y0:y1, x1])
        high = top + table[int(types[y1, x1 - 1])]
        for start, end, kind in reversed(side):
            low = window.nm_y(y0 + start)
            if paints(kind):
                boxes.append((right, low, right + table[kind], high))
            high = low
        bottom_right = side[0][2]

        # bottom side, left to right; the last piece reaches right by the bottom-right distance
        side = _segments(types[y0 - 1, x0:x1])
        low = left
        for start, end, kind in side:
            high = right + table[bottom_right] if end == x1 - x0 else window.nm_x(x0 + end)
            if paints(kind):
                boxes.append((low, bottom - table[kind], high, bottom))
            low = high
    return Region._of(_canonical(boxes))


def bloat_all(source: Region, into: Region) -> Region:
    """Magic's bloat-all: the source with the pieces of `into` reached from it, flooded through `into`.

    When source and `into` share area they lie on different planes in Magic,
    and the pieces taken are those that overlap the source; when they are
    disjoint they share a plane, and the pieces taken are those sharing an
    edge with the source. Pieces connect through shared edges only, as
    Magic's flood does. The source itself is always part of the result.
    Where one source tile overlaps several separate pieces, Magic 8.3 floods
    only the first piece its area search meets; this function takes them all.
    """
    if not isinstance(source, Region) or not isinstance(into, Region):
        raise GeometryError("bloat-all takes two Regions")
    if not source:
        return Region()
    window = _Window.around([source._strips, into._strips], GRID)
    trigger = window.mask(source._strips)
    material = window.mask(into._strips)
    labels, _ = _labels(material)
    if (trigger & material).any():
        seeds = np.unique(labels[trigger & material])
        return Region._of_mask(window, trigger | (np.isin(labels, seeds) & material))
    beside = np.zeros_like(trigger)
    beside[1:, :] |= trigger[:-1, :]
    beside[:-1, :] |= trigger[1:, :]
    beside[:, 1:] |= trigger[:, :-1]
    beside[:, :-1] |= trigger[:, 1:]
    seeds = np.unique(labels[beside & material])
    return Region._of_mask(window, trigger | (np.isin(labels, seeds) & material))


def _trunc_div(numerator, denominator):
    quotient = abs(numerator) // abs(denominator)
    return quotient if (numerator >= 0) == (denominator > 0) else -quotient


def squares_grid(region: Region, border: int, size: int, separation: int, grid_x=None, grid_y=None) -> Region:
    """Contact cuts placed as Magic's squares-grid places them.

    Strips of contact wide enough for a single row of cuts are cut first, on
    their own, and removed; each remaining connected piece then gets a cut
    array centred on its bounding box, keeping the cuts whose border fits in
    the piece. Cut corners sit on multiples of grid_x and grid_y.
    """
    if not isinstance(region, Region):
        raise GeometryError(f"squares-grid region {region!r} is not a Region")
    border = _distance(border, "squares-grid border")
    size = _distance(size, "squares-grid size", positive=True)
    separation = _distance(separation, "squares-grid separation")
    grid_x = GRID if grid_x is None else _distance(grid_x, "squares-grid x grid", positive=True)
    grid_y = GRID if grid_y is None else _distance(grid_y, "squares-grid y grid", positive=True)
    if not region:
        return Region()
    pitch = size + separation
    span = size + 2 * border

    def place(x0, y0, x1, y1):
        inner_x0, inner_y0 = x0 + border, y0 + border
        inner_x1, inner_y1 = x1 - border, y1 - border
        left = -(-inner_x0 // grid_x) * grid_x
        bottom = -(-inner_y0 // grid_y) * grid_y
        columns = _trunc_div(inner_x1 - left + separation, pitch)
        if columns == 0:
            return 0, 0, None
        rows = _trunc_div(inner_y1 - bottom + separation, pitch)
        if rows == 0:
            return 0, columns, None
        right = left + columns * size + (columns - 1) * separation
        top = bottom + rows * size + (rows - 1) * separation
        left += _trunc_div((inner_x1 - right) - (left - inner_x0), 2 * grid_x) * grid_x
        bottom += _trunc_div((inner_y1 - top) - (bottom - inner_y0), 2 * grid_y) * grid_y
        return rows, columns, (left, bottom)

    def array(rows, columns, corner):
        if corner is None:
            return []
        left, bottom = corner
        return [
            (left + j * pitch, bottom + i * pitch, left + j * pitch + size, bottom + i * pitch + size)
            for i in range(max(rows, 0))
            for j in range(max(columns, 0))
        ]

    window = _Window.around([region._strips], GRID)
    solid = window.mask(region._strips)
    strips = []
    for x0, y0, x1, y1 in _cell_strips(solid):
        width, height = (x1 - x0) * GRID, (y1 - y0) * GRID
        if not span <= min(width, height) < span + pitch:
            continue
        if height > width:
            strips.append(((x0, y0, x1, y1), True, bool(solid[y0 - 1, x0]), bool(solid[y1, x1 - 1])))
        else:
            for start, end, short_left, short_right in _horizontal_strips(solid, x0, y0, x1, y1):
                strips.append(((start, y0, end, y1), False, short_left, short_right))

    # strips first, each on its own
    cuts = []
    remaining = solid.copy()
    shortening = separation - 2 * border
    for (x0, y0, x1, y1), vertical, short_low, short_high in strips:
        remaining[y0:y1, x0:x1] = False
        area = [window.nm_x(x0), window.nm_y(y0), window.nm_x(x1), window.nm_y(y1)]
        less = list(area)
        if shortening > 0:
            axis = 1 if vertical else 0
            if short_high:
                less[axis + 2] -= shortening
            if short_low:
                less[axis] += shortening
        rows, columns, corner = place(*less)
        cuts += array(rows, columns, corner)
        if rows == 0 and not (short_low or short_high):
            if area[2] - area[0] == size and area[3] - area[1] == size:
                cuts.append(tuple(area))

    # then each remaining piece by its bounding box
    labels, count = _labels(remaining)
    for number, box in enumerate(_label_boxes(labels, count), 1):
        box = [window.nm_x(box[0]), window.nm_y(box[1]), window.nm_x(box[2]), window.nm_y(box[3])]
        for _ in range(3):
            rows, columns, corner = place(*box)
            kept = []
            for x0, y0, x1, y1 in array(rows, columns, corner):
                cells = labels[
                    window.cell_y(y0 - border):window.cell_y(y1 + border),
                    window.cell_x(x0 - border):window.cell_x(x1 + border),
                ]
                inside = window.x0 <= x0 - border and window.y0 <= y0 - border
                inside = inside and x1 + border <= window.nm_x(window.nx) and y1 + border <= window.nm_y(window.ny)
                if inside and (cells == number).all():
                    kept.append((x0, y0, x1, y1))
            if kept:
                cuts += kept
                break
            if rows == 2:
                excess = 1 + (box[3] - box[1]) - (2 * (size + border) + separation)
                excess = (excess + (excess & 1)) >> 1
                box[1] += excess
                box[3] -= excess
            elif columns == 2:
                excess = 1 + (box[2] - box[0]) - (2 * (size + border) + separation)
                excess = (excess + (excess & 1)) >> 1
                box[0] += excess
                box[2] -= excess
            else:
                break
    return Region(Rect(*cut) for cut in cuts)


def _horizontal_strips(solid, x0, y0, x1, y1):
    """Pieces of a wide tile with space both above and below, matched as CIFgen.c matches them.

    Both rows are walked as Magic walks the tiles along the top and bottom
    edges, including its early stop when a space tile below ends exactly
    where a space stretch above begins.
    """
    above = _runs_of_row(solid[y1])
    below = _runs_of_row(solid[y0 - 1])
    never = math.inf

    def above_right(i):
        return above[i][1] if i >= 0 else -never

    def above_kind(i):
        return above[i][2] if i >= 0 else None

    def below_left(j):
        return below[j][0] if j < len(below) else never

    def below_right(j):
        return below[j][1] if j < len(below) else never

    def below_kind(j):
        return below[j][2] if j < len(below) else None

    # i only falls, from at most the last run above to -1, and j only rises, from at least 0
    # (the first run starts at 0) to len(below), so each moves at most once per run of its
    # row; each pass of an outer loop moves it at least once, so passes and moves together
    # take at most twice the runs
    top_walk = _Walk("stretch walk along the top", 2 * len(above))
    found = []
    i = bisect_right([run[0] for run in above], x1 - 1) - 1
    stretch_end = x1
    while above_right(i) > x0:
        top_walk.step()
        while above_right(i) > x0 and above_kind(i) is True:
            top_walk.step()
            i -= 1
        stretch_end = min(stretch_end, above_right(i))
        while above_right(i) > x0 and above_kind(i) is False:
            top_walk.step()
            i -= 1
        stretch_start = max(x0, above_right(i))
        if stretch_end <= stretch_start:
            break
        bottom_walk = _Walk("stretch walk along the bottom", 2 * len(below))
        j = bisect_right([run[0] for run in below], x0) - 1
        while below_right(j) < stretch_start:
            bottom_walk.step()
            j += 1
        while below_left(j) < stretch_end:
            bottom_walk.step()
            while below_right(j) < stretch_start:
                bottom_walk.step()
                j += 1
            while below_left(j) < stretch_end and below_kind(j) is True:
                bottom_walk.step()
                j += 1
            start = max(below_left(j), stretch_start)
            while below_left(j) < stretch_end and below_kind(j) is False:
                bottom_walk.step()
                j += 1
            end = min(below_left(j), stretch_end)
            if end <= start:
                break
            found.append((start, end, start != x0, end != x1))
    return found


def _runs_of_row(row):
    change = np.flatnonzero(row[1:] != row[:-1]) + 1
    bounds = [0, *change.tolist(), len(row)]
    return [(bounds[i], bounds[i + 1], bool(row[bounds[i]])) for i in range(len(bounds) - 1)]


def close(region: Region, area: int) -> Region:
    """Magic's close: fill each enclosed hole whose area (nm^2) is less than `area`."""
    if not isinstance(region, Region):
        raise GeometryError(f"close region {region!r} is not a Region")
    if isinstance(area, (bool, np.bool_)) or not isinstance(area, (int, np.integer)):
        raise units.UnitError(f"close area: {area!r} is not an integer count of nm^2")
    if area <= 0:
        raise GeometryError(f"close area: {area} nm^2 must be greater than zero")
    if not region:
        return region
    window = _Window.around([region._strips], GRID)
    solid = window.mask(region._strips)
    labels, count = _labels(~solid)
    outside = set(np.unique(np.concatenate([labels[0], labels[-1], labels[:, 0], labels[:, -1]])).tolist())
    sizes = np.bincount(labels.ravel(), minlength=count + 1) * GRID * GRID
    holes = [number for number in range(1, count + 1) if number not in outside and sizes[number] < area]
    return Region._of_mask(window, solid | np.isin(labels, holes))


def _ceil_float(value):
    return math.ceil(float(np.float32(value)))


def _sqrt_float(value):
    # a negative argument gives nan in CIFgen.c; clamp it to zero instead
    return np.sqrt(np.float32(max(value, 0)))


def _bridge_box(x0, y0, x1, y1, width, space):
    """Magic's bridge widening of the corner-to-corner box, snapped out to the grid."""
    overlap = False
    horizontal = False
    if x0 > x1:
        overlap, horizontal = True, not space
        x0, x1 = x1, x0
    if y0 > y1:
        overlap, horizontal = True, space
        y0, y1 = y1, y0
    gap_x, gap_y = x1 - x0, y1 - y0
    if not overlap:
        horizontal = gap_x > gap_y

    def spread(along, across):
        first = _ceil_float((width - along) / 2.0)
        reach = along + first if (overlap or space) else first
        root = _sqrt_float(width * width - reach * reach)
        if space and not overlap:
            second = _ceil_float(root - np.float32(across))
        else:
            second = _ceil_float(root)
        half = float(_sqrt_float(width * width - along * along) - np.float32(across)) / 2.0
        return first, max(second, _ceil_float(half))

    if horizontal:
        dx, dy = spread(gap_x, gap_y)
    else:
        dy, dx = spread(gap_y, gap_x)
    x0, y0, x1, y1 = x0 - dx, y0 - dy, x1 + dx, y1 + dy
    return (x0 // GRID * GRID, y0 // GRID * GRID, -(-x1 // GRID) * GRID, -(-y1 // GRID) * GRID)


def bridge(region: Region, spacing: int, width: int) -> Region:
    """Magic's bridge: join corners that meet catecorner closer than `spacing`, `width` wide.

    Solid corners facing each other across space (outer corners) and space
    corners facing each other across solid (pinches) both get a bridge.
    """
    if not isinstance(region, Region):
        raise GeometryError(f"bridge region {region!r} is not a Region")
    spacing = _distance(spacing, "bridge spacing", positive=True)
    width = _distance(width, "bridge width", positive=True)
    if not region:
        return region
    reach = (spacing + width) // GRID
    window = _Window.around([region._strips], spacing + width + 2 * GRID)
    plane = _TilePlane(window, window.mask(region._strips))

    def violator(tile, area, toward_top, across, wanted):
        ax0, ay0, ax1, ay1 = area
        for other in plane.search(*area):
            if other == tile or plane.kind(other) is not wanted:
                continue
            if toward_top:
                if plane.left(other) <= ax0 or plane.bottom(other) <= ay0:
                    continue
                below = plane.lb(other)
                if plane.kind(below) == plane.kind(other):
                    continue
                if plane.kind(below) == across or plane.kind(plane.bl(other)) == across:
                    return other
            else:
                if plane.left(other) <= ax0 or plane.top(other) >= ay1:
                    continue
                above = plane.at(plane.left(other), plane.top(other))
                if plane.kind(above) == plane.kind(other):
                    continue
                beside = plane.at(plane.left(other) - 1, plane.top(other) - 1)
                if plane.kind(above) == across and plane.kind(beside) == across:
                    return other
        return None

    bridges = []
    for tile, (x0, y0, x1, y1) in enumerate(plane.boxes):
        solid = plane.kinds[tile]
        across = not solid
        near, far = (width // GRID, reach - width // GRID) if solid else (reach - width // GRID, width // GRID)

        # top-right corner
        if plane.kind(plane.tr(tile)) is across and plane.kind(plane.rt(tile)) is across:
            other = violator(tile, (x1 - near, y1 - near, x1 + far, y1 + far), True, across, solid)
            if other is not None:
                bridges.append(
                    _bridge_box(
                        window.nm_x(x1), window.nm_y(y1),
                        window.nm_x(plane.left(other)), window.nm_y(plane.bottom(other)),
                        width, not solid,
                    )
                )

        # bottom-right corner; outer corners look below the tile's left end, as CIFgen.c does
        under = plane.lb(tile) if solid else plane.at(x1 - 1, y0 - 1)
        if plane.kind(plane.at(x1, y0)) is across and plane.kind(under) is across:
            other = violator(tile, (x1 - near, y0 - far, x1 + far, y0 + near), False, across, solid)
            if other is not None:
                bridges.append(
                    _bridge_box(
                        window.nm_x(x1), window.nm_y(plane.top(other)),
                        window.nm_x(plane.left(other)), window.nm_y(y0),
                        width, not solid,
                    )
                )

    pieces = [box for box in bridges if box[0] < box[2] and box[1] < box[3]]
    return region | Region._of(_canonical(pieces))
