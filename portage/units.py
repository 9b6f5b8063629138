"""Length units and the 5 nm manufacturing grid."""

from dataclasses import dataclass

import numpy as np

GRID = 5


class UnitError(ValueError):
    pass


class OffGridError(ValueError):
    pass


class RangeError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    symbol: str
    nanometres: int


NANOMETRE = Unit("nanometre", "nm", 1)
CENTIMICRON = Unit("centimicron", "cum", 10)
MICRON = Unit("micron", "um", 1000)

# the one declaration of the internal length unit
DECLARED = NANOMETRE

# GDS stores coordinates as signed 32-bit integers of its 1 nm database unit
GDS_UNIT_NM = 1
GDS_LOWEST = -(2**31)
GDS_HIGHEST = 2**31 - 1


def _integer(value):
    if isinstance(value, (bool, np.bool_)):
        return None
    if isinstance(value, (int, np.integer)):
        return int(value)
    return None


@dataclass(frozen=True)
class Length:
    value: int
    unit: Unit

    def __post_init__(self):
        count = _integer(self.value)
        if count is None:
            raise UnitError(f"length value {self.value!r} is not an integer count")
        if not isinstance(self.unit, Unit):
            raise UnitError(f"length unit {self.unit!r} is not a Unit")
        object.__setattr__(self, "value", count)

    def __str__(self):
        return f"{self.value} {self.unit.symbol}"


def nm(value) -> Length:
    return Length(value, NANOMETRE)


def coord(value, what: str = "value") -> int:
    if isinstance(value, Length):
        if value.unit != DECLARED:
            raise UnitError(
                f"{what}: {value.value} {value.unit.symbol} is in {value.unit.name}s, "
                f"not the declared unit ({DECLARED.name}, {DECLARED.symbol})"
            )
        count = value.value
    else:
        count = _integer(value)
        if count is None:
            if isinstance(value, (float, np.floating)):
                raise UnitError(f"{what}: {value!r} is a float, not an integer count of {DECLARED.symbol}")
            raise UnitError(f"{what}: {value!r} is not a length")

    if count % GRID:
        raise OffGridError(f"{what}: {count} {DECLARED.symbol} is off the {GRID} {DECLARED.symbol} grid")
    if not GDS_LOWEST <= count * DECLARED.nanometres // GDS_UNIT_NM <= GDS_HIGHEST:
        raise RangeError(f"{what}: {count} {DECLARED.symbol} is beyond the signed 32-bit range of GDS coordinates")
    return count
