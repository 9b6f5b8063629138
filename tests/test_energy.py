import re
from pathlib import Path

import pytest

from portage import energy
from portage.energy import EnergyError

CASES = Path(__file__).parent / "cases" / "energy"
DECK = Path(__file__).resolve().parent.parent / "benches" / "energy.sp"
HAND = (CASES / "hand.log").read_text()
TT_RUN = (CASES / "tt_run.log").read_text()

# figures of hand.log: vdd 1.8 V, load 20 fF, bus 200 fF, charges in fC, times in ps, currents in pA
HAND_FIGURES = {
    "inv_4_energy_fj": 1.8 * (10 + 56) / 2 - 20 * 1.8 ** 2 / 2,
    "inv_4_kit_energy_fj": 1.8 * (12 + 64) / 2 - 20 * 1.8 ** 2 / 2,
    "inv_4_own_ratio": 27 / 36,
    "inv_4_delay_ps": (40 + 30) / 2,
    "inv_4_kit_delay_ps": (60 + 52) / 2,
    "inv_4_delay_ratio": 35 / 56,
    "inv_4_input_fj": 1.8 * 10 / 2,
    "inv_4_kit_input_fj": 1.8 * 12 / 2,
    "inv_4_falling_fj": 1.8 * 4,
    "inv_4_kit_falling_fj": 1.8 * 5,
    "mux2_4_energy_fj": 1.8 * (6 + 70) / 2 - 20 * 1.8 ** 2 / 2,
    "mux2_4_kit_energy_fj": 1.8 * (4 + 82) / 2 - 20 * 1.8 ** 2 / 2,
    "mux2_4_own_ratio": 36 / 45,
    "mux2_4_delay_ps": (150 + 210) / 2,
    "mux2_4_kit_delay_ps": (190 + 290) / 2,
    "mux2_4_delay_ratio": 180 / 240,
    "mux2_4_input_fj": 1.8 * 6 / 2,
    "mux2_4_kit_input_fj": 1.8 * 4 / 2,
    "mux2_4_falling_fj": 1.8 * (70 - 40),
    "mux2_4_kit_falling_fj": 1.8 * (82 - 50),
    "mux2_4_select_fj": 1.8 * ((5 + 5) + (6 + 4)) / 4,
    "mux2_4_kit_select_fj": 1.8 * ((9 + 11) + (8 + 12)) / 4,
    "mux2_4_select_ratio": 9 / 18,
    "ebufn_8_energy_fj": 1.8 * (7 + 403) / 2 - 200 * 1.8 ** 2 / 2,
    "ebufn_8_kit_energy_fj": 1.8 * (9 + 511) / 2 - 200 * 1.8 ** 2 / 2,
    "ebufn_8_own_ratio": 45 / 144,
    "ebufn_8_delay_ps": (500 + 300) / 2,
    "ebufn_8_kit_delay_ps": (640 + 360) / 2,
    "ebufn_8_delay_ratio": 400 / 500,
    "ebufn_8_input_fj": 1.8 * 7 / 2,
    "ebufn_8_kit_input_fj": 1.8 * 9 / 2,
    "ebufn_8_falling_fj": 1.8 * (403 - 353),
    "ebufn_8_kit_falling_fj": 1.8 * (511 - 421),
    "ebufn_8_enable_fj": 1.8 * ((7 + 18) + (7 + 16)) / 4,
    "ebufn_8_kit_enable_fj": 1.8 * ((21 + 19) + (20 + 20)) / 4,
    "ebufn_8_enable_ratio": 21.6 / 36,
    "ebufn_8_off_leakage_pa": 600,
    "ebufn_8_kit_off_leakage_pa": 48,
    "ebufn_8_off_leakage_ratio": 600 / 48,
}

# figures printed by the post of the tt run that tt_run.log was cut from
TT_FIGURES = {
    "inv_4_energy_fj": 23.9337,
    "inv_4_kit_energy_fj": 25.9385,
    "inv_4_delay_ps": 46.5414,
    "inv_4_falling_fj": -6.37288,
    "mux2_4_select_fj": 9.12566,
    "mux2_4_select_ratio": 0.602644,
    "ebufn_8_own_ratio": 0.347653,
    "ebufn_8_enable_fj": 21.6978,
    "ebufn_8_enable_ratio": 0.595346,
    "ebufn_8_off_leakage_pa": 641.149,
    "ebufn_8_kit_off_leakage_pa": 37.5826,
}


def run_folder(tmp_path, text, deck=None):
    """A run folder as signoff leaves it: the deck that it ran, as run.sp, and its log."""
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "run.sp").write_text(DECK.read_text() if deck is None else deck)
    return tmp_path


def replaced(text, name, *lines):
    """The log with the line of the measure `name` swapped for `lines`."""
    pattern = re.compile(rf"^{name}\s*=.*\n", re.MULTILINE)
    assert len(pattern.findall(text)) == 1
    return pattern.sub(lambda match: "".join(line + "\n" for line in lines), text)


def measure(text, name, value):
    """The log with the value of `name` set, and the rest of its line (its window) kept."""
    line = re.search(rf"(?m)^{name}\s*=\s*\S+(.*)$", text)
    return replaced(text, name, f"{name:<20}=  {value}{line[1]}")


def window(text, name, start, stop):
    """The log with the window that `name` prints set, and its value kept."""
    line = re.search(rf"(?m)^({name}\s*=\s*\S+) from=.*$", text)
    return replaced(text, name, f"{line[1]} from=  {start} to=  {stop}")


def cut(text, name, keep=None):
    """The log cut at the line of `name`: before it, or after its first `keep` characters."""
    start = re.search(rf"(?m)^{name}\s*=", text).start()
    return text[:start] if keep is None else text[:start + keep]


def printed(out):
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        assert name not in figures
        figures[name] = float(value)
    return figures


def post(tmp_path, text, deck=None):
    return energy.post(run_folder(tmp_path, text, deck), "tt")


# figures worked by hand

def test_hand_figures(tmp_path, capsys):
    assert energy.main(["post", "--dir", str(run_folder(tmp_path, HAND)), "--corner", "tt"]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    figures = printed(out)
    assert figures.keys() == HAND_FIGURES.keys()
    for name, value in HAND_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def test_run_folder_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, HAND)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    assert energy.main(["post"]) == 0
    assert printed(capsys.readouterr().out)["ebufn_8_own_ratio"] == pytest.approx(45 / 144, rel=1e-6)


@pytest.mark.parametrize("at_zero, at_one, worse", [
    ("-7.000000e-10", "2.000000e-11", 700),
    ("2.000000e-11", "-7.000000e-10", 700),
    ("7.000000e-10", "-2.000000e-11", 700),
    ("-2.000000e-11", "7.000000e-10", 700),
], ids=["zero_larger_negative", "one_larger_negative", "zero_larger", "one_larger"])
def test_worse_leakage_either_order(tmp_path, at_zero, at_one, worse):
    text = measure(measure(HAND, "ileak0_buf_own", at_zero), "ileak1_buf_own", at_one)
    figures = post(tmp_path, text)
    assert figures["ebufn_8_off_leakage_pa"] == pytest.approx(worse, rel=1e-6)
    assert figures["ebufn_8_off_leakage_ratio"] == pytest.approx(worse / 48, rel=1e-6)


def test_own_energy_just_above_zero(tmp_path):
    # 1.8 * (10 + 27) / 2 - 32.4 = 0.9 fJ
    figures = post(tmp_path, measure(HAND, "q_inv_own", "-2.70000e-14"))
    assert figures["inv_4_energy_fj"] == pytest.approx(0.9, rel=1e-6)


# the tt run

def test_tt_run(tmp_path):
    figures = post(tmp_path, (CASES / "tt_run.log").read_text())
    for name, value in TT_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name
    assert figures["inv_4_own_ratio"] == pytest.approx(
        figures["inv_4_energy_fj"] / figures["inv_4_kit_energy_fj"], rel=1e-12)


# logs that must fail

def test_log_cut_before_the_half_cycle_charges(tmp_path):
    text = HAND[:HAND.index("qhigh_inv_own")]
    with pytest.raises(EnergyError, match=r"^tt: the log stops before its end line run_end; its last line, 51, "
                                          r"reads: tfall_buf_kit += +3\.600000e-10 targ="):
        post(tmp_path, text)


# a log cut mid-number

def test_log_cut_mid_number(tmp_path, capsys):
    # the tt run's log as a full disk or a killed run leaves it: -3.758261e-11 cut to -3.758261e-1
    text = cut(TT_RUN, "ileak1_buf_kit", 35)
    assert text.endswith("=  -3.758261e-1")
    assert energy.main(["post", "--dir", str(run_folder(tmp_path, text)), "--corner", "tt_025C_1v80"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert re.fullmatch(r"energy: tt_025C_1v80: the log stops before its end line run_end; its last line, \d+, "
                        r"reads: ileak1_buf_kit += +-3\.758261e-1\n", err)


def test_log_cut_before_the_operating_points(tmp_path):
    text = cut(TT_RUN, "ileak0_buf_own_op")
    with pytest.raises(EnergyError, match=r"^tt: the log stops before its end line run_end; its last line, \d+, "
                                          r"reads: ileak1_buf_kit += +-3\.758261e-11 from="):
        post(tmp_path, text)


def test_log_without_end_line(tmp_path):
    text = replaced(TT_RUN, "run_end")
    with pytest.raises(EnergyError, match=r"^tt: the log stops before its end line run_end; its last line, \d+, "
                                          r"reads: Library pages = "):
        post(tmp_path, text)


def test_end_line_cut(tmp_path):
    text = cut(TT_RUN, "run_end", 44)
    assert text.endswith("at=  3.3")
    with pytest.raises(EnergyError, match=r"^tt: the end line is not whole: run_end += +3\.300000e-08 at= +3\.3$"):
        post(tmp_path, text)


# a window clipped by the run or not the deck's

def test_run_clipped_at_25_ns(tmp_path):
    # the tt run's deck with its .tran cut to 25.2 ns: ngspice clips every window that runs past the end
    text = (CASES / "tt_clipped.log").read_text()
    with pytest.raises(EnergyError, match=r"^tt: the measure qsel1_mux_own has the window 21 to 25\.2 ns in the "
                                          r"log, not the deck's 21 to 29 ns$"):
        post(tmp_path, text)


def test_window_that_is_not_the_decks(tmp_path):
    clipped = re.search(r"(?m)^qsel1_mux_own .*$", (CASES / "tt_clipped.log").read_text())[0]
    text = replaced(TT_RUN, "qsel1_mux_own", clipped)
    with pytest.raises(EnergyError, match=r"^tt: the measure qsel1_mux_own has the window 21 to 25\.2 ns in the "
                                          r"log, not the deck's 21 to 29 ns$"):
        post(tmp_path, text)


@pytest.mark.parametrize("start, stop, printed", [
    ("2.09950e-08", "2.90000e-08", "20.995 to 29"),
    ("2.10050e-08", "2.90000e-08", "21.005 to 29"),
    ("2.10000e-08", "2.89950e-08", "21 to 28.995"),
    ("2.10000e-08", "2.90050e-08", "21 to 29.005"),
], ids=["start_one_step_early", "start_one_step_late", "end_one_step_short", "end_one_step_long"])
def test_window_one_step_off(tmp_path, start, stop, printed):
    text = window(TT_RUN, "qsel1_mux_own", start, stop)
    with pytest.raises(EnergyError, match=rf"^tt: the measure qsel1_mux_own has the window {re.escape(printed)} "
                                          rf"ns in the log, not the deck's 21 to 29 ns$"):
        post(tmp_path, text)


def test_leakage_window_one_step_short(tmp_path):
    text = window(TT_RUN, "ileak1_buf_own", "2.000000e-09", "3.299500e-08")
    with pytest.raises(EnergyError, match=r"^tt: the measure ileak1_buf_own has the window 2 to 32\.995 ns"):
        post(tmp_path, text)


def test_run_ends_one_step_before_the_last_window(tmp_path):
    text = replaced(TT_RUN, "run_end", "run_end             =  3.299500e-08 at=  3.299500e-08")
    with pytest.raises(EnergyError, match=r"^tt: the run ends at 32\.995 ns, before the window of ileak0_buf_own "
                                          r"ends at 33 ns$"):
        post(tmp_path, text)


@pytest.mark.parametrize("name, start, asked", [
    ("q_inv_own", "1.00000e-09", "from=1n to=9n"),
    ("ileak1_buf_kit", "2.000000e-09", "from=2n to=33n"),
], ids=["first_measure", "last_window"])
def test_run_ends_before_the_latest_window_in_either_place(tmp_path, name, start, asked):
    deck = DECK.read_text()
    assert deck.count(f"{name} ") == 1 and asked in deck.split(f"{name} ")[1].splitlines()[0]
    deck = re.sub(rf"(?m)^(\.meas tran {name} .*){asked}$", rf"\g<1>{asked.split()[0]} to=34n", deck)
    text = window(TT_RUN, name, start, "3.400000e-08")
    with pytest.raises(EnergyError, match=rf"^tt: the run ends at 33 ns, before the window of {name} ends at 34 ns$"):
        post(tmp_path, text, deck)


def test_run_ends_with_the_last_window(tmp_path):
    text = replaced(TT_RUN, "run_end", "run_end             =  3.300000e-08 at=  3.300000e-08")
    assert post(tmp_path, text)["ebufn_8_enable_ratio"] == pytest.approx(TT_FIGURES["ebufn_8_enable_ratio"], rel=1e-5)


def test_tt_run_with_half_cycles(tmp_path):
    figures = post(tmp_path, (CASES / "tt_halves.log").read_text())
    for name, value in TT_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("name, start, stop, printed", [
    ("qenf1_buf_own", "2.50050e-08", "2.90000e-08", "25.005 to 29 ns in the log, not the deck's 25 to 29"),
    ("qselr0_mux_own", "9.00000e-09", "1.29950e-08", "9 to 12.995 ns in the log, not the deck's 9 to 13"),
], ids=["enable_fall_late", "select_rise_short"])
def test_half_cycle_window_one_step_off(tmp_path, name, start, stop, printed):
    text = window((CASES / "tt_halves.log").read_text(), name, start, stop)
    with pytest.raises(EnergyError, match=rf"^tt: the measure {name} has the window {re.escape(printed)} ns$"):
        post(tmp_path, text)


def test_window_not_printed(tmp_path):
    text = replaced(TT_RUN, "qen1_buf_kit", "qen1_buf_kit        =   -1.97147e-14")
    with pytest.raises(EnergyError, match=r"^tt: the measure qen1_buf_kit prints no window in the log; the deck "
                                          r"asks 21 to 29 ns$"):
        post(tmp_path, text)


def test_window_garbled(tmp_path):
    text = window(TT_RUN, "q_inv_kit", "1.00000e-09", "9.0x000e-09")
    with pytest.raises(EnergyError, match=r"^tt: the measure q_inv_kit prints the window from=  1\.00000e-09 to=  "
                                          r"9\.0x000e-09, which is not two numbers$"):
        post(tmp_path, text)


def test_deck_missing(tmp_path):
    folder = run_folder(tmp_path, TT_RUN)
    (folder / "run.sp").unlink()
    with pytest.raises(EnergyError, match=r"^tt: can't read .*run\.sp"):
        energy.post(folder, "tt")


def test_deck_window_unreadable(tmp_path):
    deck = DECK.read_text().replace("qen1_buf_kit integ i(vbuf_kit) from=21n", "qen1_buf_kit integ i(vbuf_kit) from={t1}")
    with pytest.raises(EnergyError, match=r"^tt: the deck's measure qen1_buf_kit has the window from=\{t1\} to=29n, "
                                          r"which is not two times$"):
        post(tmp_path, TT_RUN, deck)


def test_deck_integral_without_window(tmp_path):
    deck = DECK.read_text().replace("q_mux_kit integ i(vmux_kit) from=1n to=9n", "q_mux_kit integ i(vmux_kit)")
    with pytest.raises(EnergyError, match=r"^tt: the deck's measure q_mux_kit has no window"):
        post(tmp_path, TT_RUN, deck)


def test_bus_missing(tmp_path):
    text = replaced(HAND, "bus")
    with pytest.raises(EnergyError, match=r"^ebufn_8 load at tt: the measure bus is missing"):
        post(tmp_path, text)


def test_measure_printed_as_failed(tmp_path):
    text = replaced(HAND, "q_inv_own", "q_inv_own           =  failed")
    with pytest.raises(EnergyError, match=r"^inv_4 own energy at tt: .*q_inv_own += +failed"):
        post(tmp_path, text)


def test_ngspice_failed_message(tmp_path):
    text = replaced(HAND, "tfall_buf_own",
                    "Error: measure  tfall_buf_own  trig(TRIG) : out of interval",
                    " .meas tran tfall_buf_own trig v(buf_own_a) val=0.9 fall=1 targ v(bus_own) val=0.9 fall=1 failed!")
    with pytest.raises(EnergyError, match=r"^ebufn_8 delay at tt: .*Error: measure +tfall_buf_own"):
        post(tmp_path, text)


def test_failed_measure_that_is_not_used(tmp_path):
    text = replaced(HAND, "ileak0_buf_own_op",
                    "Error: measure  ileak0_buf_own_op  find(AT) : out of interval",
                    " .meas tran ileak0_buf_own_op find i(vz0_own) at=0 failed!")
    with pytest.raises(EnergyError, match=r"^tt: .*ileak0_buf_own_op"):
        post(tmp_path, text)


def test_error_line(tmp_path):
    text = HAND.replace("  Measurements for Transient Analysis",
                        "Error: no such vector i(vinv_own)\n  Measurements for Transient Analysis")
    with pytest.raises(EnergyError, match=r"^tt: line 7 of the log says: Error: no such vector i\(vinv_own\)"):
        post(tmp_path, text)


def test_value_nan(tmp_path):
    text = measure(HAND, "q_mux_kit", "nan")
    with pytest.raises(EnergyError, match=r"^mux2_4 own energy at tt: the measure q_mux_kit is nan"):
        post(tmp_path, text)


def test_window_past_the_end_of_the_run(tmp_path):
    # ngspice-45 prints an integral whose window starts after the last time point as 0 with from= nan
    text = replaced(HAND, "qsel1_mux_kit", "qsel1_mux_kit       =   0.00000e+00 from=  nan to=  3.30000e-08")
    with pytest.raises(EnergyError, match=r"^mux2_4 select energy at tt: .*qsel1_mux_kit.*nan"):
        post(tmp_path, text)


def test_garbled_value(tmp_path):
    text = measure(HAND, "qhigh_buf_kit", "-4.21000e-1x3")
    with pytest.raises(EnergyError, match=r"^ebufn_8 falling energy at tt: .*qhigh_buf_kit.*'-4.21000e-1x3'"):
        post(tmp_path, text)


def test_name_printed_twice(tmp_path):
    text = replaced(HAND, "q_buf_own", "q_buf_own           =  -4.03000e-13", "q_buf_own           =  -4.13000e-13")
    with pytest.raises(EnergyError, match=r"^ebufn_8 own energy at tt: the measure q_buf_own is printed twice"):
        post(tmp_path, text)


def test_no_run_log(tmp_path):
    with pytest.raises(EnergyError, match=r"^tt: can't read .*run\.log"):
        energy.post(tmp_path, "tt")


@pytest.mark.parametrize("name, value, message", [
    ("q_inv_own", "-2.50000e-14", r"^inv_4 own energy \(own\) at tt: -0.9 is not above zero"),
    ("q_buf_kit", "-3.00000e-13", r"^ebufn_8 own energy \(kit\) at tt: -45.9 is not above zero"),
    ("qin_mux_own", "0.00000e+00", r"^mux2_4 input energy \(own\) at tt: 0 is not above zero"),
    ("qinsel1_mux_own", "-2.00000e-14", r"^mux2_4 select energy \(own\) at tt: -2.7 is not above zero"),
    ("trise_inv_kit", "-1.000000e-12", r"^inv_4 rising delay \(kit\) at tt: -1e-12 is not above zero"),
    ("supply", "0.00000e+00", r"^inv_4 supply at tt: 0 is not above zero"),
], ids=["own_energy", "kit_energy_on_the_bus", "input", "select", "delay", "supply"])
def test_figure_not_above_zero(tmp_path, name, value, message):
    with pytest.raises(EnergyError, match=message):
        post(tmp_path, measure(HAND, name, value))


def test_leakage_of_zero(tmp_path):
    text = measure(measure(HAND, "ileak0_buf_own", "0.000000e+00"), "ileak1_buf_own", "0.000000e+00")
    with pytest.raises(EnergyError, match=r"^ebufn_8 off leakage \(own\) at tt: 0 is not above zero"):
        post(tmp_path, text)


def test_falling_energy_may_be_negative(tmp_path):
    """An inverter's supply takes back its pfet's gate charge while the input is high, so the tt run prints
    inv_4_falling_fj = -6.21 fJ; the figure is printed with its sign and judged nowhere."""
    figures = post(tmp_path, measure(HAND, "qhigh_mux_own", "-8.00000e-14"))
    assert figures["mux2_4_falling_fj"] < 0


def test_main_names_cell_figure_and_corner(tmp_path, capsys):
    folder = run_folder(tmp_path, measure(HAND, "q_inv_kit", "nan"))
    assert energy.main(["post", "--dir", str(folder), "--corner", "tt"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("energy: ")
    assert "inv_4" in err and "own energy" in err and " at tt:" in err and "q_inv_kit" in err


def test_main_without_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert energy.main(["post", "--corner", "tt"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the strict reader that the energy report uses

def test_read_log_of_the_tt_run():
    values = energy.read_log((CASES / "tt_run.log").read_text(), "tt")
    assert values["supply"] == 1.8
    assert values["ileak1_buf_own_op"] == -4.642731e-12


def test_read_log_refuses_a_failed_measure():
    text = replaced(HAND, "ileak1_buf_kit_op", " .meas tran ileak1_buf_kit_op find i(vz1_kit) at=0 failed!")
    with pytest.raises(EnergyError, match=r"^tt: line \d+ of the log says: \.meas tran ileak1_buf_kit_op"):
        energy.read_log(text, "tt")


def test_read_log_refuses_a_name_printed_twice():
    text = replaced(HAND, "supply", "supply              =  1.80000e+00", "supply              =  1.60000e+00")
    with pytest.raises(EnergyError, match=r"^tt: the measure supply is printed twice \(lines 9 and 10\)"):
        energy.read_log(text, "tt")
