import pytest

from bilt import spice
from bilt.benches import bias_startup


def rows(drops, step_us=0.1):
    """Rows of time, drop, collector current, vbias and supply current, one per step."""
    return [[index * step_us * 1e-6, drop, drop / 550.0, drop + 0.88, 3e-4] for index, drop in enumerate(drops)]


def test_settling_ends_at_the_last_sample_outside_the_band():
    final = 0.55
    band = bias_startup.SETTLE_BAND * final
    drops = [0.0, 0.3, final - 1.01 * band, final - 0.99 * band] + [final] * 40
    assert bias_startup.figures(rows(drops))["startup_us"] == pytest.approx(0.2)


def test_a_sample_just_inside_the_band_does_not_count():
    final = 0.55
    band = bias_startup.SETTLE_BAND * final
    drops = [0.0, final + 0.99 * band] + [final] * 40
    assert bias_startup.figures(rows(drops))["startup_us"] == pytest.approx(0.0)


def test_an_overshoot_after_the_rise_counts_in_either_order():
    final = 0.55
    over = final * (1 + 2 * bias_startup.SETTLE_BAND)
    first = bias_startup.figures(rows([0.0, over, final] + [final] * 40))["startup_us"]
    second = bias_startup.figures(rows([over, 0.0, final] + [final] * 40))["startup_us"]
    assert first == pytest.approx(0.1) and second == pytest.approx(0.1)


def test_figures_are_read_at_the_end():
    result = bias_startup.figures(rows([0.0] + [0.55] * 40))
    assert result["drop_v"] == pytest.approx(0.55)
    assert result["iref_ma"] == pytest.approx(1.0)
    assert result["vbias_v"] == pytest.approx(1.43)
    assert result["supply_ma"] == pytest.approx(0.3)


def test_a_drop_still_moving_at_the_end_fails():
    drops = [0.55 + 0.01 * (index % 2) for index in range(60)]
    with pytest.raises(bias_startup.BenchError, match="still moves"):
        bias_startup.figures(rows(drops))


def test_a_dead_reference_fails():
    with pytest.raises(bias_startup.BenchError, match="final emitter drop"):
        bias_startup.figures(rows([0.0] * 40))


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_table(str(tmp_path / "none.txt"), 5)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.2 0.3 0.4\n1e-9 0.1 oops 0.3 0.4\n")
    with pytest.raises(spice.SpiceError, match="not a row of numbers"):
        spice.read_table(str(garbled), 5)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0.2\n")
    with pytest.raises(spice.SpiceError, match="3 values"):
        spice.read_table(str(short), 5)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spice.SpiceError, match="empty"):
        spice.read_table(str(empty), 5)


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = bias_startup.main(["--netlist", str(tmp_path / "none.spice"), "--corner", "tt", "--dir", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


def rows_of(name):
    import tomllib
    with open("signoff/slices.toml", "rb") as handle:
        config = tomllib.load(handle)
    return next(row for row in config["spec"] if row["name"] == name)


def starved(tmp_path):
    """The reference's CDL with its feed resistor eight times longer, so that it starves."""
    return lengthened(tmp_path, "xrf_", 8)


@pytest.mark.parametrize("corner, temp, vcc", [("tt", 25, 2.5), ("ss", -40, 2.25)])
def test_the_reference_meets_its_rows_and_a_starved_one_fails_them(tmp_path, corner, temp, vcc):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text(corner, temp, vcc, 1.2))
    good = bias_startup.measure("views/cdl/bilt_bias_reference.cdl", str(header), str(tmp_path / "good"))
    bad = bias_startup.measure(starved(tmp_path), str(header), str(tmp_path / "bad"))
    drop, current = rows_of("bias_drop"), rows_of("bias_current")
    assert drop["min"] <= good["drop_v"] <= drop["max"]
    assert current["min"] <= good["iref_ma"] <= current["max"]
    assert bad["drop_v"] < drop["min"] and bad["iref_ma"] < current["min"]


def test_the_saturation_check_holds_its_floor_and_fails_a_missing_table():
    assert bias_startup.saturated({"xq1": (0.8, 0.0), "xq3": (1.0, 0.2)}) == []
    assert bias_startup.saturated({"xq1": (0.8, 0.0), "xq3": (1.0, -0.001)}) == ["xq3 is saturated: collector to base -0.0010 V"]
    assert len(bias_startup.saturated({"xq3": (1.0, -0.001), "xq1": (0.8, -0.002)})) == 2
    assert bias_startup.saturated({"xq2": (0.9, float("nan"))}) != []
    assert bias_startup.saturated({"xq2": (0.9, 0.04)}, floor=0.05) != []
    with pytest.raises(bias_startup.BenchError, match="no npn13G2"):
        bias_startup.saturated({})


TYPICAL_POINTS = [(temp, vcc) for temp in (-40, 25, 125) for vcc in (2.25, 2.5, 2.75)]


@pytest.mark.parametrize("temp, vcc", TYPICAL_POINTS)
def test_every_npn13g2_of_the_reference_is_forward_active_at_tt(tmp_path, temp, vcc):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("tt", temp, vcc, 1.2))
    devices, _ = bias_startup.operating_point("views/cdl/bilt_bias_reference.cdl", str(header), str(tmp_path))
    assert sorted(devices) == ["xq1", "xq2", "xq3"]
    assert bias_startup.saturated(devices) == []


def lengthened(tmp_path, prefix, factor):
    """The reference's CDL with every segment of one resistor made factor times longer."""
    import re
    lines = []
    for line in open("views/cdl/bilt_bias_reference.cdl").read().splitlines():
        if line.lower().startswith(prefix):
            line = re.sub(r"l=([\d.]+)u", lambda match: f"l={float(match.group(1)) * factor:g}u", line)
        lines.append(line)
    path = tmp_path / f"{prefix}{factor:g}.cdl"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_a_reference_whose_q3_collector_resistor_is_too_long_is_saturated(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("tt", 25, 2.75, 1.2))
    devices, _ = bias_startup.operating_point(lengthened(tmp_path, "xrc3b_", 4), str(header), str(tmp_path))
    assert [line.split()[0] for line in bias_startup.saturated(devices)] == ["xq3"]


def test_a_count_of_no_unit_sources_fails(tmp_path, capsys):
    code = bias_startup.main(["--netlist", "views/cdl/bilt_bias_reference.cdl", "--units", "0", "--corner", "tt", "--dir", str(tmp_path)])
    assert code == 1
    assert "no count of unit sources" in capsys.readouterr().err


def test_more_unit_sources_lower_the_drop_at_the_slow_hot_point(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("ss", 125, 2.25, 1.08))
    cdl = "views/cdl/bilt_bias_reference.cdl"
    drops = [bias_startup.measure(cdl, str(header), str(tmp_path / str(units)), units)["drop_v"] for units in (4, 16, 20)]
    assert drops[0] > drops[1] > drops[2]
    assert drops[0] - drops[2] < 0.05
