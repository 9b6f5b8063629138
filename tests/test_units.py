import numpy as np
import pytest

from portage.units import (
    CENTIMICRON,
    DECLARED,
    GRID,
    MICRON,
    NANOMETRE,
    Length,
    OffGridError,
    RangeError,
    UnitError,
    coord,
    nm,
)


def test_declared_unit_and_grid():
    assert GRID == 5
    assert DECLARED is NANOMETRE
    assert (NANOMETRE.symbol, NANOMETRE.nanometres) == ("nm", 1)
    assert (CENTIMICRON.symbol, CENTIMICRON.nanometres) == ("cum", 10)
    assert (MICRON.symbol, MICRON.nanometres) == ("um", 1000)


def test_errors_are_value_errors():
    assert issubclass(UnitError, ValueError)
    assert issubclass(OffGridError, ValueError)


@pytest.mark.parametrize("value", [0, 5, 1000, -1000, 995, 1005])
def test_on_grid_integers_pass(value):
    assert coord(value) == value


@pytest.mark.parametrize("value", [1001, 999, 1004, -1001, 1])
def test_one_step_off_grid_fails(value):
    with pytest.raises(OffGridError):
        coord(value)


def test_off_grid_message_names_what_and_value():
    with pytest.raises(OffGridError, match=r"^poly rect x0: 1003 nm is off the 5 nm grid$"):
        coord(1003, "poly rect x0")


def test_numpy_integer_becomes_python_int():
    value = coord(np.int64(1000))
    assert value == 1000 and type(value) is int
    with pytest.raises(OffGridError):
        coord(np.int32(1001))


@pytest.mark.parametrize("value", [5.0, 1000.0, np.float64(5.0), 2.5])
def test_float_is_refused_even_when_whole(value):
    with pytest.raises(UnitError, match="float"):
        coord(value, "metal width")


@pytest.mark.parametrize("value", [True, False, np.bool_(True)])
def test_bool_is_refused(value):
    with pytest.raises(UnitError):
        coord(value)


@pytest.mark.parametrize("value", ["1000", None, b"5", [5], object()])
def test_garbled_value_is_refused(value):
    with pytest.raises(UnitError, match="not a length"):
        coord(value, "via x")


def test_length_in_declared_unit_passes():
    assert coord(nm(1000)) == 1000
    assert coord(Length(-35, NANOMETRE)) == -35


def test_length_in_declared_unit_still_checks_grid():
    with pytest.raises(OffGridError, match="gate x1: 1001 nm"):
        coord(nm(1001), "gate x1")


def test_length_in_centimicrons_is_refused_with_both_units():
    with pytest.raises(UnitError) as caught:
        coord(Length(100, CENTIMICRON), "tap x0")
    message = str(caught.value)
    assert message.startswith("tap x0: 100 cum")
    assert "centimicron" in message and "nanometre" in message


def test_length_in_microns_is_refused():
    with pytest.raises(UnitError, match="micron"):
        coord(Length(1, MICRON))


@pytest.mark.parametrize("value", [5.0, True, "5", None])
def test_length_refuses_non_integer_value(value):
    with pytest.raises(UnitError):
        Length(value, NANOMETRE)


def test_length_refuses_non_unit():
    with pytest.raises(UnitError):
        Length(5, "nm")


def test_length_normalises_numpy_value():
    length = nm(np.int16(40))
    assert type(length.value) is int
    assert length == Length(40, NANOMETRE)
    assert str(length) == "40 nm"


def test_length_is_frozen():
    with pytest.raises(AttributeError):
        nm(5).value = 10


# gds range

HIGHEST_ON_GRID = 2**31 - 3
LOWEST_ON_GRID = -(2**31) + 3


def test_range_edges_are_on_the_grid():
    assert HIGHEST_ON_GRID % GRID == 0 and LOWEST_ON_GRID % GRID == 0
    assert HIGHEST_ON_GRID + GRID > 2**31 - 1 and LOWEST_ON_GRID - GRID < -(2**31)


@pytest.mark.parametrize("value", [HIGHEST_ON_GRID, LOWEST_ON_GRID])
def test_largest_gds_coordinates_pass(value):
    assert coord(value) == value


@pytest.mark.parametrize("value", [HIGHEST_ON_GRID + GRID, LOWEST_ON_GRID - GRID, 2**40 - 1])
def test_coordinate_beyond_gds_range_fails(value):
    with pytest.raises(RangeError, match=rf"^edge: {value} nm is beyond the signed 32-bit range"):
        coord(value, "edge")
