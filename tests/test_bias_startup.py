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
    import re
    text = open("views/cdl/bilt_bias_reference.cdl").read()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith("xrf_"):
            line = re.sub(r"l=([\d.]+)u", lambda match: f"l={float(match.group(1)) * 8:g}u", line)
        lines.append(line)
    path = tmp_path / "starved.cdl"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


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
