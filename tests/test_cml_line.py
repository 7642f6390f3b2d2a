import contextlib
import io
import os

import pytest

from bilt import spice
from bilt.benches import cml_line
from bilt.slices import cml_buffer
from bilt.views import cdl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUFFER = os.path.join(ROOT, "tests", "cases", "cml_buffer", "bilt_cml_buffer.cdl")
REFERENCE = os.path.join(ROOT, "views", "cdl", "bilt_bias_reference.cdl")
LOW, HIGH = 1.32, 1.62
DROP = 0.5623


def values(p_levels=(LOW, HIGH, LOW, HIGH), n_levels=(HIGH, LOW, HIGH, LOW)):
    """Measured values of a run in which both wires follow their inputs and hold still."""
    measured = {"tail0": DROP, "tail1": DROP}
    for wire, levels in (("p", p_levels), ("n", n_levels)):
        for hold, level in enumerate(levels):
            measured.update({f"level_{wire}{hold}": level, f"top_{wire}{hold}": level, f"bottom_{wire}{hold}": level})
        for edge in range(1, cml_line.EDGES + 1):
            measured[f"delay_{wire}{edge}"] = (20 + 10 * edge) * 1e-12
    return measured


def both(tmp_path, old=None, new=None):
    """One netlist with the buffer's schematic and the bias reference's, the first with old made new."""
    with open(BUFFER) as buffer, open(REFERENCE) as reference:
        text = buffer.read()
        if old is not None:
            assert old in text
            text = text.replace(old, new)
        text += reference.read()
    path = tmp_path / "both.cdl"
    path.write_text(text)
    return str(path)


def bench(capsys, *argv):
    code = cml_line.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def test_the_fixture_is_the_generated_schematic():
    with open(BUFFER) as handle:
        lines = handle.read().splitlines(keepends=True)
    assert lines[0].startswith("* ") and "bilt.views.cdl.subckt" in lines[0]
    assert "".join(lines[1:]) == cdl.subckt("bilt_cml_buffer", cml_buffer.PORTS, cml_buffer.circuit(cml_buffer.DESIGN))


@pytest.mark.parametrize("swings", [(0.30, 0.28), (0.28, 0.30)])
def test_the_least_and_the_greatest_swing_are_picked_in_either_order(swings):
    p, n = swings
    result = cml_line.figures(values((LOW, LOW + p, LOW, LOW + p), (LOW + n, LOW, LOW + n, LOW)))
    assert result["swing_mv"] == pytest.approx(280.0)
    assert result["swing_max_mv"] == pytest.approx(300.0)


def test_the_swing_of_a_wire_is_its_lowest_high_less_its_highest_low():
    result = cml_line.figures(values((LOW, HIGH, LOW + 0.001, HIGH - 0.0015)))
    assert result["swing_mv"] == pytest.approx((HIGH - LOW) * 1e3 - 2.5)
    assert result["swing_max_mv"] == pytest.approx((HIGH - LOW) * 1e3)


def test_delays_are_named_by_wire_and_edge_and_the_larger_is_kept():
    result = cml_line.figures(values())
    assert result["line_p_rise_delay_ps"] == pytest.approx(50.0) and result["line_p_fall_delay_ps"] == pytest.approx(40.0)
    assert result["line_n_fall_delay_ps"] == pytest.approx(50.0) and result["line_n_rise_delay_ps"] == pytest.approx(40.0)
    assert set(cml_line.FIGURES) == set(result)


@pytest.mark.parametrize("wire", ["p", "n"])
@pytest.mark.parametrize("hold", range(cml_line.EDGES + 1))
@pytest.mark.parametrize("end", ["top", "bottom"])
def test_a_wire_just_past_the_quiet_tolerance_fails(wire, hold, end):
    measured = values()
    sign = 1 if end == "top" else -1
    measured[f"{end}_{wire}{hold}"] += sign * 0.99 * cml_line.QUIET_MV * 1e-3
    assert cml_line.figures(measured)
    measured[f"{end}_{wire}{hold}"] += sign * 0.02 * cml_line.QUIET_MV * 1e-3
    with pytest.raises(cml_line.BenchError, match=f"LINE_{wire.upper()} moves by 1.01 mV .* hold {hold}, not settled"):
        cml_line.figures(measured)


def test_a_quiet_window_without_a_time_point_fails():
    measured = values()
    measured["top_p2"] = measured["bottom_p2"] = 0.0
    with pytest.raises(cml_line.BenchError, match="not settled"):
        cml_line.figures(measured)


@pytest.mark.parametrize("wire, hold", [("p", 3), ("p", 2), ("n", 2), ("n", 3)])
def test_holds_at_one_level_just_past_the_repeat_tolerance_fail(wire, hold):
    measured = values()
    measured[f"level_{wire}{hold}"] += 0.99 * cml_line.REPEAT_MV * 1e-3
    for end in ("top", "bottom"):
        measured[f"{end}_{wire}{hold}"] = measured[f"level_{wire}{hold}"]
    assert cml_line.figures(measured)
    measured[f"level_{wire}{hold}"] += 0.02 * cml_line.REPEAT_MV * 1e-3
    for end in ("top", "bottom"):
        measured[f"{end}_{wire}{hold}"] = measured[f"level_{wire}{hold}"]
    with pytest.raises(cml_line.BenchError, match=f"levels of LINE_{wire.upper()} lie 2.02 mV apart"):
        cml_line.figures(measured)


@pytest.mark.parametrize("exchanged, message", [
    ({"p_levels": (HIGH, LOW, HIGH, LOW)}, "LINE_P does not follow IN_P"),
    ({"n_levels": (LOW, HIGH, LOW, HIGH)}, "LINE_N does not follow IN_N"),
    ({"p_levels": (LOW, HIGH, HIGH, HIGH)}, "LINE_P does not follow IN_P"),
])
def test_a_wire_whose_levels_are_exchanged_fails(exchanged, message):
    with pytest.raises(cml_line.BenchError, match=message):
        cml_line.figures(values(**exchanged))


def test_a_wire_before_its_input_fails():
    measured = values()
    measured["delay_n2"] = -3e-12
    with pytest.raises(cml_line.BenchError, match="LINE_N crossed its midpoint 3.0 ps before IN_N"):
        cml_line.figures(measured)


def test_garbled_or_missing_values_fail():
    _, names = cml_line.measurements()
    good = "\n".join(f"{name} = {value}" for name, value in values().items())
    assert cml_line.figures(spice.parse(good, names))
    garbled = (good.replace("level_p1 = ", "level_p1 = failed "), good.replace("tail1", "tailx"),
               good.replace("delay_n3 = ", "delay_n3 = #"), "", "top_p0 = nan")
    for text in garbled:
        with pytest.raises(spice.SpiceError):
            spice.parse(text, names)
    missing = values()
    del missing["bottom_n1"]
    with pytest.raises(KeyError):
        cml_line.figures(missing)


def test_garbled_ngspice_output_fails_the_bench(capsys, tmp_path, monkeypatch):
    garbled = "\n".join(f"{name} = {value}" for name, value in values().items()).replace("tail0 = ", "tail0 = #")
    monkeypatch.setattr(spice, "run", lambda text, folder: garbled)
    code, out, err = bench(capsys, "--netlist", both(tmp_path), "--corner", "tt", "--dir", str(tmp_path / "run"))
    assert code == 1 and out == "" and "printed no tail0" in err


def test_the_hand_swing_is_the_tail_current_times_the_load():
    tail = cml_buffer.DESIGN.resistor("RT").ohms
    assert cml_line.hand_swing_mv([0.55, 0.56], cml_buffer.DESIGN) == pytest.approx(0.555 / tail * cml_buffer.DESIGN.load * 1e3)
    assert cml_line.figures(values())["swing_hand_mv"] == pytest.approx(DROP / tail * cml_buffer.DESIGN.load * 1e3)


@pytest.mark.parametrize("ratio", [0.76, 1.0, 1.24])
def test_a_swing_within_the_hand_tolerance_passes(ratio):
    assert cml_line.hand_check(ratio * 300.0, 300.0) == []


@pytest.mark.parametrize("ratio", [2.0, 0.5, 0.74, 1.26])
def test_a_doubled_or_halved_swing_fails_the_hand_check(ratio):
    [line] = cml_line.hand_check(ratio * 300.0, 300.0)
    assert f"{ratio:.3f} times" in line


def test_a_dead_tail_fails_the_hand_check():
    assert cml_line.hand_check(300.0, cml_line.hand_swing_mv([0.0, 0.0])) != []


def test_the_netlists_are_the_given_one_or_the_two_extracted_ones(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cml_line.netlists_from(None) == [os.path.join("build", "extracted", "bilt_cml_buffer.spice"),
                                            os.path.join("build", "extracted", "bilt_bias_reference.spice")]
    monkeypatch.setenv("SIGNOFF_NETLIST", "signoff.spice")
    assert cml_line.netlists_from(None) == ["signoff.spice"]
    assert cml_line.netlists_from("given.spice") == ["given.spice"]


def test_the_reference_is_wired_by_port_name(tmp_path):
    with open(both(tmp_path)) as handle:
        text = handle.read()
    reordered = text.replace(".SUBCKT bilt_bias_reference VBIAS LINE LINE_P LINE_N VDD VSS VCC",
                                       ".SUBCKT bilt_bias_reference VCC VSS VDD LINE_N LINE_P LINE VBIAS")
    path = tmp_path / "reordered.cdl"
    path.write_text(reordered)
    ports = cml_line.read_cells([str(path)])
    assert cml_line.bias_instance(ports["bilt_bias_reference"]) == "Xbias VCC VSS VDD LINE_N LINE_P LINE VBIAS bilt_bias_reference"


@pytest.mark.parametrize("old, new, cause", [
    ("bilt_cml_buffer IN_P", "bilt_other IN_P", "no subcircuit bilt_cml_buffer in"),
    ("IN_N LINE_P LINE_N LINE VBIAS", "IN_N LINE_P LINE_N LINE", "bilt_cml_buffer has no port VBIAS"),
    ("VDD VSS VCC\n", "VDD VSS VCC SPARE\n", "has the port SPARE"),
    (" te ", " tail_e ", "has no net te"),
])
def test_a_netlist_that_the_bench_cannot_drive_fails(capsys, tmp_path, old, new, cause):
    code, out, err = bench(capsys, "--netlist", both(tmp_path, old, new), "--corner", "tt", "--dir", str(tmp_path / "run"))
    assert code == 1 and out == "" and cause in err


def test_a_missing_reference_fails(capsys, tmp_path):
    code, out, err = bench(capsys, "--netlist", BUFFER, "--corner", "tt", "--dir", str(tmp_path / "run"))
    assert code == 1 and out == "" and "no subcircuit bilt_bias_reference in" in err


def test_missing_netlists_fail(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.chdir(tmp_path)
    code, out, err = bench(capsys, "--corner", "tt", "--dir", str(tmp_path / "run"))
    assert code == 1 and out == "" and "no file build/extracted/bilt_cml_buffer.spice" in err


def test_an_ngspice_error_fails_the_bench(capsys, tmp_path):
    netlist = both(tmp_path, "xrt te VSS VSS rppd", "xrt te VSS rppd")
    code, out, err = bench(capsys, "--netlist", netlist, "--corner", "tt", "--dir", str(tmp_path / "run"))
    assert code == 1 and out == "" and "ngspice failed" in err


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cml_line.main(["--netlist", both(folder), "--corner", "tt", "--temp", "25", "--vcc", "2.5",
                              "--dir", str(folder / "run")])
    assert code == 0 and err.getvalue() == ""
    return dict(line.split(" = ") for line in out.getvalue().splitlines())


def test_the_bench_prints_every_figure(typical):
    assert list(typical) == list(cml_line.FIGURES)


def test_the_schematic_swings_within_its_bounds_at_tt(typical):
    assert cml_buffer.SWING_MV <= float(typical["swing_mv"]) <= float(typical["swing_max_mv"]) <= cml_buffer.SWING_MAX_MV


def test_the_schematic_swing_agrees_with_the_hand_figure_at_tt(typical):
    hand = float(typical["swing_hand_mv"])
    assert cml_line.hand_check(float(typical["swing_mv"]), hand) == []
    assert cml_line.hand_check(float(typical["swing_max_mv"]), hand) == []
