import dataclasses
from pathlib import Path

import pytest

from portage import template
from portage.cdl import CdlError, Device, DeviceRule, Subckt, read_cdl, read_cdl_text

CASES = Path(__file__).parent / "cases" / "cdl"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def make_rules(nfet_width=420, pfet_width=420, length=150, nfet_max=1835, pfet_max=2815):
    return {
        NFET: DeviceRule(NFET, nfet_width, length, nfet_max),
        PFET: DeviceRule(PFET, pfet_width, length, pfet_max),
    }


RULES = make_rules()


def read(name, rules=RULES):
    return read_cdl(CASES / name, rules)


def refused(name, line, *fragments, rules=RULES):
    with pytest.raises(CdlError) as caught:
        read(name, rules)
    message = str(caught.value)
    assert message.startswith(f"{CASES / name}:{line}: "), message
    assert caught.value.line == line
    for fragment in fragments:
        assert fragment in message, message
    return message


def unnamed(device):
    return dataclasses.replace(device, name="", line=0)


# accepted forms

def test_inverter_m_form():
    subckts = read("inv_m.cdl")
    inverter = subckts["portage_inv_4"]
    assert isinstance(inverter, Subckt)
    assert inverter.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert inverter.line == 1
    assert inverter.path == str(CASES / "inv_m.cdl")
    assert inverter.devices == (
        Device("MN0", NFET, "Y", "A", "VGND", "VNB", 1300, 150, 1, 1, 2),
        Device("MP0", PFET, "Y", "A", "VPWR", "VPB", 2000, 150, 1, 1, 3),
    )


def test_m_x_and_kit_forms_give_the_same_devices():
    forms = [read(name)["portage_inv_4"] for name in ("inv_m.cdl", "inv_x.cdl", "inv_kit.cdl")]
    expected = [unnamed(device) for device in forms[0].devices]
    for subckt in forms[1:]:
        assert [unnamed(device) for device in subckt.devices] == expected
        assert subckt.ports == forms[0].ports
    assert [device.name for device in forms[2].devices] == ["X0", "X1"]


def test_continuation_comments_and_keyword_case():
    subckts = read("continuation.cdl")
    assert list(subckts) == ["portage_nand2_1", "portage_buf_1"]

    nand = subckts["portage_nand2_1"]
    assert nand.line == 2
    assert [device.name for device in nand.devices] == ["MN0", "MN1", "MP0", "MP1"]
    assert nand.devices[0] == Device("MN0", NFET, "Y", "A", "mid", "VNB", 650, 150, 1, 1, 4)
    assert nand.devices[1].width_nm == 650
    assert nand.devices[2] == Device("MP0", PFET, "Y", "A", "VPWR", "VPB", 1000, 150, 2, 2, 9)
    assert nand.nets() == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "mid")

    buffer = subckts["portage_buf_1"]
    assert buffer.nets() == ("A", "VGND", "VNB", "VPB", "VPWR", "X", "xb")
    assert buffer.devices[0].drain == "xb"
    assert buffer.devices[2].drain == "X"


def test_dollar_inside_a_net_name_is_kept():
    tie = read("nets_dollar.cdl")["portage_tie"]
    assert tie.ports[0] == "A$1"
    assert tie.devices[0].drain == "A$1"
    assert tie.devices[0].line == 2


def test_same_device_name_in_two_subckts():
    subckts = read("device_names_per_subckt.cdl")
    assert [subckt.devices[0].name for subckt in subckts.values()] == ["MN0", "MN0"]


def test_read_cdl_text_names_the_given_path():
    text = (CASES / "width_415.cdl").read_text()
    with pytest.raises(CdlError, match=r"^schematic\.cdl:2: "):
        read_cdl_text(text, RULES, path="schematic.cdl")
    with pytest.raises(CdlError, match=r"^<text>:2: "):
        read_cdl_text(text, RULES)
    good = read_cdl_text((CASES / "inv_m.cdl").read_text(), RULES)
    assert good["portage_inv_4"].path == "<text>"


# width and length limits

def test_width_at_floor_passes():
    device = read("width_420.cdl")["portage_width"].devices[0]
    assert device.width_nm == 420


def test_width_just_below_floor_fails():
    refused("width_415.cdl", 2, "MN0", "w=0.415", "0.42 um floor", NFET)
    refused("pfet_width_415.cdl", 2, "MP0", "w=0.415", "0.42 um floor", PFET)


def test_narrow_nfet_states_the_reason():
    for name in ("nfet_036.cdl", "nfet_036_kit.cdl"):
        message = refused(name, 2, "width 0.36 um", "0.42 um floor", NFET)
        assert "sky130_fd_pr__special_nfet_01v8" in message
        assert "Magic" in message and "ngspice" in message
        assert "model bins start at 0.42 um" in message


def test_narrow_pfet_carries_no_nfet_reason():
    message = refused("pfet_width_415.cdl", 2)
    assert "special_nfet" not in message


def test_length_just_below_floor_fails():
    refused("length_145.cdl", 2, "MN0", "l=0.145", "0.15 um floor")


def test_width_is_checked_before_length():
    refused("width_and_length_low.cdl", 2, "width", "w=0.415")


def test_floors_come_from_the_rules():
    raised = make_rules(nfet_width=650)
    assert read("inv_m.cdl", raised)
    refused("width_420.cdl", 2, "0.65 um floor", rules=raised)

    refused("pfet_floor.cdl", 3, "MP0", "0.5 um floor", PFET, rules=make_rules(pfet_width=500))
    refused("pfet_floor.cdl", 2, "MN0", "0.55 um floor", NFET, rules=make_rules(nfet_width=550))
    assert read("pfet_floor.cdl", make_rules(nfet_width=500, pfet_width=450))

    refused("width_420.cdl", 2, "l=0.15", "0.16 um floor", rules=make_rules(length=160))


@pytest.mark.parametrize("name, model", [("nfet_041.cdl", NFET), ("pfet_041.cdl", PFET)])
def test_kit_floor_holds_whatever_the_rules_say(name, model):
    lowered = make_rules(nfet_width=360, pfet_width=360)
    message = refused(name, 2, "width 0.41 um", "0.42 um floor", model, rules=lowered)
    assert "ngspice" in message and "model bins start at 0.42 um" in message


@pytest.mark.parametrize("name", ["width_420.cdl", "pfet_042.cdl"])
def test_kit_floor_passes_at_042(name):
    lowered = make_rules(nfet_width=360, pfet_width=360)
    (subckt,) = read(name, lowered).values()
    assert subckt.devices[0].width_nm == 420


def test_floor_applies_per_finger():
    device = read("fingers_pass.cdl")["portage_fingers"].devices[0]
    assert (device.width_nm, device.fingers) == (840, 2)
    refused("fingers_narrow.cdl", 2, "per finger 0.415 um", "w=0.83")
    refused("fingers_off_grid.cdl", 2, "w=0.845", "nf=2", "5 nm grid")


# widest finger of the row

def test_finger_at_the_band_height_passes():
    assert read("nfet_band.cdl")["portage_wide"].devices[0].width_nm == 1835
    assert read("pfet_band.cdl")["portage_wide"].devices[0].width_nm == 2815
    device = read("fingers_band.cdl")["portage_wide"].devices[0]
    assert (device.width_nm, device.fingers) == (3670, 2)


def test_finger_above_the_band_height_fails():
    refused("nfet_band_over.cdl", 2, "MN0", "w=1.84", "1.835 um", NFET)
    refused("pfet_band_over.cdl", 2, "MP0", "w=2.82", "2.815 um", PFET)
    refused("fingers_band_over.cdl", 2, "MN0", "per finger 1.84 um", "w=3.68", "1.835 um")
    refused("width_1e99.cdl", 2, "MN0", "w=1e99", "1.835 um", "cannot be drawn")


def test_band_limit_comes_from_the_rules_of_the_model():
    assert read("nfet_band_over.cdl", make_rules(nfet_max=1840))
    refused("nfet_band.cdl", 2, "1.83 um", rules=make_rules(nfet_max=1830))
    refused("pfet_band.cdl", 2, "MP0", "1.835 um", PFET, rules=make_rules(nfet_max=2815, pfet_max=1835))
    assert read("nfet_band.cdl", make_rules(nfet_max=1835, pfet_max=1835))


def test_real_template_limits_reach_the_reader():
    rules = template.load().device_rules()
    assert read("nfet_band.cdl", rules) and read("pfet_band.cdl", rules)
    refused("nfet_band_over.cdl", 2, "1.835 um", rules=rules)
    refused("pfet_band_over.cdl", 2, "2.815 um", rules=rules)


def test_grid_and_whole_nanometres():
    assert read("width_on_grid.cdl")["portage_good"].devices[0].width_nm == 425
    refused("width_off_grid.cdl", 2, "w=0.422", "5 nm grid")
    refused("width_fraction_nm.cdl", 2, "w=0.4201", "whole number of nanometres")
    refused("width_metres.cdl", 2, "w=6.5e-07", "whole number of nanometres")
    refused("width_long_digits.cdl", 2, "w=0.42000000000000000000000000001", "whole number")


def test_extracted_unit_threshold():
    wide = make_rules(nfet_max=999000)
    assert read("unit_999u.cdl", wide)["portage_wide"].devices[0].width_nm == 999000
    refused("unit_999u.cdl", 2, "w=999u", "1.835 um")
    refused("unit_1000u.cdl", 2, "w=1000u", "5 nm grid")


# garbled sizes and parameters

@pytest.mark.parametrize(
    "name, fragments",
    [
        ("width_missing.cdl", ("MN0", "no width")),
        ("length_missing.cdl", ("MN0", "no length")),
        ("width_zero.cdl", ("MN0", "w=0", "positive")),
        ("width_negative.cdl", ("MN0", "w=-0.65", "positive")),
        ("width_garbled.cdl", ("MN0", "w=1.3x", "not a number")),
        ("length_garbled.cdl", ("MN0", "l=0.1.5", "not a number")),
        ("width_empty.cdl", ("MN0", "w=l=0.15", "garbled")),
        ("width_huge_exponent.cdl", ("MN0", "w=1e999999999", "not a number")),
        ("width_inf.cdl", ("MN0", "w=inf", "not a number")),
        ("width_nan.cdl", ("MN0", "w=nan", "not a number")),
        ("multiplier_zero.cdl", ("MN0", "m=0", "1 or more")),
        ("multiplier_fraction.cdl", ("MN0", "m=1.5", "whole number")),
        ("fingers_zero.cdl", ("MN0", "nf=0", "1 or more")),
        ("parameter_unknown.cdl", ("MN0", "mult=2", "not read")),
        ("word_after_parameters.cdl", ("MN0", "'VPB'", "not name=value")),
    ],
)
def test_bad_parameters(name, fragments):
    refused(name, 2, *fragments)


def test_parameter_given_twice_names_the_continuation_line():
    refused("parameter_twice.cdl", 3, "MN0", "w is given twice", "line 2")


# device lines

def test_unknown_model():
    message = refused("unknown_model.cdl", 2, "nokit_nfet", "MN0", "not in the template rules")
    assert NFET in message and PFET in message
    refused("unknown_model_x.cdl", 2, "nokit_nfet", "X0", "not a device model", "flat")


def test_instance_is_refused():
    refused("instance.cdl", 2, "Xfirst", "instance of subckt portage_inv_1", "flat")


def test_wrong_node_count():
    refused("nodes_three.cdl", 2, "MN0", "3 nodes", "takes 4")
    refused("nodes_five.cdl", 2, "X0", "5 nodes", "takes 4")


def test_device_without_model():
    refused("device_no_model.cdl", 2, "MN0", "no model")


def test_duplicate_device():
    refused("device_twice.cdl", 4, "MN0", "already defined at line 2", "portage_bad")


# SPICE folds the case of every name, so a pair that differs only in case is one name to it
@pytest.mark.parametrize("name, line, later, earlier, earlier_line", [
    ("case_devices_upper_first.cdl", 4, "device mn0", "device MN0", 2),
    ("case_devices_lower_first.cdl", 4, "device XP0", "device xp0", 2),
    ("case_ports_upper_first.cdl", 1, "port a", "port A", 1),
    ("case_ports_lower_first.cdl", 2, "port Y", "port y", 1),
    ("case_subckts_upper_first.cdl", 4, "subckt c", "subckt C", 1),
    ("case_subckts_lower_first.cdl", 5, "subckt PORTAGE_ONE", "subckt portage_one", 1),
    ("case_nets_upper_first.cdl", 3, "net X", "net x", 2),
    ("case_nets_lower_first.cdl", 4, "net MID", "net mid", 3),
])
def test_names_that_differ_only_in_case(name, line, later, earlier, earlier_line):
    message = refused(name, line, "only in case")
    assert f"{later} differs only in case from {earlier} at {CASES / name}:{earlier_line}" in message, message


def test_device_outside_subckt():
    refused("device_outside.cdl", 1, "MN0", "outside any .subckt")


def test_line_that_is_not_a_device():
    refused("resistor.cdl", 3, "not a device", "R0 Y VGND 1000")


# subckt structure

def test_duplicate_subckt():
    refused("subckt_twice.cdl", 4, "portage_one", "already defined at line 1")


def test_ends_without_subckt():
    refused("ends_without_subckt.cdl", 4, ".ends without an open .subckt")


def test_ends_with_another_name():
    refused("ends_wrong_name.cdl", 3, ".ends portage_two", "portage_one", "line 1")


def test_subckt_never_closed():
    refused("never_closed.cdl", 1, "portage_one", "never closed")


def test_nested_subckt():
    refused("nested.cdl", 2, "inside subckt portage_one", "line 1")


def test_subckt_line_faults():
    refused("subckt_no_name.cdl", 1, ".subckt has no name")
    refused("subckt_no_ports.cdl", 1, "portage_one", "no ports")
    refused("port_twice.cdl", 1, "portage_one", "port A twice")
    refused("subckt_parameter.cdl", 1, "portage_one", "wn=0.42", "refused")


# keywords

def test_param_and_include_are_refused():
    refused("param.cdl", 1, ".param", "refused")
    refused("include.cdl", 1, ".include", "refused")


def test_unknown_keyword():
    refused("unknown_keyword.cdl", 4, "unknown keyword .end")


def test_empty_global():
    refused("global_empty.cdl", 1, ".global names no net")


def test_continuation_without_a_line():
    refused("continuation_first.cdl", 1, "continuation")


# whole files

def test_empty_file():
    refused("empty.cdl", 1, "no .subckt")


def test_comments_only():
    refused("comments_only.cdl", 2, "no .subckt")


def test_garbled_text():
    refused("garbled.cdl", 1, "module")
    refused("garbled_words.cdl", 3, "not a device", "assign Y=~A;")


def test_garbled_binary():
    refused("garbled_binary.cdl", 3, "0xff", "not UTF-8")


def test_missing_file():
    path = CASES / "no_such_schematic.cdl"
    with pytest.raises(CdlError) as caught:
        read_cdl(path, RULES)
    assert str(caught.value).startswith(f"{path}: cannot read")
    assert caught.value.line is None


def test_directory_is_unreadable():
    with pytest.raises(CdlError, match="cannot read"):
        read_cdl(CASES, RULES)


def test_rules_filed_under_another_model():
    rules = {NFET: DeviceRule(PFET, 420, 150, 1835)}
    with pytest.raises(ValueError, match="filed under"):
        read("inv_m.cdl", rules)


def test_no_rules_refuses_every_device():
    refused("inv_m.cdl", 2, "allowed: none", rules={})
