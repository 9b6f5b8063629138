"""Model card values read with ngspice's showmod: canned output, and one run on the kit's models."""

import re
from pathlib import Path

import pytest

from portage import modelcard
from portage.spice import MODELS

CASES = Path(__file__).resolve().parent / "cases" / "energy_check"
NFET = ("sky130_fd_pr__nfet_01v8", 1.3, 0.15)
PFET = ("sky130_fd_pr__pfet_01v8", 2.0, 0.15)
NAMES = ("toxe", "cgso", "cjs", "mjswgs", "tnom")


def canned():
    return (CASES / "showmod_tt.log").read_text()


def test_canned_output_gives_each_device_its_own_values():
    cards = modelcard.read_output(canned(), [NFET, PFET], NAMES, "tt_025C_1v80")
    assert cards[NFET] == {"toxe": 4.148e-09, "cgso": 2.44907e-10, "cjs": 0.00135, "mjswgs": 0.8, "tnom": 303.15}
    assert cards[PFET]["toxe"] == 4.23e-09
    assert cards[PFET]["cjs"] == 0.0007408


def test_devices_in_the_other_order_read_the_other_blocks():
    cards = modelcard.read_output(canned(), [PFET, NFET], NAMES, "tt_025C_1v80")
    assert cards[PFET]["toxe"] == 4.148e-09
    assert cards[NFET]["toxe"] == 4.23e-09


@pytest.mark.parametrize("old, new, message", [
    # ngspice prints a parameter that the model does not have as question marks
    ("       cgso           2.44907e-10", "       cgso             ?????????",
     "sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 um at tt_025C_1v80: cgso is not in the model card"),
    ("       cgso           2.44907e-10", "       cgso           2.44x07e-10",
     "sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 um at tt_025C_1v80: cgso reads '2.44x07e-10', not a number"),
    ("       cgso           2.44907e-10", "       cgso                   nan",
     "sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 um at tt_025C_1v80: cgso is nan"),
    ("       cgso           2.44907e-10\n", "",
     "sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 um at tt_025C_1v80: cgso is missing from the model card"),
])
def test_missing_or_garbled_value_fails_naming_model_size_parameter_and_corner(old, new, message):
    text = canned()
    assert old in text
    with pytest.raises(modelcard.ModelCardError, match=message.replace("(", r"\(").replace("?", r"\?")):
        modelcard.read_output(text.replace(old, new, 1), [NFET, PFET], NAMES, "tt_025C_1v80")


def test_a_device_that_showmod_does_not_find_fails():
    text = canned().split("modelcard 1\n")[0] + "modelcard 1\nNo matching instances or models\nngspice-45 done\n"
    with pytest.raises(modelcard.ModelCardError, match=r"tt: sky130_fd_pr__pfet_01v8 w=2 l=0.15 um: line \d+ of ngspice's output says: "
                                                       "No matching instances or models"):
        modelcard.read_output(text, [NFET, PFET], NAMES, "tt")


def test_a_device_without_a_block_fails():
    text = canned().split("modelcard 1")[0]
    with pytest.raises(modelcard.ModelCardError, match="pfet_01v8 w=2 l=0.15 um at tt: ngspice printed no model"):
        modelcard.read_output(text, [NFET, PFET], NAMES, "tt")


def test_a_value_printed_twice_fails():
    text = canned().replace("       toxe              4.23e-09", "       toxe              4.23e-09\n"
                            "       toxe              4.23e-09")
    with pytest.raises(modelcard.ModelCardError, match="pfet_01v8 w=2 l=0.15 um at tt: toxe is printed twice"):
        modelcard.read_output(text, [NFET, PFET], NAMES, "tt")


def kit_header(folder, process="tt", first="* tt_025C_1v80", temp=25, vdd=1.8):
    """A header as signoff writes one: the kit library's section for the process with its includes made absolute,
    which ngspice reads in a fraction of the time that it takes over .lib."""
    section = re.search(rf"(?ms)^\.lib {process}\n(.*?)^\.endl {process}$", MODELS.read_text())
    assert section, f"{MODELS}: no section {process}"
    lines = [first]
    for line in section[1].splitlines():
        words = line.split()
        lines.append(f".include {MODELS.parent / words[1]}" if words[:1] == [".include"] else line)
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines + [f".temp {temp}", f".param vdd={vdd}", ""]))
    return path


def header(tmp_path, first="* tt_025C_1v80"):
    return kit_header(tmp_path, first=first)


def test_card_reads_the_kit_model_for_its_bin(tmp_path):
    values = modelcard.card(header(tmp_path), *NFET, ["toxe", "cgso", "cjs"], tmp_path / "cards")
    assert values == {"toxe": 4.148e-09, "cgso": 2.44907e-10, "cjs": 0.00135}


def test_a_model_that_the_kit_does_not_have_fails(tmp_path):
    with pytest.raises(modelcard.ModelCardError, match=r"tt_025C_1v80: ngspice exited 1 on nokit_fet w=1.3 l=0.15 um"):
        modelcard.card(header(tmp_path), "nokit_fet", 1.3, 0.15, ["toxe"], tmp_path / "cards")


def test_a_parameter_that_the_model_does_not_have_fails(tmp_path):
    with pytest.raises(modelcard.ModelCardError, match="at tt_025C_1v80: notaparameter is (not in|missing from) the model card"):
        modelcard.card(header(tmp_path), *NFET, ["toxe", "notaparameter"], tmp_path / "cards")


def test_corner_named_by_the_argument_or_else_the_header(tmp_path):
    with pytest.raises(modelcard.ModelCardError, match="at ss_100C_1v60: nope is not"):
        modelcard.card(header(tmp_path), *NFET, ["nope"], tmp_path / "cards", corner="ss_100C_1v60")
    with pytest.raises(modelcard.ModelCardError, match="header.spice: nope is not"):
        modelcard.card(header(tmp_path, first="* two words"), *NFET, ["nope"], tmp_path / "cards")


def test_missing_header_or_ngspice_fails(tmp_path, monkeypatch):
    with pytest.raises(modelcard.ModelCardError, match="can't read the header"):
        modelcard.card(tmp_path / "none.spice", *NFET, ["toxe"], tmp_path / "cards")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(modelcard.ModelCardError, match="ngspice is not on PATH"):
        modelcard.card(header(tmp_path), *NFET, ["toxe"], tmp_path / "cards")


@pytest.mark.parametrize("device, names", [
    (("sky130_fd_pr__nfet_01v8", 0.0, 0.15), ["toxe"]),
    (("sky130_fd_pr__nfet_01v8 w=2", 1.3, 0.15), ["toxe"]),
    (NFET, ["toxe; quit"]),
    (NFET, []),
])
def test_bad_request_fails_before_ngspice(tmp_path, device, names):
    with pytest.raises(modelcard.ModelCardError):
        modelcard.card(header(tmp_path), *device, names, tmp_path / "cards")
    assert not (tmp_path / "cards").exists()
