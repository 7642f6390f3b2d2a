import os

import pytest

from bilt import spice
from bilt.benches import taper_line

CASES = os.path.join(os.path.dirname(__file__), "cases", "taper_line")
CHAINS = os.path.join(CASES, "chains.spice")
VDD = 1.2


def values(first_level, second_edge=None):
    """Measured values of a run whose LINE starts at first_level and follows both edges."""
    low, high = 0.0, VDD
    levels = (first_level, high if first_level == low else low, first_level)
    return {
        "in1": 1.03e-9, "in2": 4.03e-9,
        "out1": 1.25e-9, "out2": second_edge or 4.28e-9,
        "low1": 1.20e-9, "high1": 1.30e-9, "low2": 4.33e-9, "high2": 4.21e-9,
        "level0": levels[0], "level1": levels[1], "level2": levels[2],
    }


def test_edges_are_named_by_line_in_both_orders():
    following = taper_line.figures(values(0.0), VDD)
    assert following["rise"]["delay_ps"] == pytest.approx(220.0)
    assert following["fall"]["delay_ps"] == pytest.approx(250.0)
    inverting = taper_line.figures(values(VDD), VDD)
    assert inverting["fall"]["delay_ps"] == pytest.approx(220.0)
    assert inverting["rise"]["delay_ps"] == pytest.approx(250.0)
    assert following["rise"]["slew_ps"] == pytest.approx(100.0)
    assert following["fall"]["slew_ps"] == pytest.approx(120.0)


def test_a_line_short_of_the_rail_fails():
    measured = values(0.0)
    measured["level1"] = 0.9 * VDD - 0.01
    with pytest.raises(taper_line.BenchError, match="not settled"):
        taper_line.figures(measured, VDD)
    measured["level1"] = 0.9 * VDD + 0.01
    assert taper_line.figures(measured, VDD)["rise"]


def test_a_line_that_does_not_follow_fails():
    measured = values(0.0)
    measured["level2"] = VDD
    with pytest.raises(taper_line.BenchError, match="did not follow"):
        taper_line.figures(measured, VDD)


def test_a_line_before_its_input_fails():
    with pytest.raises(taper_line.BenchError, match="before IN"):
        taper_line.figures(values(0.0, second_edge=4.0e-9), VDD)


def test_garbled_ngspice_output_fails():
    good = "\n".join(f"{name} = {value}" for name, value in values(0.0).items())
    assert taper_line.figures(spice.parse(good, taper_line.MEASURED), VDD)
    for garbled in (good.replace("out2 = ", "out2 = failed "), good.replace("level1", "levelx"), "", "in1 = nan"):
        with pytest.raises(spice.SpiceError):
            spice.parse(garbled, taper_line.MEASURED)


def test_shorted_supplies_touch_only_resistors_within_vdd_or_vss():
    text = "\n".join([
        ".subckt bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS",
        "Rw1 VDD VDD__label2xn1 0.5",
        "Rw2 VSS__label0xn3 VSS__label0xt4 12.0",
        "Rw3 VDD__label2xt5 LINE__label9xt1 7.0",
        "Rw4 LINE__label9xt1 LINE 3.0",
        "Rw5 LINE_P LINE_P__a 2.0",
        "Cw1 VDD VSS 1e-15",
        ".ends",
    ])
    shorted, count = taper_line.shorted(text)
    assert count == 2
    lines = shorted.splitlines()
    assert lines[1].split()[3] == "0.001" and lines[2].split()[3] == "0.001"
    assert lines[3:7] == text.splitlines()[3:7]


def test_ports_and_header_must_be_there(tmp_path):
    with pytest.raises(taper_line.BenchError, match="no subcircuit"):
        taper_line.subckt_ports(".subckt other IN LINE VDD VSS\n.ends\n", "bilt_taper3")
    with pytest.raises(taper_line.BenchError, match="no port LINE"):
        taper_line.subckt_ports(".subckt bilt_taper3 IN OUT VDD VSS\n.ends\n", "bilt_taper3")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vcc=2.5\n")
    with pytest.raises(taper_line.BenchError, match="no .param vdd"):
        taper_line.header_vdd(str(header))
    with pytest.raises(taper_line.BenchError, match="header"):
        taper_line.header_vdd(str(tmp_path / "none.spice"))
    header.write_text(".param vdd=1.08\n")
    assert taper_line.header_vdd(str(header)) == pytest.approx(1.08)


def test_a_missing_netlist_fails(tmp_path, capsys):
    status = taper_line.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "no such file" in capsys.readouterr().err.lower()


def test_a_garbled_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("this is no netlist\n")
    status = taper_line.main(["--netlist", str(garbled), "--corner", "tt", "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "no subcircuit" in capsys.readouterr().err


def test_both_chains_print_four_delays(tmp_path, capsys):
    status = taper_line.main(["--netlist", CHAINS, "--corner", "tt", "--dir", str(tmp_path / "run")])
    out = capsys.readouterr().out.splitlines()
    assert status == 0
    assert out[0::2] == ["bilt_taper3 rise", "bilt_taper3 fall", "bilt_taper4 rise", "bilt_taper4 fall"]
    delays = [float(line.split("=")[1]) for line in out[1::2]]
    assert all(50 < delay < 400 for delay in delays)


def test_garbled_ngspice_output_fails_the_bench(tmp_path, monkeypatch, capsys):
    garbled = "\n".join(f"{name} = {value}" for name, value in values(0.0).items()).replace("out1 = ", "out1 = #")
    monkeypatch.setattr(spice, "run", lambda text, folder: garbled)
    status = taper_line.main(["--netlist", CHAINS, "--corner", "tt", "--dir", str(tmp_path / "run")])
    assert status == 1
    assert "printed no out1" in capsys.readouterr().err
