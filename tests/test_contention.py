import math
import re
from pathlib import Path

import numpy as np
import pytest

from portage import cells, contention, modelcard
from portage.contention import ContentionError, Fight, Stack, Verdict

ROOT = Path(__file__).resolve().parent.parent
RECORDED = Path(__file__).parent / "fixtures" / "contention"
CASES = Path(__file__).parent / "cases" / "contention"
VDD = 1.8
CORNER = "tt_025C_1v80"
NS = 1e-9
PS = 1e-12
LIMITS = contention.LIMITS
PLANS = {item.name: item for item in contention.CASES}


def recorded(name):
    return contention.read_waves(RECORDED / f"{name}.txt", f"case {name} at {CORNER}", PLANS[name].stop)


def pwl_waves(stop=4 * NS, **columns):
    """Waves sampled at every breakpoint of the given (time, value) lists; a column not given is idle: enables
    high, data and bus low, no current."""
    idle = {"te1": VDD, "te2": VDD}
    grid = sorted({0.0, stop, *(time for points in columns.values() for time, _ in points)})
    values = {}
    for column in contention.COLUMNS:
        points = columns.get(column, [(0.0, idle.get(column, 0.0))])
        values[column] = np.interp(grid, [time for time, _ in points], [value for _, value in points])
    return contention.Waves(np.array(grid), values, "synthetic")


def low(start, end, ramp=10 * PS):
    """A pin that falls through 50 % at start and rises through it at end."""
    return [(0.0, VDD), (start - ramp / 2, VDD), (start + ramp / 2, 0.0), (end - ramp / 2, 0.0),
            (end + ramp / 2, VDD)]


def pulse(amps, start, end, ramp=1 * PS):
    """A current that crosses half its height at start and at end."""
    return [(0.0, 0.0), (start - ramp / 2, 0.0), (start + ramp / 2, amps), (end - ramp / 2, amps),
            (end + ramp / 2, 0.0)]


def fight_waves(amps, duration, high=1):
    """Driver `high` sources amps that the other driver's ground sinks, with both enables high."""
    current = pulse(amps, 1 * NS, 1 * NS + duration)
    other = 2 if high == 1 else 1
    return pwl_waves(**{f"ipwr{high}": [(time, -value) for time, value in current], f"ignd{other}": current})


# the detector on recorded runs of the bench at tt

@pytest.mark.parametrize("name, flagged, by_enables, by_current", [
    ("single", False, False, False),
    ("handover", False, False, False),
    ("short", True, True, False),
    ("opposite", True, True, True),
    ("equal", True, True, False),
])
def test_detector_on_recorded_runs(name, flagged, by_enables, by_current):
    verdict = contention.detect(recorded(name), VDD)
    assert (verdict.flagged, verdict.by_enables, verdict.by_current) == (flagged, by_enables, by_current)


def test_recorded_runs_are_placed_as_planned():
    for name in ("handover", "short", "opposite", "equal"):
        contention.check_placement(recorded(name), PLANS[name], VDD, contention.PLACE_TOLERANCE_S)
    assert contention.detect(recorded("short"), VDD).overlap_s == pytest.approx(100 * PS, abs=2 * PS)
    assert contention.detect(recorded("handover"), VDD).overlap_s == 0


def test_recorded_single_run_calibrates_the_pin_delays():
    delays = contention.pin_delays(recorded("single"), PLANS["single"], VDD)
    for kind in ("a", "te"):
        assert set(delays[kind]) == {True, False}
        assert all(20 * PS < delay < 120 * PS for delay in delays[kind].values())


def test_recorded_fight_settles_on_the_weaker_pull_up():
    phases = contention.fight_currents(recorded("opposite"))
    assert [phase.high for phase in phases] == [1, 2]
    for phase in phases:
        assert 0.4e-3 < phase.current_a < 0.6e-3
        assert phase.bus_low_v < phase.bus_high_v < VDD / 2


# S2: a flagged single driver or handover sets every contention figure to 0

def verdict(flagged):
    return Verdict(1 * NS if flagged else 0.0, 0.0, 0.0, flagged, False)


def test_healthy_runs_keep_the_flags():
    verdicts = {name: verdict(name in contention.FLAGGED) for name in PLANS}
    assert contention.flag_figures(verdicts) == {"opposite": 1, "equal": 1, "short": 1, "single": 0, "handover": 0}


@pytest.mark.parametrize("healthy", ["single", "handover"])
def test_flagged_healthy_run_zeroes_all_three(healthy):
    verdicts = {name: verdict(name in contention.FLAGGED or name == healthy) for name in PLANS}
    figures = contention.flag_figures(verdicts)
    assert [figures[name] for name in contention.FLAGGED] == [0, 0, 0]
    assert figures[healthy] == 1


def test_unflagged_case_reads_zero():
    verdicts = {name: verdict(name in ("opposite", "short")) for name in PLANS}
    assert contention.flag_figures(verdicts)["equal"] == 0


def test_missing_verdict_fails():
    verdicts = {name: verdict(False) for name in PLANS if name != "handover"}
    with pytest.raises(ContentionError, match="handover"):
        contention.flag_figures(verdicts)


# the detector's limits

@pytest.mark.parametrize("overlap, flagged", [(51 * PS, True), (49 * PS, False)])
def test_enable_overlap_just_past_its_limit(overlap, flagged):
    waves = pwl_waves(te1=low(1 * NS, 2 * NS), te2=low(2 * NS - overlap, 3 * NS))
    result = contention.detect(waves, VDD)
    assert result.overlap_s == pytest.approx(overlap, abs=1e-3 * PS)
    assert result.flagged is flagged


@pytest.mark.parametrize("share, flagged", [(0.5 - 1e-3, True), (0.5 + 1e-3, False)])
def test_enable_level_just_past_half_vdd(share, flagged):
    level = share * VDD
    waves = pwl_waves(te1=[(0.0, VDD), (1 * NS, VDD), (1.01 * NS, level)],
                      te2=[(0.0, VDD), (1 * NS, VDD), (1.01 * NS, level)])
    assert contention.detect(waves, VDD).flagged is flagged


@pytest.mark.parametrize("amps, flagged", [(0.201e-3, True), (0.199e-3, False)])
def test_fight_current_just_past_its_limit(amps, flagged):
    result = contention.detect(fight_waves(amps, 1 * NS), VDD)
    assert (result.by_current, result.by_enables) == (flagged, False)


@pytest.mark.parametrize("duration, flagged", [(201 * PS, True), (199 * PS, False)])
def test_fight_time_just_past_its_limit(duration, flagged):
    result = contention.detect(fight_waves(2 * LIMITS.fight_a, duration), VDD)
    assert result.fight_s == pytest.approx(duration, abs=1e-3 * PS)
    assert result.by_current is flagged


@pytest.mark.parametrize("high", [1, 2])
def test_fight_either_way(high):
    result = contention.detect(fight_waves(0.5e-3, 1 * NS, high), VDD)
    assert result.fight_peak_a == pytest.approx(0.5e-3)
    assert result.by_current


def test_one_driver_charging_the_bus_is_no_fight():
    charge = pulse(1e-3, 1 * NS, 2 * NS)
    leak = pulse(0.1e-3, 1 * NS, 2 * NS)
    waves = pwl_waves(ipwr1=[(time, -value) for time, value in charge], ignd2=leak,
                      ipwr2=[(time, -value) for time, value in leak], ignd1=charge)
    result = contention.detect(waves, VDD)
    assert result.fight_peak_a == pytest.approx(0.1e-3)
    assert not result.flagged


@pytest.mark.parametrize("stretches", [[(0.0, 1.0), (2.0, 5.0)], [(2.0, 5.0), (0.0, 1.0)]])
def test_longest_stretch_in_either_order(stretches):
    assert contention.longest(stretches) == 3.0


def test_bad_supply_fails():
    with pytest.raises(ContentionError, match="synthetic"):
        contention.detect(pwl_waves(), float("nan"))


# placement of the edges

def test_handover_that_overlaps_fails_its_placement():
    plan = PLANS["handover"]
    early = 3 * NS + contention.HANDOVER_GAP_S - 3 * PS
    waves = pwl_waves(8 * NS, te1=low(1 * NS, 3 * NS) + low(5 * NS + 5 * PS, 7 * NS)[1:],
                      te2=low(early, 5 * NS), a1=[(0.0, VDD)])
    with pytest.raises(ContentionError, match="pin te2 .* -3.0 ps from"):
        contention.check_placement(waves, plan, VDD, contention.PLACE_TOLERANCE_S)


def test_missing_edge_fails_the_placement():
    waves = pwl_waves(8 * NS, te1=low(1 * NS, 7 * NS), a1=[(0.0, VDD)])
    with pytest.raises(ContentionError, match="pin te1 crosses"):
        contention.check_placement(waves, PLANS["short"], VDD, contention.PLACE_TOLERANCE_S)


def test_source_is_the_pins_complement_placed_by_its_delay():
    pin = contention.Pin(1, ((1 * NS, 0), (3 * NS, 1)))
    words = contention.source_points(pin, VDD, {True: 60 * PS, False: 40 * PS}).split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    assert points == [(0.0, 0.0), (0.96e-9, 0.0), (1.01e-9, VDD), (2.94e-9, VDD), (2.99e-9, 0.0)]


def test_pin_edge_that_goes_nowhere_fails():
    with pytest.raises(ContentionError, match="leaves the pin at 1"):
        contention.source_points(contention.Pin(1, ((1 * NS, 1),)), VDD, {True: 0.0, False: 0.0})


# the deck

def test_deck_puts_the_drivers_at_the_bus_ends_and_the_others_on_the_taps():
    template = contention.TEMPLATE.read_text()
    assert not template.startswith(("*", ".")) and template.splitlines()[0] == "@TITLE@"
    bus = contention.long_bus(contention.ENERGY_DECK.read_text())
    delays = {"a": {True: 0.0, False: 0.0}, "te": {True: 0.0, False: 0.0}}
    text = contention.deck(template, bus, PLANS["short"], CORNER, VDD, "header.spice", "cells.spice", delays,
                           "short.txt")
    assert text.splitlines()[0] == f"* contention case short at {CORNER}"
    assert not re.search(r"@\w+@", text)
    assert re.search(r"(?m)^xbus bus1 bus3 bus6 bus2 longbus$", text)
    assert re.search(r"(?m)^xdrv1 a1 te1 gnd1 gnd1 vdd1 vdd1 bus1 portage_ebufn_8$", text)
    assert re.search(r"(?m)^xdrv2 a2 te2 gnd2 gnd2 vdd2 vdd2 bus2 portage_ebufn_8$", text)
    assert len(re.findall(r"(?m)^xoff\d 0 voff 0 0 voff voff bus[36] portage_ebufn_8$", text)) == 2
    assert len(re.findall(r"(?m)^[rc]\d+ ", text)) == 20
    assert re.search(r"(?m)^\.tran 5p 8e-09$", text)
    assert "wrdata short.txt v(te1) v(te2) v(a1) v(a2) v(bus1) v(bus2) i(vpwr1) i(vpwr2) i(vgnd1) i(vgnd2)" in text


def test_long_bus_missing_from_the_energy_deck_fails():
    text = contention.ENERGY_DECK.read_text().replace(".subckt longbus", ".subckt shortbus")
    with pytest.raises(ContentionError, match="longbus"):
        contention.long_bus(text)
    with pytest.raises(ContentionError, match="csection"):
        contention.long_bus(re.sub(r"(?m)^\.param csection=.*$", "", contention.ENERGY_DECK.read_text()))


def test_unfilled_or_unknown_field_fails():
    with pytest.raises(ContentionError, match="@STOP@ is not filled"):
        contention.fill("@TITLE@\n.tran 5p @STOP@\n", {"TITLE": "* t"})
    with pytest.raises(ContentionError, match="no field @WAVES@"):
        contention.fill("@TITLE@\n", {"TITLE": "* t", "WAVES": "x.txt"})


# bad logs and waveforms

def test_real_log_passes():
    contention.check_log((RECORDED / "short.log").read_text(), "case short at tt")


@pytest.mark.parametrize("name, message", [("garbled.log", "line 7 of the log says: Error on line 31"),
                                           ("cut.log", "the log stops before 'contention run end'")])
def test_bad_log_fails(name, message):
    with pytest.raises(ContentionError, match=f"case opposite at {CORNER}: {message}"):
        contention.check_log((CASES / name).read_text(), f"case opposite at {CORNER}")


def test_garbled_waveform_fails():
    with pytest.raises(ContentionError, match=r"case opposite at tt_025C_1v80: .*garbled.txt:4: can't read"):
        contention.read_waves(CASES / "garbled.txt", f"case opposite at {CORNER}")


def damaged(tmp_path, change):
    lines = (RECORDED / "short.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:len(lines) // 2], "ends at .* ns, not at the run's 8 ns"),
    (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:6])], r"short.txt:\d+: 6 values, 11 expected"),
    (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[3], "nan", 1)] + lines[51:],
     "short.txt:51: a value is not finite"),
    (lambda lines: lines[:50] + [lines[52]] + lines[51:52] + lines[53:], "short.txt:52: time .* goes back"),
    (lambda lines: [lines[0], lines[1].replace("i(vgnd2)", "i(vgnd3)")] + lines[2:], "the header reads"),
    (lambda lines: lines[:2], "holds 0 rows"),
    (lambda lines: [lines[0]], "no header line"),
])
def test_damaged_waveform_fails(tmp_path, change, message):
    path = damaged(tmp_path, change)
    with pytest.raises(ContentionError, match=f"case short at {CORNER}: .*{message}"):
        contention.read_waves(path, f"case short at {CORNER}", PLANS["short"].stop)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ContentionError, match=f"case equal at {CORNER}: can't read the waveforms"):
        contention.read_waves(tmp_path / "equal.txt", f"case equal at {CORNER}", PLANS["equal"].stop)


@pytest.mark.parametrize("drift, settled", [(0.009, True), (0.011, False)])
def test_fight_that_drifts_just_past_its_limit(drift, settled):
    start, end = contention.FIGHT_PHASES[0][2]
    amps = 0.5e-3
    waves = pwl_waves(8 * NS, ipwr1=[(0.0, 0.0), (1 * NS, 0.0), (1.01 * NS, -amps), (start, -amps),
                                     (end, -amps * (1 + drift)), (4 * NS, -amps * (1 + drift)), (4.01 * NS, 0.0)],
                      ipwr2=[(0.0, 0.0), (4 * NS, 0.0), (4.01 * NS, -amps)])
    waves.where = "case opposite at tt"
    if settled:
        first, second = contention.fight_currents(waves)
        assert first.current_a == pytest.approx(amps * (1 + drift / 2), rel=1e-6)
        assert second.current_a == pytest.approx(amps)
    else:
        with pytest.raises(ContentionError, match="case opposite at tt: driver 1's supply current moves .* has not "
                                                  "settled"):
            contention.fight_currents(waves)


# second method: the fight current against a hand calculation of the weaker device

# worked by hand: Cox = 3.9 * 8.8541878128e-12 / 4e-9 = 8.6328e-3 F/m2, Esat L = 2 * 1e5 / 0.01 * 0.15e-6 = 3 V,
# overdrive 1.8 - 0.5 = 1.3 V, Idsat = 2.9e-6 * 1e5 * 8.6328e-3 * 1.3^2 / (1.3 + 3) = 0.98394 mA
PLAIN_CARD = {"vth0": -0.5, "kt1": 0.0, "u0": 0.01, "ute": 0.0, "ua": 0.0, "ub": 0.0, "ua1": 0.0, "ub1": 0.0,
              "vsat": 1e5, "at": 0.0, "toxe": 4e-9, "epsrox": 3.9, "lint": 0.0, "wint": 0.0, "tnom": 300.15,
              "mobmod": 0.0}
PULL_UP = Stack("sky130_fd_pr__pfet_01v8", 1.45, 0.15, 2)
PULL_DOWN = Stack("sky130_fd_pr__nfet_01v8", 1.5, 0.15, 2)


def test_saturation_current_worked_by_hand():
    current = contention.drain_current(PLAIN_CARD, PULL_UP, 1.8, 1.8, 27.0, "test")
    assert current == pytest.approx(0.98394e-3, rel=1e-4)


def test_linear_region_worked_by_hand():
    # Vdsat = 1.3 * 3 / 4.3 = 0.907 V; at 0.3 V: mu Cox W / L (1.3 - 0.15) 0.3 / (1 + 0.1) = 0.52346 mA
    current = contention.drain_current(PLAIN_CARD, PULL_UP, 1.8, 0.3, 27.0, "test")
    assert current == pytest.approx(0.52346e-3, rel=1e-4)


def test_regions_meet_at_vdsat():
    vdsat = 1.3 * 3 / 4.3
    below = contention.drain_current(PLAIN_CARD, PULL_UP, 1.8, vdsat * (1 - 1e-9), 27.0, "test")
    above = contention.drain_current(PLAIN_CARD, PULL_UP, 1.8, vdsat, 27.0, "test")
    assert below == pytest.approx(above, rel=1e-6)


def test_temperature_and_mobility_terms():
    card = dict(PLAIN_CARD, kt1=-0.1, ute=-1.0, at=1e4, ua=1e-10)
    ratio = (100 + 273.15) / 300.15 - 1
    threshold = 0.5 - 0.1 * ratio
    field = (1.8 + threshold) / 4e-9
    mobility = 0.01 * (1 + ratio) ** -1 / (1 + 1e-10 * field)
    vsat = 1e5 - 1e4 * ratio
    oxide = 3.9 * 8.8541878128e-12 / 4e-9
    overdrive = 1.8 - threshold
    saturation = 2 * vsat / mobility * 0.15e-6
    want = 2.9e-6 * vsat * oxide * overdrive ** 2 / (overdrive + saturation)
    assert contention.drain_current(card, PULL_UP, 1.8, 1.8, 100.0, "test") == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("name", ["vsat", "toxe", "lint"])
def test_missing_model_value_fails(name):
    card = {key: value for key, value in PLAIN_CARD.items() if key != name}
    with pytest.raises(ContentionError, match=f"hand at ss: the model card value {name} can't be read"):
        contention.drain_current(card, PULL_UP, 1.8, 1.8, 27.0, "hand at ss")


def test_unreadable_model_value_fails():
    with pytest.raises(ContentionError, match="u0 can't be read"):
        contention.drain_current(dict(PLAIN_CARD, u0=float("nan")), PULL_UP, 1.8, 1.8, 27.0, "test")
    with pytest.raises(ContentionError, match="mobmod 1"):
        contention.drain_current(dict(PLAIN_CARD, mobmod=1.0), PULL_UP, 1.8, 1.8, 27.0, "test")
    with pytest.raises(ContentionError, match="tnom 30 K"):
        contention.drain_current(dict(PLAIN_CARD, tnom=30.0), PULL_UP, 1.8, 1.8, 27.0, "test")


def test_modelcard_failure_names_the_corner(monkeypatch):
    def refuse(*args, **kwargs):
        raise modelcard.ModelCardError("sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 um at nokit: vsat is missing")
    monkeypatch.setattr(modelcard, "cards", refuse)
    with pytest.raises(ContentionError, match="hand calculation of case opposite at nokit: .* vsat is missing"):
        contention.cards_at("header.spice", (PULL_UP, PULL_DOWN), "folder", "nokit")


PHASE = Fight(1, 0.5e-3, bus_high_v=0.3, bus_low_v=0.2)


@pytest.mark.parametrize("weaker", ["up", "down"])
def test_hand_calculation_takes_the_weaker_side_at_its_own_drain_voltage(weaker):
    strong = dict(PLAIN_CARD, u0=0.04)
    cards = {"up": PLAIN_CARD, "down": strong} if weaker == "up" else {"up": strong, "down": PLAIN_CARD}
    current, side = contention.hand_current(cards, (PULL_UP, PULL_DOWN), PHASE, 1.8, 27.0, CORNER)
    stack, vds = (PULL_UP, 1.8 - 0.3) if weaker == "up" else (PULL_DOWN, 0.2)
    assert side == weaker
    assert current == pytest.approx(contention.drain_current(PLAIN_CARD, stack, 1.8, vds, 27.0, "test"))


def test_bus_outside_the_rails_fails():
    phase = Fight(1, 0.5e-3, bus_high_v=1.9, bus_low_v=0.2)
    with pytest.raises(ContentionError, match=f"hand calculation of case opposite at {CORNER}: .* outside 0 to 1.8 V"):
        contention.hand_current({"up": PLAIN_CARD, "down": dict(PLAIN_CARD, u0=0.04)}, (PULL_UP, PULL_DOWN),
                                phase, 1.8, 27.0, CORNER)


def test_output_stacks_of_the_schematic():
    up, down = contention.output_stacks(cells.schematic(contention.CELL).subckt)
    assert up == PULL_UP and down == PULL_DOWN


def test_output_fingers_of_two_sizes_fail():
    schematic = cells.schematic(contention.CELL).subckt
    devices = tuple(device if device.name != "MPZ1" else type(device)(**{**device.__dict__, "width_nm": 1400})
                    for device in schematic.devices)
    with pytest.raises(ContentionError, match="pull-up devices differ"):
        contention.output_stacks(type(schematic)(**{**schematic.__dict__, "devices": devices}))


@pytest.mark.parametrize("ratio, passes", [
    (math.sqrt(2) * 0.999, True), (math.sqrt(2) * 1.001, False),
    (1 / math.sqrt(2) * 1.001, True), (1 / math.sqrt(2) * 0.999, False),
])
def test_fight_against_hand_just_past_the_factor(ratio, passes):
    if passes:
        assert contention.compare(0.5e-3 * ratio, 0.5e-3, CORNER) == pytest.approx(ratio)
    else:
        with pytest.raises(ContentionError, match=f"{CORNER}: fight current .* mA against the hand calculation's "
                                                  f"0.5 mA"):
            contention.compare(0.5e-3 * ratio, 0.5e-3, CORNER)


@pytest.mark.parametrize("ratio", [0.71, 1.0, 1.41])
def test_any_passing_ratio_fails_when_doubled_or_halved(ratio):
    contention.compare(ratio * 1e-3, 1e-3, CORNER)
    for factor in (2, 0.5):
        with pytest.raises(ContentionError):
            contention.compare(ratio * factor * 1e-3, 1e-3, CORNER)
        with pytest.raises(ContentionError):
            contention.compare(ratio * 1e-3, factor * 1e-3, CORNER)


def test_no_current_fails():
    with pytest.raises(ContentionError, match="not above 0"):
        contention.compare(0.0, 0.5e-3, CORNER)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greater_fight_in_either_order(order):
    phases = [(Fight(1, 0.50e-3, 0.2, 0.1), 0.4e-3, "up"), (Fight(2, 0.52e-3, 0.2, 0.1), 0.6e-3, "up")]
    assert contention.greater([phases[index] for index in order])[0].high == 2


def test_decimated_record_keeps_the_verdicts(tmp_path):
    waves = recorded("short")
    keep = contention.decimate(waves, 20e-3, 50e-6)
    assert 2 < len(keep) < len(waves.time)
    fine, coarse = contention.detect(waves, VDD), contention.detect(
        contention.Waves(waves.time[keep], {column: waves[column][keep] for column in contention.COLUMNS}, "x"), VDD)
    assert coarse.flagged == fine.flagged and coarse.overlap_s == pytest.approx(fine.overlap_s, abs=1 * PS)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert contention.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bad_supply_in_the_environment_fails(monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": "run", "SIGNOFF_CORNER": "nokit", "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8V", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    assert contention.main([]) == 1
    assert "SIGNOFF_VDD is '1.8V', not a number" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ContentionError, match="case single at nokit: ngspice is not on PATH"):
        contention.simulate("* deck\n.end\n", tmp_path, "single", PLANS["single"], "case single at nokit")


def test_recorded_fixture_reads_back(tmp_path):
    contention.record(RECORDED, tmp_path, CORNER)
    for name in PLANS:
        first = (tmp_path / f"{name}.txt").read_text().splitlines()[0]
        assert first.startswith(f"# generated by python -m portage.contention record from the {name} run")
        again = contention.read_waves(tmp_path / f"{name}.txt", name, PLANS[name].stop)
        assert contention.detect(again, VDD) == contention.detect(recorded(name), VDD)


# showmod's values for the output devices at tt_025C_1v80
TT_CARDS = {
    "up": {"vth0": -0.80497, "kt1": 0.0712555, "u0": 0.00678452, "ute": -0.330404, "ua": -6.69913e-10,
           "ub": 4.75411e-19, "ua1": 1.45204e-12, "ub1": 1.65006e-19, "vsat": 326243.0, "at": 230144.0,
           "toxe": 4.23e-09, "epsrox": 3.9, "lint": -1.3994e-08, "wint": 7.3039e-09, "tnom": 303.15, "mobmod": 0.0},
    "down": {"vth0": 0.759049, "kt1": -0.215535, "u0": 0.0410985, "ute": -1.31904, "ua": -1.22801e-09,
             "ub": 3.52308e-18, "ua1": -2.38473e-11, "ub1": 7.07753e-19, "vsat": 55995.5, "at": 135909.0,
             "toxe": 4.148e-09, "epsrox": 3.9, "lint": 1.1932e-08, "wint": 2.1859e-08, "tnom": 303.15,
             "mobmod": 0.0},
}


def test_recorded_fight_against_the_hand_calculation_at_tt():
    for phase in contention.fight_currents(recorded("opposite")):
        hand, weaker = contention.hand_current(TT_CARDS, (PULL_UP, PULL_DOWN), phase, VDD, 25.0, CORNER)
        assert weaker == "up"
        assert hand == pytest.approx(0.5405e-3, rel=1e-3)
        assert contention.compare(phase.current_a, hand, CORNER) == pytest.approx(0.942, abs=0.005)
