import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("code_loads", os.path.join(ROOT, "flow", "code_loads.py"))
code_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(code_loads)

PINS = ("code4", "code3", "code2", "code1", "code0", "busy", "comp_load")


def log(charges):
    lines = []
    for pin, (rise, fall) in charges.items():
        lines.append(f"q_rise_{pin}            =  {rise:.6e}")
        lines.append(f"q_fall_{pin}            =  {fall:.6e}")
    return "\n".join(lines) + "\n"


def even_charges(farads, vdd):
    return {pin: (-farads * vdd, farads * vdd) for pin in PINS}


# CHARGE TO CAPACITANCE
def test_loads_known_answer():
    charges = even_charges(0.1e-12, 1.08)
    charges["code4"] = (-0.92e-12 * 1.08, 0.90e-12 * 1.08)
    result = code_loads.loads(log(charges), 1.08)
    assert result["code4"] == pytest.approx(0.92e-12)
    assert result["busy"] == pytest.approx(0.1e-12)
    assert result["comp"] == pytest.approx(0.1e-12)
    assert set(result) == {"code4", "code3", "code2", "code1", "code0", "busy", "comp"}


def test_loads_takes_the_larger_edge():
    charges = even_charges(0.1e-12, 1.2)
    charges["code0"] = (-0.05e-12 * 1.2, 0.2e-12 * 1.2)
    assert code_loads.loads(log(charges), 1.2)["code0"] == pytest.approx(0.2e-12)


def test_loads_swapped_sign_fails():
    charges = even_charges(0.1e-12, 1.08)
    charges["code2"] = (0.1e-12 * 1.08, -0.1e-12 * 1.08)
    with pytest.raises(code_loads.LoadError):
        code_loads.loads(log(charges), 1.08)


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice"])
def test_loads_missing_or_garbled_fails(damage):
    text = log(even_charges(0.1e-12, 1.08))
    if damage == "missing":
        text = "\n".join(line for line in text.splitlines() if "q_fall_busy" not in line)
    elif damage == "garbled":
        text = text.replace("q_rise_code1            =  -", "q_rise_code1            =  x")
    else:
        text += "q_rise_code3 = -1e-13\n"
    with pytest.raises(code_loads.LoadError):
        code_loads.loads(text, 1.08)


# NETLIST READING
AQUEL = """\
cwcomp comp vss 5f
cwbusy busy vss 5f
cwcode4 code4 vss 5f
cwsp sp vss 4f
"""


def test_wire_load():
    assert code_loads.wire_load(AQUEL, "comp") == pytest.approx(5e-15)
    assert code_loads.wire_load(AQUEL + "cwcomp2 vss comp 0.002p\n", "comp") == pytest.approx(7e-15)
    with pytest.raises(code_loads.LoadError):
        code_loads.wire_load(AQUEL, "clk")
    with pytest.raises(code_loads.LoadError):
        code_loads.wire_load("cwcomp comp vss 5x\n", "comp")


def test_input_cell():
    fragment = "xdrive_code4 code4 code4_sar vdd 0 sg13g2_buf_16\nxreceive_comp comp_sar comp vdd 0 sg13g2_buf_2\n"
    assert code_loads.input_cell(fragment) == "sg13g2_buf_2"
    with pytest.raises(code_loads.LoadError):
        code_loads.input_cell("xdrive_code4 code4 code4_sar vdd 0 sg13g2_buf_16\n")


def test_deck_is_at_the_corner():
    text = code_loads.deck("slow", "/core.spice", "sg13g2_buf_1", 5e-15)
    assert "cornerMOSlv.lib mos_ss" in text and ".temp 125" in text
    assert "vdd vdd 0 1.08" in text
    for pin in PINS:
        assert f"q_rise_{pin} " in text and f"q_fall_{pin} " in text
    assert "xcomp_cell comp_cell_out comp_load vdd 0 sg13g2_buf_1" in text


def test_missing_core_fails(tmp_path):
    with pytest.raises(code_loads.LoadError):
        code_loads.run("slow", str(tmp_path / "none.spice"), str(tmp_path / "none.inc"), str(tmp_path))
