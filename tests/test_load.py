import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "post"))

import load  # noqa: E402
import rawfile  # noqa: E402

VLOGIC = 1.2
NAMES = ["time", "v(busy)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
         "v(done)", "v(outn)", "v(outp)"]


# SYNTHETIC TRANSIENT
# Reset to code 16 up to 30 ns, code 5 up to 100 ns, code 26 after, with V_od of
# +-swing/2 following the input polarity of benches/load.sp.
def polarity(time):
    return 1.0 if time < 57.1e-9 or time > 127.1e-9 else -1.0


def transient(swings=None, codes=(16, 5, 26), done_after_load=1, busy=0, drift=0.0):
    swings = swings or {16: 1.5, 5: 1.3, 26: 1.7}
    rows = []
    for time in np.arange(0.0, 156.5e-9, 0.5e-9):
        code = codes[0] if time < 30e-9 else codes[1] if time < 100e-9 else codes[2]
        done = 0 if time < 30e-9 else done_after_load
        half = 0.5 * swings.get(code, 1.5) * polarity(time) + drift * time
        bits = [VLOGIC * ((code >> bit) & 1) for bit in range(5)]
        rows.append([time, VLOGIC * busy] + bits + [VLOGIC * done, 1.8 - 0.5 * half, 1.8 + 0.5 * half])
    return rawfile.Plot("Transient Analysis", NAMES, np.array(rows))


def static(values=None):
    swings = np.linspace(1.2, 1.8, 32)
    for code, value in (values or {}).items():
        swings[code] = value
    return swings


def test_known_answer():
    loaded = load.loaded_swings(transient(), VLOGIC)
    assert loaded[5] == pytest.approx(1.3, abs=1e-9)
    assert loaded[26] == pytest.approx(1.7, abs=1e-9)
    error = load.error_pct(loaded, static({5: 1.3, 26: 1.7 / 1.004}))
    assert error == pytest.approx(0.4, rel=1e-6)


def test_error_sees_factor_of_two_and_sign():
    assert load.error_pct({5: 2.6}, static({5: 1.3})) == pytest.approx(100.0)
    with pytest.raises(load.BenchError):
        load.loaded_swings(transient(swings={16: 1.5, 5: -1.3, 26: 1.7}), VLOGIC)


@pytest.mark.parametrize(
    "plot",
    [
        transient(codes=(16, 5, 25)),
        transient(codes=(16, 4, 26)),
        transient(codes=(0, 5, 26)),
        transient(done_after_load=0),
        transient(busy=1),
        transient(drift=2e6),
    ],
)
def test_wrong_state_or_unsettled_fails(plot):
    with pytest.raises(load.BenchError):
        load.loaded_swings(plot, VLOGIC)


def test_code_line_between_levels_fails():
    plot = transient()
    plot.data[:, NAMES.index("v(code2)")] = 0.5 * VLOGIC
    with pytest.raises(load.BenchError):
        load.loaded_swings(plot, VLOGIC)


def test_short_transient_fails():
    plot = transient()
    plot.data = plot.data[plot.data[:, 0] < 120e-9]
    with pytest.raises(load.BenchError):
        load.loaded_swings(plot, VLOGIC)


def test_missing_vector_fails():
    plot = transient()
    plot.names = [name if name != "v(outp)" else "v(outx)" for name in plot.names]
    with pytest.raises(rawfile.RawError):
        load.loaded_swings(plot, VLOGIC)


def test_no_load_fails():
    with pytest.raises(load.BenchError):
        load.error_pct({}, static())


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_VDD_LOGIC": "x"}, {"SIGNOFF_VDD_LOGIC": "25"}])
def test_logic_supply_missing_or_garbled_fails(environ):
    with pytest.raises(load.BenchError):
        load.vlogic_of(environ)


def sweeps(step):
    codes = np.arange(31, -1, -1, dtype=float)
    outp = 1.8 + step * (codes + 1)
    names = ["v(code)", "v(outp)", "v(outn)"]
    plus = rawfile.Plot("DC transfer characteristic", names, np.array([codes, outp, np.full(32, 1.8)]).T)
    minus = rawfile.Plot("DC transfer characteristic", names, np.array([codes, np.full(32, 1.8), outp]).T)
    return plus, minus


def test_static_sweep_in_code_order():
    swings = load.static_swings(*sweeps(0.01))
    assert swings[0] == pytest.approx(0.02)
    assert swings[31] == pytest.approx(0.64)


def test_static_sweep_of_wrong_sign_fails():
    with pytest.raises(load.BenchError):
        load.static_swings(*sweeps(-0.01))


def test_fragments_are_written_into_the_deck():
    text = load.inlined(".include benches/lib/trim_logic.inc\nvx a 0 1\n")
    assert "d_cosim" in text and "$ROOT/build/trim_sar.vvp" in text
    assert "xdrive_code4" in text
    assert ".include benches/" not in text
    assert text.endswith("vx a 0 1")


def test_missing_fragment_fails():
    with pytest.raises(OSError):
        load.inlined(".include benches/lib/nokit_fragment.inc\n")


def test_unopened_cosimulation_reads_as_a_failure():
    assert load.model_run.FAILURE.search("$root/build/trim_sar.vvp: Unable to open input file.")


def test_cosimulation_is_named_through_a_lower_case_link(tmp_path, monkeypatch):
    # a run folder and a project folder with capitals, as a clone may have
    project = tmp_path / "Clone"
    (project / "build").mkdir(parents=True)
    (project / "build" / "trim_sar.vvp").write_text("compiled\n")
    (project / "benches").symlink_to(os.path.join(HERE, "..", "benches"))
    run = tmp_path / "Run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setattr(load, "ROOT", str(project))
    path = load.write_load_deck({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header),
                                 "SIGNOFF_NETLIST": str(header)})
    text = open(path).read()
    assert 'sim_args = ["./trim_sar.vvp"]' in text
    assert "$ROOT" not in text
    model_line = next(line for line in text.splitlines() if line.startswith(".model sar d_cosim"))
    assert model_line == model_line.lower()
    assert os.path.realpath(run / "trim_sar.vvp") == os.path.realpath(project / "build" / "trim_sar.vvp")
    load.write_load_deck({"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header),
                          "SIGNOFF_NETLIST": str(header)})


def test_missing_cosimulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(load, "ROOT", str(tmp_path))
    with pytest.raises(load.BenchError):
        load.link_cosimulation(str(tmp_path))
