import math
import re
import subprocess
from pathlib import Path

import pytest

from portage import spice
from portage.char.liberty import parse, timing_tables
from portage.char.specify import centre

ROOT = Path(__file__).parent.parent
TYPICAL = ROOT / "lib" / "portage_central_tt_025C_1v80.lib"
EBUFN = ROOT / "build" / "extracted" / "portage_ebufn_8.spice"
VDD = 1.8


def extracted():
    assert EBUFN.exists(), f"{EBUFN} is missing: make lib writes it"
    return EBUFN


def ngspice(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"\bfailed\b|\berror\b", text, re.IGNORECASE), text
    return text


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert match, f"{name} is not in the ngspice output"
    return float(match.group(1))


def header(netlist):
    return "\n".join([
        "* second method",
        f'.lib "{spice.MODELS}" tt',
        f'.include "{netlist}"',
        ".temp 25",
        f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
        "xdut a te_b vgnd vnb vpb vpwr z portage_ebufn_8",
    ])


def device(netlist, gate, kind):
    """The first device of the netlist with this gate net and model kind."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2] == gate and kind in words[5]:
            return words[0].lower(), words[5]
    raise AssertionError(f"{netlist}: no {kind} with gate {gate}")


def liberty_arc(kind):
    arcs = timing_tables(TYPICAL.read_text())["portage_ebufn_8"]
    found = [arc for arc in arcs if arc["related"] == "TE_B" and arc["type"] == kind]
    assert len(found) == 1
    return found[0]


# disable delay: the output device's gate passing its threshold

def test_disable_delay_against_gate_threshold(tmp_path):
    netlist = extracted()
    disable = liberty_arc("three_state_disable")
    # row 3 of the slew index, 0.122 ns from 20 % to 80 %, so a 0.2033 ns ramp
    ramp = 0.122e-9 / 0.6
    from_one, from_zero = centre(disable["cell_fall"], "cell_fall") * 1e-9, centre(disable["cell_rise"], "cell_rise") * 1e-9
    pdev, pmodel = device(netlist, "pgate", "pfet")
    ndev, nmodel = device(netlist, "ngate", "nfet")
    text = ngspice(tmp_path, header(netlist) + f"""
va a 0 {VDD}
vte te_b 0 pwl(0 0 1e-10 0 {1e-10 + ramp} {VDD})
vz z 0 {VDD / 2}
.control
op
let vtp = @m.xdut.{pdev}.m{pmodel}[vth]
echo "vtp = $&vtp"
let pgate_off = {VDD} - abs(vtp)
set pgate_off = "$&pgate_off"
alter va 0
op
let vtn = @m.xdut.{ndev}.m{nmodel}[vth]
echo "vtn = $&vtn"
let ngate_off = abs(vtn)
set ngate_off = "$&ngate_off"
alter va {VDD}
tran 0.2p 1.5n
meas tran p_off trig v(te_b) val={VDD / 2} rise=1 targ v(xdut.pgate) val=$pgate_off rise=1
alter va 0
tran 0.2p 1.5n
meas tran n_off trig v(te_b) val={VDD / 2} rise=1 targ v(xdut.ngate) val=$ngate_off fall=1
.endc
.end
""")
    assert 0.3 < figure(text, "vtn") < 1.0 and 0.3 < abs(figure(text, "vtp")) < 1.0
    # the band fails a factor of two and the two edges swapped (they differ by 1.7 at this row)
    assert 0.8 < figure(text, "p_off") / from_one < 1.3
    assert 0.8 < figure(text, "n_off") / from_zero < 1.3


# three-state output capacitance: small-signal, over the swing

def test_off_capacitance_against_ac(tmp_path):
    netlist = extracted()
    cells = {c["args"][0]: c for c in parse(TYPICAL.read_text())["groups"] if c["type"] == "cell"}
    pin = next(p for p in cells["portage_ebufn_8"]["groups"] if p["type"] == "pin" and p["args"] == ["Z"])
    liberty_pf = float(pin["attrs"]["capacitance"])
    steps = 10
    lines = []
    for k in range(steps + 1):
        lines += [f"alter vz dc = {VDD * k / steps}", "ac lin 1 1e6 1e6",
                  f"let c{k} = abs(imag(i(vz))) / (2 * pi * 1e6)", f'echo "c{k} = $&c{k}"', "destroy all"]
    text = ngspice(tmp_path, header(netlist) + f"""
va a 0 0
vte te_b 0 {VDD}
vz z 0 dc 0 ac 1
.control
{chr(10).join(lines)}
.endc
.end
""")
    values = [figure(text, f"c{k}") for k in range(steps + 1)]
    # charge over the swing is the mean of C(V) over it
    mean = (sum(values) - (values[0] + values[-1]) / 2) / steps
    assert math.isfinite(mean) and mean > 0
    assert 0.9 < liberty_pf * 1e-12 / mean < 1.1


# Verilog delays

@pytest.mark.parametrize("cell", ["portage_inv_4", "portage_mux2_4", "portage_ebufn_8"])
def test_verilog_delays_are_the_table_centres(cell):
    arcs = timing_tables(TYPICAL.read_text())[cell]
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    paths = dict(re.findall(r"\((\w+ => \w+)\) = \(([^)]*)\);", text))
    assert paths, f"{cell}: no specify path"
    for arc in arcs:
        key = f"{arc['related']} => {arc['pin']}"
        values = [float(v) for v in paths[key].split(",")]
        if arc["type"] == "combinational":
            assert values == [round(centre(arc["cell_rise"], key), 4), round(centre(arc["cell_fall"], key), 4)]
        elif arc["type"] == "three_state_enable":
            assert values[3] == round(centre(arc["cell_rise"], key), 4)
            assert values[5] == round(centre(arc["cell_fall"], key), 4)
        else:
            assert values[2] == round(centre(arc["cell_rise"], key), 4)
            assert values[4] == round(centre(arc["cell_fall"], key), 4)
