import os

import pytest

from bilt.slices import cml_buffer
from bilt.study import cml_buffer as buffer_study
from bilt.study import cml_pulldowns as comparison

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def state_levels(line_p, line_n, qt=(0.9, 0.3)):
    found = {"line_p": line_p, "line_n": line_n}
    for name in ("qt", "qp", "qn", *(f"qf{side}{index}" for side in "pn" for index in range(8))):
        vce, vcb = qt if name == "qt" else (0.9, 0.3)
        found[f"{name}_vce"], found[f"{name}_vcb"] = vce, vcb
    return found


def entry(ratio=0.8, thick=2.7, swing=0.31, vce=0.9):
    found = {"toggle": {}, "levels": {}, "delay": {}, "follower": {}}
    for point in comparison.EXTREMES:
        levels = {"high": state_levels(1.32 + swing, 1.32, (vce, 0.3)), "low": state_levels(1.32, 1.32 + swing, (vce, 0.3))}
        levels["high"]["mline_p_thick_ds"] = thick
        found["levels"][point] = levels
        found["follower"][point] = {"ratios": {"qfp0": ratio, "qfn0": ratio / 2}, "thick_v": thick}
    return found


# points

def test_the_comparison_keeps_the_extremes_of_both_corners():
    assert len(comparison.EXTREMES) == 8 and {point[0] for point in comparison.EXTREMES} == {"tt", "ss"}
    assert set(comparison.COMPARISON_POINTS) <= set(comparison.LEVEL_POINTS)
    assert set(comparison.EXTREMES) <= set(comparison.LEVEL_POINTS)
    assert len(comparison.LEVEL_POINTS) == len(set(comparison.LEVEL_POINTS)) == 9


# limits

def test_a_variant_inside_every_limit_breaks_none():
    assert comparison.limit_breaks(entry()) == []


@pytest.mark.parametrize("given, phrase", [
    ({"ratio": 1.01}, "times ICMAX"),
    ({"thick": 3.64}, "sg13_hv_nmos sees"),
    ({"vce": 1.41}, "collector to emitter"),
    ({"swing": 0.249}, "less than the stated 250 mV"),
])
def test_a_variant_past_a_limit_is_named(given, phrase):
    broken = comparison.limit_breaks(entry(**given))
    assert broken and all(phrase in line for line in broken)


def test_the_follower_limit_is_read_at_the_high_supply_only():
    broken = comparison.limit_breaks(entry(ratio=1.01))
    assert len(broken) == len([point for point in comparison.EXTREMES if point[2] == comparison.HIGH_VCC])


def test_the_winner_has_the_greatest_least_rate_in_either_order():
    assert comparison.winner({"a": [5.0, 4.0], "b": [6.0, 3.0]}) == "a"
    assert comparison.winner({"b": [6.0, 3.0], "a": [5.0, 4.0]}) == "a"


# variants

def test_the_active_variants_replace_every_pull_down_resistor():
    for variant in comparison.VARIANTS[1:]:
        lines = variant.circuit()
        assert not any(line.startswith(("xrpp", "xrpn")) for line in lines)
        assert len([line for line in lines if buffer_study.NMOS_MODEL in line]) == 2
    assert comparison.DRAWN.circuit() == cml_buffer.circuit(cml_buffer.DESIGN)


def test_the_nmos_matches_the_area_of_the_resistors_it_replaces():
    areas = comparison.drawn_areas()
    assert areas["nmos"] == pytest.approx(areas["rppd"], rel=0.02)


# command

def results():
    rates = {wire: {"rate_ghz": 5.0, "failed_ghz": 5.03, "trials": [], "supply_ma": 14.5} for wire in buffer_study.WIRES}
    delays = {"meas": {wire: {"rise": 30.0, "fall": 48.0} for wire in buffer_study.WIRES}}
    found = {}
    for index, variant in enumerate(comparison.VARIANTS):
        found[variant.name] = entry()
        for point in comparison.COMPARISON_POINTS:
            found[variant.name]["toggle"][point] = {wire: {**rate, "rate_ghz": 5.0 - index} for wire, rate in rates.items()}
            found[variant.name]["delay"][point] = delays
    return found


def command(tmp_path, monkeypatch, arguments):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(comparison, "measure", lambda folder, workers=None: results())
    monkeypatch.setattr(comparison, "drawn_areas", lambda: {"rppd": 31.75, "nmos": 31.37})
    return comparison.main(["--doc", str(tmp_path / "study" / "cml_pulldowns.rst"), *arguments])


def test_the_command_writes_its_document_naming_the_run(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch, ["--run", "abc1234-2026-12-23"]) == 0
    text = " ".join((tmp_path / "study" / "cml_pulldowns.rst").read_text().split())
    assert text.startswith("Pull-down variants of bilt_cml_buffer ====")
    assert "``make compare-pulldowns``" in text and "run abc1234-2026-12-23" in text
    assert "Result ------ The rppd pull-down wins at equal area" in text
    assert "from run abc1234-2026-12-23" in capsys.readouterr().out


def test_the_command_names_a_run_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr(comparison.runs, "run_name", lambda: "def5678-2026-12-24")
    assert command(tmp_path, monkeypatch, []) == 0
    assert "run def5678-2026-12-24" in " ".join((tmp_path / "study" / "cml_pulldowns.rst").read_text().split())


@pytest.mark.parametrize("arguments", [["--run", "a/b"], ["--run", ""], ["--run", ".."], ["--workers", "0"],
                                       ["--run", "x", "--workers", "many"], ["--points", "5"]])
def test_the_command_refuses_bad_arguments(tmp_path, monkeypatch, capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        command(tmp_path, monkeypatch, arguments)
    assert stop.value.code == 2
    assert "usage: python -m bilt.study.cml_pulldowns" in capsys.readouterr().err
    assert not (tmp_path / "study").exists()


def test_a_missing_bias_schematic_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(comparison, "drawn_areas", lambda: {"rppd": 31.75, "nmos": 31.37})
    code = comparison.main(["--run", "abc1234-2026-12-23", "--doc", str(tmp_path / "doc.rst")])
    assert code == 1
    assert capsys.readouterr().err.startswith("bilt.study.cml_pulldowns: no schematic")
    assert not (tmp_path / "doc.rst").exists()


def make_dry(target):
    import subprocess
    result = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_only_its_own_target_runs_the_comparison():
    assert "bilt.study.cml_pulldowns --run" in make_dry("compare-pulldowns")
    for target in ("all", "study", "check"):
        assert "cml_pulldowns" not in make_dry(target)
