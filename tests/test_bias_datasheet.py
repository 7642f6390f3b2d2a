import pytest

from bilt.slices import bias_reference
from bilt.study import bias_reference as datasheet, off_ratio


def test_the_hand_resistor_is_the_units_design_value():
    assert datasheet.unit_ohms() == pytest.approx(bias_reference.UNIT.ohms, rel=0.01)


@pytest.mark.parametrize("ratio", [0.91, 1.0, 1.09])
def test_a_current_within_the_tolerance_of_the_hand_figure_passes(ratio):
    assert datasheet.hand_check(ratio * 0.55 / 550 * 1e3, 0.55, 550.0) == []


@pytest.mark.parametrize("ratio", [0.89, 1.11, 0.5, 2.0])
def test_a_current_past_the_tolerance_either_way_fails(ratio):
    lines = datasheet.hand_check(ratio * 0.55 / 550 * 1e3, 0.55, 550.0)
    assert len(lines) == 1 and "times the drop over R" in lines[0]


def test_a_dead_reference_fails_the_hand_check():
    assert datasheet.hand_check(0.0, 0.0, 550.0) != []


def test_a_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.lef_size(str(path))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.measure(str(tmp_path / "none.spice"), str(tmp_path))


@pytest.mark.parametrize("measured, expected", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_a_ratio_that_cannot_be_formed_is_off(measured, expected):
    assert off_ratio(measured, expected, 0.1) is not None


def test_a_ratio_just_inside_its_tolerance_passes_and_just_past_it_fails():
    assert off_ratio(1.0999, 1.0, 0.1) is None and off_ratio(0.9001, 1.0, 0.1) is None
    assert off_ratio(1.1001, 1.0, 0.1) == pytest.approx(1.1001)
    assert off_ratio(0.8999, 1.0, 0.1) == pytest.approx(0.8999)


# points

def test_the_points_are_the_typical_point_and_the_four_slow_extremes():
    assert datasheet.POINTS == (("tt", 25, 2.5), ("ss", -40, 2.25), ("ss", -40, 2.75), ("ss", 125, 2.25), ("ss", 125, 2.75))
    assert datasheet.LOAD_POINT == ("ss", 125, 2.25) and datasheet.LOAD_POINT in datasheet.POINTS


def test_the_other_loads_run_at_the_load_point_only():
    jobs = datasheet.jobs_of("cell.spice", "run")
    rated = bias_reference.RATED_UNITS
    assert sorted((kind, units, point) for kind, units, _, point, _ in jobs) == sorted(
        [("startup", rated, point) for point in datasheet.POINTS] + [("op", rated, point) for point in datasheet.POINTS]
        + [("startup", units, datasheet.LOAD_POINT) for units in datasheet.LOADS])


def figures(drop_v):
    return {"drop_v": drop_v, "iref_ma": drop_v / 0.55, "vbias_v": drop_v + 0.88, "supply_ma": 0.5, "startup_us": 0.95}


def fake_runs(monkeypatch):
    drops = {4: 0.5507, 16: 0.5252, 20: 0.5167}

    def measure(netlist, header, folder, units=bias_reference.RATED_UNITS):
        return figures(drops[units] if "ss_125_2.25" in header else 0.55)

    monkeypatch.setattr(datasheet.bias_startup, "measure", measure)
    monkeypatch.setattr(datasheet.bias_startup, "operating_point",
                        lambda netlist, header, folder: ({"xq1": (0.79, 0.0), "xq2": (0.9, 0.14), "xq3": (1.08, 0.25)}, 0.55))


def test_the_measured_points_give_the_load_table_at_the_load_point_only(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    fake_runs(monkeypatch)
    netlist = tmp_path / "cell.spice"
    netlist.write_text("")
    results = datasheet.measure(str(netlist), str(tmp_path / "run"), workers=1)
    assert [(result["corner"], result["temp"], result["vcc"]) for result in results] == list(datasheet.POINTS)
    load = datasheet.load_result(results)
    assert sorted(load["loads"]) == [4, 16, 20] and load["loads"][20]["drop_v"] == 0.5167
    assert all(sorted(result["loads"]) == [16] for result in results if result is not load)
    assert all(result["figures"] is result["loads"][16] for result in results)


def test_a_result_without_its_load_table_fails():
    results = [{"corner": corner, "temp": temp, "vcc": vcc, "loads": {16: figures(0.55)}} for corner, temp, vcc in datasheet.POINTS]
    with pytest.raises(datasheet.DatasheetError, match="no load table at ss, 125 C, 2.25 V"):
        datasheet.load_result(results)


def test_the_datasheet_gives_five_points_one_load_table_and_no_stress_figure(tmp_path, monkeypatch):
    devices = {"xq1": (0.79, 0.0), "xq2": (0.9, 0.14), "xq3": (1.08, 0.25)}
    results = []
    for corner, temp, vcc in datasheet.POINTS:
        loads = {16: figures(0.55)}
        if (corner, temp, vcc) == datasheet.LOAD_POINT:
            loads.update({4: figures(0.5507), 20: figures(0.5167)})
        results.append({"corner": corner, "temp": temp, "vcc": vcc, "loads": loads, "figures": loads[16], "devices": devices})
    text = datasheet.document(results, "abc1234-2026-12-23", 74.88, 7.56)
    prose = " ".join(text.split())
    assert "run abc1234-2026-12-23" in prose and "at five points" in prose and "all 18 points" in prose
    assert "bias_drop, bias_current and bias_startup_time (bench bias_startup)" in prose
    assert "cml_vce, cml_vcb, cml_veb and cml_icmax (bench cml_stress)" in prose
    assert "The row cml_vce holds every npn13G2 of the cell under BVCEO" in prose
    assert "stress Vce" not in text and "vce_max" not in text
    assert "on VBIAS at ss, 125 C, 2.25 V, where the drop is least" in prose
    load_rows = [line.split() for line in text.split("Load\n")[1].split("Devices\n")[0].splitlines() if line[:2] in ("4 ", "16", "20")]
    assert load_rows == [["4", "550.7", "1.0013"], ["16", "550.0", "1.0000"], ["20", "516.7", "0.9395"]]
    device_rows = [line for line in text.split("Devices\n")[1].splitlines() if line[:3] in ("tt,", "ss,")]
    assert len(device_rows) == len(datasheet.POINTS)
