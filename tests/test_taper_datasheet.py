import math
import os

import pytest

from bilt import spice
from bilt.study import taper as datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
GHZ = 2.0
EDGE_PS = 100.0
STEP_PS = 5.0


# synthetic waveforms

def delayed_square(delay_ps, ghz=GHZ, low=0.0, high=1.0, edge_ps=EDGE_PS, step_ps=STEP_PS, end_ns=None):
    """Times in s and LINE in V: the study's square wave on IN delayed by delay_ps, starting low,
    with linear edges of edge_ps from low to high (shares of VDD)."""
    half = 500.0 / ghz
    first = datasheet.START_NS * 1e3 + delay_ps
    end = (end_ns if end_ns is not None else datasheet.START_NS + datasheet.PERIODS / ghz) * 1e3
    times, values = [], []
    count = int(round(end / step_ps))
    for index in range(count + 1):
        time = index * step_ps
        since = time - first
        if since < -edge_ps / 2:
            share = low
        else:
            edge = math.floor((since + edge_ps / 2) / half)
            phase = since - edge * half
            target, previous = (high, low) if edge % 2 == 0 else (low, high)
            if phase >= edge_ps / 2:
                share = target
            else:
                share = previous + (target - previous) * (phase + edge_ps / 2) / edge_ps
        times.append(time * 1e-12)
        values.append(share * VDD)
    return times, values


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


# counting

SWEEP_PS = [index * 2.5 for index in range(int(500.0 / GHZ / 2.5) + 1)]


@pytest.mark.parametrize("delay_ps", SWEEP_PS)
def test_a_clean_delayed_square_wave_counts_eight_at_every_delay_of_a_half_period(delay_ps):
    times, values = delayed_square(delay_ps)
    assert datasheet.toggles(times, values, VDD, GHZ) == 8


def test_the_sweep_puts_an_edge_across_the_start_of_the_window():
    start, _ = datasheet.window(GHZ)
    straddling = []
    for delay_ps in SWEEP_PS:
        times, values = delayed_square(delay_ps)
        if 0.1 * VDD < value_at(times, values, start) < 0.9 * VDD:
            straddling.append(delay_ps)
    assert straddling


@pytest.mark.parametrize("delay_ps", [0.0, 60.0, 125.0, 200.0, 250.0])
def test_a_wave_that_stops_short_of_90_percent_counts_fewer(delay_ps):
    times, values = delayed_square(delay_ps, high=0.89)
    assert datasheet.toggles(times, values, VDD, GHZ) < 8


@pytest.mark.parametrize("delay_ps", [0.0, 125.0, 250.0])
def test_a_wave_that_stops_short_of_10_percent_counts_fewer(delay_ps):
    times, values = delayed_square(delay_ps, low=0.11)
    assert datasheet.toggles(times, values, VDD, GHZ) < 8


def test_full_swings_before_the_window_are_not_counted():
    times, values = delayed_square(50.0)
    start, _ = datasheet.window(GHZ)
    values = [value if time < start else 0.5 * VDD + 0.3 * (value - 0.5 * VDD) for time, value in zip(times, values)]
    assert datasheet.toggles(times, values, VDD, GHZ) == 0


def test_an_edge_begun_before_the_window_counts_once():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 0.5, 1.0, 1.0]
    assert datasheet.transitions(times, values, 0.1, 0.9, 1.2e-9, 3e-9) == 1
    assert datasheet.transitions(times, values, 0.1, 0.9, 2e-9, 3e-9) == 0


def test_a_first_arrival_from_between_the_thresholds_is_not_a_transition():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.5, 1.0, 0.0, 1.0]
    assert datasheet.transitions(times, values, 0.1, 0.9, 0.0, 3.1e-9) == 2


# bisection

@pytest.mark.parametrize("limit", [1.02, 2.2, 3.3, 4.1, 4.98])
def test_the_bisection_brackets_the_limit_in_eight_steps(limit):
    low, high = datasheet.TOGGLE_BOUNDS_GHZ
    passed, failed, trials = datasheet.bisect(lambda ghz: ghz <= limit, low, high)
    assert len(trials) == 8
    assert passed <= limit < failed
    assert failed - passed == pytest.approx((high - low) / 256)
    assert all((ghz <= limit) == verdict for ghz, verdict in trials)


def test_a_limit_on_a_step_passes_that_step():
    passed, _, _ = datasheet.bisect(lambda ghz: ghz <= 3.0, 1.0, 5.0)
    assert passed == 3.0


def test_a_bisection_that_never_passes_fails():
    with pytest.raises(datasheet.DatasheetError, match="no step"):
        datasheet.bisect(lambda ghz: False, 1.0, 5.0)


def test_a_bisection_that_always_passes_fails():
    with pytest.raises(datasheet.DatasheetError, match="every step"):
        datasheet.bisect(lambda ghz: True, 1.0, 5.0)


# wiring share

def edges(rise, fall, rise_slew=110.0, fall_slew=100.0):
    return {"rise": {"delay_ps": rise, "slew_ps": rise_slew}, "fall": {"delay_ps": fall, "slew_ps": fall_slew}}


def measured(rise_share=0.02, fall_share=0.03, supply=None, toggle=3.0, pulse=3.1, toggle_ma=9.5):
    return {
        "delay": edges(200.0 * (1 + rise_share), 210.0 * (1 + fall_share)),
        "shorted": edges(200.0, 210.0),
        "traced": edges(200.0 * (1 + rise_share), 210.0 * (1 + fall_share)),
        "supply": supply,
        "static": {"low_na": 5.0, "high_na": 8.0},
        "toggle": {"rate_ghz": toggle, "failed_ghz": toggle + 0.0156, "trials": [], "supply_ma": toggle_ma},
        "pulse": {"rate_ghz": pulse, "failed_ghz": pulse + 0.0156, "trials": [], "supply_ma": None},
    }


def results(cell="bilt_taper4", corner="tt", **shares):
    built = {}
    for name, count in datasheet.CELLS.items():
        supply = datasheet.supply_hand_ma(count, VDD) * 1.1
        built[name] = {key: measured(supply=supply) for key in datasheet.CORNERS}
    built[cell][corner] = measured(supply=datasheet.supply_hand_ma(datasheet.CELLS[cell], VDD) * 1.1, **shares)
    return built


def test_the_share_is_the_added_delay_over_the_shorted_delay():
    assert datasheet.share(105.0, 100.0) == pytest.approx(0.05)


@pytest.mark.parametrize("cell", list(datasheet.CELLS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_share_just_inside_5_percent_passes(cell, edge):
    assert datasheet.share_check(results(cell, **{f"{edge}_share": 0.0499})) == []


@pytest.mark.parametrize("cell", list(datasheet.CELLS))
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_share_just_past_5_percent_fails(cell, edge):
    lines = datasheet.share_check(results(cell, **{f"{edge}_share": 0.0501}))
    assert len(lines) == 1 and cell in lines[0] and edge in lines[0]


def test_a_share_past_5_percent_at_ss_is_reported_but_does_not_fail():
    assert datasheet.share_check(results(corner="ss", rise_share=0.08)) == []


# waveform against .meas

def delay_rows(rise_delay_ps, fall_delay_ps, inverting=True, rise_slew_ps=110.0, fall_slew_ps=100.0):
    """Rows of the delay bench's waveform: IN's edges at 1 and 4 ns and LINE's after them."""
    full = 62.5
    in_edges = [(1000.0 + full / 2, True), (4000.0 + full / 2, False)]
    line_edges = []
    for middle, rising in in_edges:
        rising_line = rising != inverting
        delay = rise_delay_ps if rising_line else fall_delay_ps
        slew = rise_slew_ps if rising_line else fall_slew_ps
        line_edges.append((middle + delay, rising_line, slew / 0.8))

    def level(time, changes, initial):
        value = initial
        for middle, rising, length in changes:
            if time >= middle - length / 2:
                share = min(1.0, (time - middle + length / 2) / length)
                value = share if rising else 1 - share
        return value * VDD

    rows = []
    for index in range(int(7000 / STEP_PS) + 1):
        time = index * STEP_PS
        rows.append([time * 1e-12, level(time, [(m, r, full) for m, r in in_edges], 0.0),
                     time * 1e-12, level(time, line_edges, 1.0 if inverting else 0.0)])
    return rows


@pytest.mark.parametrize("inverting", [True, False])
def test_the_waveform_gives_the_delay_and_slew_of_each_named_edge(inverting):
    traced = datasheet.trace_figures(delay_rows(226.0, 214.0, inverting), VDD)
    assert traced["rise"]["delay_ps"] == pytest.approx(226.0, abs=0.01)
    assert traced["fall"]["delay_ps"] == pytest.approx(214.0, abs=0.01)
    assert traced["rise"]["slew_ps"] == pytest.approx(110.0, abs=0.01)
    assert traced["fall"]["slew_ps"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("gap", [0.49, -0.49])
def test_a_meas_figure_just_inside_the_trace_tolerance_passes(gap):
    traced = edges(226.0, 214.0)
    assert datasheet.trace_check("bilt_taper3", edges(226.0 + gap, 214.0 - gap), traced) == []


@pytest.mark.parametrize("gap", [0.51, -0.51])
def test_a_meas_figure_just_past_the_trace_tolerance_fails(gap):
    traced = edges(226.0, 214.0)
    lines = datasheet.trace_check("bilt_taper3", edges(226.0, 214.0 + gap), traced)
    assert len(lines) == 1 and "fall delay" in lines[0]


def test_a_swapped_edge_fails_the_trace_check():
    traced = datasheet.trace_figures(delay_rows(219.1, 227.3, inverting=False), VDD)
    swapped = edges(227.3, 219.1, 100.0, 110.0)
    lines = datasheet.trace_check("bilt_taper4", swapped, traced)
    assert any("rise delay" in line for line in lines) and any("fall delay" in line for line in lines)


def test_a_waveform_without_both_edges_fails():
    rows = [[index * 5e-12, 0.0, index * 5e-12, 0.0] for index in range(100)]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trace_figures(rows, VDD)


# switched charge

def test_the_switched_charge_is_the_load_and_the_inner_inputs():
    assert datasheet.switched_ff(3) == pytest.approx(2000 + 8.30 * (9.88 + 48.79), abs=1.0)
    assert datasheet.switched_ff(4) == pytest.approx(2000 + 8.30 * (6.63 + 21.95 + 72.73), abs=1.0)
    assert datasheet.supply_hand_ma(3, 1.2) == pytest.approx(2.487e-12 * 1.2 * 0.5e9 * 1e3, rel=1e-3)


@pytest.mark.parametrize("ratio", [0.751, 1.0, 1.249])
def test_a_current_just_inside_the_supply_tolerance_passes(ratio):
    assert datasheet.supply_check("bilt_taper3", ratio * 1.5, 1.5) == []


@pytest.mark.parametrize("ratio", [0.749, 1.251, 0.5, 2.0])
def test_a_current_just_past_the_supply_tolerance_fails(ratio):
    lines = datasheet.supply_check("bilt_taper3", ratio * 1.5, 1.5)
    assert len(lines) == 1 and "switched charge" in lines[0]


# toggle rate against a single pulse

@pytest.mark.parametrize("ratio", [0.801, 1.0, 1.199])
def test_a_rate_just_inside_the_pulse_tolerance_passes(ratio):
    assert datasheet.toggle_check("bilt_taper4", ratio * 3.3, 3.3) == []


@pytest.mark.parametrize("ratio", [0.799, 1.201, 0.5, 2.0])
def test_a_rate_just_past_the_pulse_tolerance_fails(ratio):
    lines = datasheet.toggle_check("bilt_taper4", ratio * 3.3, 3.3)
    assert len(lines) == 1 and "single pulse" in lines[0]


@pytest.mark.parametrize("values, passed", [
    ({"first": 0.0, "top": 1.1, "bottom": 0.0, "final": 0.0}, True),
    ({"first": 0.0, "top": 1.07, "bottom": 0.0, "final": 0.0}, False),
    ({"first": 0.0, "top": 1.1, "bottom": 0.0, "final": 0.13}, False),
    ({"first": 1.2, "top": 1.2, "bottom": 0.11, "final": 1.2}, True),
    ({"first": 1.2, "top": 1.2, "bottom": 0.13, "final": 1.2}, False),
    ({"first": 1.2, "top": 1.2, "bottom": 0.11, "final": 1.07}, False),
])
def test_a_pulse_passes_when_line_crosses_the_far_threshold_and_returns(values, passed):
    assert datasheet.pulse_passes(values, VDD) is passed


def test_a_pulse_from_an_unsettled_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="not at a rail"):
        datasheet.pulse_passes({"first": 0.6, "top": 1.2, "bottom": 0.0, "final": 0.0}, VDD)


def test_the_square_wave_is_50_percent_at_vdd_half():
    line = datasheet.square_wave(1.2, 2.0)
    rise, fall, width, period = (float(word.rstrip("p")) for word in line.split("(")[1].rstrip(")").split()[3:7])
    assert width + (rise + fall) / 2 == pytest.approx(period / 2)
    assert rise == pytest.approx(datasheet.taper_line.RAMP_PS / 0.8)


# failures with a message

def test_a_missing_netlist_fails(tmp_path):
    netlists = {cell: str(tmp_path / f"{cell}.spice") for cell in datasheet.CELLS}
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.measure(netlists, str(tmp_path))


def test_a_missing_netlist_fails_the_generator_with_a_message(tmp_path, capsys):
    code = datasheet.main(["--netlists", str(tmp_path), "--docs", str(tmp_path / "docs"), "--run", "test"])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "docs").exists()


@pytest.mark.parametrize("output, message", [
    ("", "printed no supply"),
    ("supply = garbled\n", "printed no supply"),
    ("supply = nan\n", "printed supply = nan"),
])
def test_a_garbled_supply_figure_fails(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        datasheet.supply_figures(output)


@pytest.mark.parametrize("output", ["static_low = 1e-9\n", "static_low = 1e-9\nstatic_high = ?\n"])
def test_a_garbled_static_figure_fails(output):
    with pytest.raises(spice.SpiceError, match="printed no static_high"):
        datasheet.static_figures(output)


def fake_kit(tmp_path, monkeypatch, output):
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(spice, "run", lambda text, folder: output)
    folder = tmp_path / "netlists"
    folder.mkdir()
    for cell in datasheet.CELLS:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} IN LINE LINE_P LINE_N VDD VSS VCC VBIAS\n.ends\n")
    return folder


@pytest.mark.parametrize("kind, message", [
    ("delay", "printed no in1"),
    ("supply", "printed no supply"),
    ("static", "printed no static_low"),
    ("pulse", "printed no first"),
])
def test_a_garbled_run_fails_its_job(tmp_path, monkeypatch, kind, message):
    folder = fake_kit(tmp_path, monkeypatch, "in1 = \nsupply = x\nstatic_low\nfirst = ?\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    job = (kind, "bilt_taper3", "tt", str(folder / "bilt_taper3.spice"), str(header), str(tmp_path / "run"))
    with pytest.raises(spice.SpiceError, match=message):
        datasheet.job(job)


def test_a_garbled_run_fails_the_generator_with_a_message(tmp_path, monkeypatch, capsys):
    folder = fake_kit(tmp_path, monkeypatch, "supply = x\n")
    monkeypatch.chdir(tmp_path)
    code = datasheet.main(["--netlists", str(folder), "--docs", str(tmp_path / "docs"), "--run", "test", "--workers", "1"])
    assert code == 1
    assert capsys.readouterr().err.startswith("bilt.study.taper: ngspice")
    assert not (tmp_path / "docs").exists()


# datasheets

def test_the_committed_lef_gives_the_outline_and_pin_layers():
    size, pins = datasheet.lef_pins(os.path.join(ROOT, "views", "lef", "bilt_taper3.lef"))
    assert size == (49.44, 7.56)
    assert pins["IN"] == ["Metal2"] and pins["LINE"] == ["Metal2"]
    assert pins["VDD"] == ["Metal1", "TopMetal1"]


def test_a_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(datasheet.DatasheetError, match="no SIZE"):
        datasheet.lef_pins(str(path))


def generate(tmp_path, monkeypatch, built):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "measure", lambda netlists, folder, workers=None: built)
    docs = tmp_path / "docs"
    code = datasheet.main(["--docs", str(docs), "--run", "abc1234-2026-12-23", "--toggles", str(tmp_path / "toggles.json")])
    return code, docs


def test_the_generator_writes_both_datasheets_naming_the_run(tmp_path, monkeypatch, capsys):
    code, docs = generate(tmp_path, monkeypatch, results())
    assert code == 0
    taper3 = (docs / "bilt_taper3.rst").read_text()
    taper4 = (docs / "bilt_taper4.rst").read_text()
    for text in (taper3, taper4):
        assert "``python -m bilt.study.taper``" in text and "run abc1234-2026-12-23" in text
    assert "LINE = ~IN" in taper3 and "three inverters" in taper3 and "373.8 um2" in taper3
    assert "LINE = IN." in taper4 and "four inverters" in taper4 and "551.6 um2" in taper4
    assert "from run abc1234-2026-12-23" in capsys.readouterr().out


def test_a_share_past_5_percent_fails_the_generator_with_a_message(tmp_path, monkeypatch, capsys):
    code, docs = generate(tmp_path, monkeypatch, results("bilt_taper3", fall_share=0.0501))
    assert code == 1
    assert "share: the supply wiring of bilt_taper3" in capsys.readouterr().err
    assert not docs.exists()


# toggle figures handed on to the later studies of the run

RUN = "abc1234-2026-12-23"


def handed(tmp_path, run=RUN):
    built = results()
    built["bilt_taper4"]["ss"]["toggle"].update(rate_ghz=2.203125, failed_ghz=2.21875, supply_ma=6.36)
    path = tmp_path / "toggles.json"
    datasheet.write_toggles(str(path), built, run)
    return path


def test_the_toggle_figures_are_read_as_written(tmp_path):
    found = datasheet.read_toggles(str(handed(tmp_path)), RUN, "bilt_taper4")
    assert found == {"tt": {"rate_ghz": 3.0, "failed_ghz": 3.0156, "supply_ma": 9.5},
                     "ss": {"rate_ghz": 2.203125, "failed_ghz": 2.21875, "supply_ma": 6.36}}
    assert not (tmp_path / "toggles.json.part").exists()


def test_the_generator_hands_on_the_toggle_figures_of_its_run(tmp_path, monkeypatch):
    code, _ = generate(tmp_path, monkeypatch, results())
    assert code == 0
    found = datasheet.read_toggles(str(tmp_path / "toggles.json"), RUN, "bilt_taper3")
    assert found["tt"]["rate_ghz"] == 3.0 and found["ss"]["supply_ma"] == 9.5


def test_the_default_toggle_file_lies_in_the_runs_taper_folder():
    assert datasheet.toggles_path(RUN) == os.path.join("build", "study", RUN, "taper", "toggles.json")


def test_missing_toggle_figures_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no toggle figures .*none.json; run python -m bilt.study.taper"):
        datasheet.read_toggles(str(tmp_path / "none.json"), RUN, "bilt_taper4")


def test_toggle_figures_of_another_run_fail(tmp_path):
    path = handed(tmp_path, "def5678-2026-12-24")
    with pytest.raises(datasheet.DatasheetError, match="comes from run def5678-2026-12-24, not from run abc1234"):
        datasheet.read_toggles(str(path), RUN, "bilt_taper4")


@pytest.mark.parametrize("text", ["", "{\"run\": ", "[1, 2]", "\u0000", '"abc1234-2026-12-23"'])
def test_a_garbled_toggle_file_fails(tmp_path, text):
    path = tmp_path / "toggles.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="is not a file of toggle figures"):
        datasheet.read_toggles(str(path), RUN, "bilt_taper4")


def edited(tmp_path, change):
    import json
    path = handed(tmp_path)
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda found: found["toggle"].pop("bilt_taper4"), "no toggle figures of bilt_taper4 at tt"),
    (lambda found: found["toggle"]["bilt_taper4"].pop("ss"), "no toggle figures of bilt_taper4 at ss"),
    (lambda found: found["toggle"]["bilt_taper4"]["tt"].pop("supply_ma"), "no toggle figures of bilt_taper4 at tt"),
    (lambda found: found["toggle"]["bilt_taper4"]["tt"].update(rate_ghz="fast"), "no toggle figures of bilt_taper4 at tt"),
    (lambda found: found["toggle"]["bilt_taper4"]["tt"].update(supply_ma=None), "no toggle figures of bilt_taper4 at tt"),
    (lambda found: found["toggle"]["bilt_taper4"]["ss"].update(supply_ma=0.0), "figures that no search can give"),
    (lambda found: found["toggle"]["bilt_taper4"]["ss"].update(rate_ghz=float("nan")), "figures that no search can give"),
    (lambda found: found["toggle"]["bilt_taper4"]["ss"].update(failed_ghz=2.0), "figures that no search can give"),
    (lambda found: found["corners"]["ss"].update(temp=25), "gives ss at other conditions"),
    (lambda found: found.pop("corners"), "no toggle figures of bilt_taper4 at tt"),
])
def test_toggle_figures_that_are_incomplete_or_impossible_fail(tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_toggles(str(edited(tmp_path, change)), RUN, "bilt_taper4")


def test_a_toggle_run_measures_the_vdd_current_over_its_counted_periods(tmp_path):
    netlist = tmp_path / "bilt_taper4.spice"
    netlist.write_text(".subckt bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS\n.ends\n")
    deck = datasheet.toggle_deck("bilt_taper4", str(netlist), "header.spice", VDD, GHZ)
    start, end = datasheet.window(GHZ)
    assert f"wrdata {datasheet.TOGGLE_TRACE} v(line)" in deck
    assert f"meas tran supply avg i(vvdd) from={start * 1e9:.6g}n to={end * 1e9:.6g}n" in deck.splitlines()


def test_a_toggle_run_gives_its_verdict_and_its_current(tmp_path, monkeypatch):
    netlist = tmp_path / "bilt_taper4.spice"
    netlist.write_text(".subckt bilt_taper4 IN LINE LINE_P LINE_N VDD VSS VCC VBIAS\n.ends\n")
    times, values = delayed_square(120.0)

    def run(text, folder):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, datasheet.TOGGLE_TRACE), "w") as handle:
            handle.writelines(f"{time:.6e} {value:.6e}\n" for time, value in zip(times, values))
        return "supply = -9.5e-3\n"

    monkeypatch.setattr(spice, "run", run)
    assert datasheet.toggle_passes("bilt_taper4", str(netlist), "header.spice", VDD, GHZ, str(tmp_path / "run")) == (True, 9.5)
