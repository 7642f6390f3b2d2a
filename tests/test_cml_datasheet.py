import math
import os

import pytest

from bilt import spice
from bilt.slices import cml_buffer
from bilt.study import cml_buffer as datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "cml_buffer")
VCC = 2.5
LOW_V = 1.32
HIGH_V = 1.62


# synthetic operating points

def state_levels(line_p, line_n, drop=0.56, vcc_ma=14.4, **devices):
    found = {"in_p": VCC, "in_n": VCC - 0.3, "cp": 2.5, "cn": 2.18, "tail": 1.62, "te": drop, "line_p": line_p,
             "line_n": line_n, "vbias": 1.44, "i_vcc": vcc_ma * 1e-3, "i_vbias": 1.6e-6, "i_vdd": 0.0}
    for name in ("qt", "qp", "qn", *(f"qf{side}{index}" for side in "pn" for index in range(8))):
        vce, vcb = devices.get(name, (0.9, 0.3))
        found[f"{name}_vce"], found[f"{name}_vcb"] = vce, vcb
    return found


def levels(swing_p=0.30, swing_n=0.30, drop=0.56, **devices):
    return {"high": state_levels(LOW_V + swing_p, LOW_V, drop, **devices),
            "low": state_levels(LOW_V, LOW_V + swing_n, drop, **devices)}


def hand_swing(drop=0.56):
    return datasheet.hand_swing_v(drop)


# hand figures

def test_the_drawn_resistors_are_the_design_values():
    design = cml_buffer.DESIGN
    assert datasheet.drawn_ohms(design.resistor("RT")) == pytest.approx(design.tail, rel=0.01)
    assert datasheet.drawn_ohms(design.resistor("RLP")) == pytest.approx(design.load, rel=0.01)
    assert datasheet.pulldown_ohms("LINE_P") == pytest.approx(design.pulldown / design.followers, rel=0.01)
    assert datasheet.pulldown_ohms("LINE_N") == pytest.approx(design.pulldown / design.followers, rel=0.01)


def test_the_hand_swing_is_the_tail_current_times_the_load():
    assert datasheet.hand_swing_v(0.55) == pytest.approx(0.55 / 550.0 * 310.0, rel=0.01)


def test_the_static_sum_is_the_tail_and_both_pull_downs():
    assert datasheet.hand_supply_ma(0.55, 1.3, 1.6) == pytest.approx((0.55 / 550 + 2.9 / 220) * 1e3, rel=0.01)


def test_each_wire_swings_by_its_own_levels():
    found = levels(swing_p=0.31, swing_n=0.29)
    assert datasheet.swing_v(found, "LINE_P") == pytest.approx(0.31)
    assert datasheet.swing_v(found, "LINE_N") == pytest.approx(0.29)


def test_a_wire_that_follows_the_wrong_input_swings_negative():
    found = levels()
    found["high"]["line_p"], found["low"]["line_p"] = found["low"]["line_p"], found["high"]["line_p"]
    assert datasheet.swing_v(found, "LINE_P") < 0
    assert len(datasheet.swing_check(datasheet.TYPICAL, found)) == 1


def test_the_thresholds_are_shares_of_the_wires_own_swing():
    low, high = datasheet.thresholds(levels(swing_p=0.30), "LINE_P")
    assert low == pytest.approx(LOW_V + 0.03) and high == pytest.approx(LOW_V + 0.27)


# swing check

@pytest.mark.parametrize("wire", datasheet.WIRES)
@pytest.mark.parametrize("ratio", [0.851, 1.0, 1.149])
def test_a_swing_just_inside_the_tolerance_passes(wire, ratio):
    swings = {"swing_p": hand_swing(), "swing_n": hand_swing()}
    swings["swing_p" if wire == "LINE_P" else "swing_n"] = ratio * hand_swing()
    assert datasheet.swing_check(datasheet.TYPICAL, levels(**swings)) == []


@pytest.mark.parametrize("wire", datasheet.WIRES)
@pytest.mark.parametrize("ratio", [0.849, 1.151, 0.5, 2.0])
def test_a_swing_just_past_the_tolerance_fails(wire, ratio):
    swings = {"swing_p": hand_swing(), "swing_n": hand_swing()}
    swings["swing_p" if wire == "LINE_P" else "swing_n"] = ratio * hand_swing()
    lines = datasheet.swing_check(datasheet.TYPICAL, levels(**swings))
    assert len(lines) == 1 and wire in lines[0] and "tail current times the load" in lines[0]


def test_a_dead_tail_fails_the_swing_check():
    assert datasheet.swing_check(datasheet.TYPICAL, levels(drop=0.0)) != []


# supply check

@pytest.mark.parametrize("ratio", [0.901, 1.0, 1.099])
def test_a_current_just_inside_the_supply_tolerance_passes(ratio):
    assert datasheet.supply_check("at tt", ratio * 14.0, 14.0) == []


@pytest.mark.parametrize("ratio", [0.899, 1.101, 0.5, 2.0])
def test_a_current_just_past_the_supply_tolerance_fails(ratio):
    lines = datasheet.supply_check("at tt", ratio * 14.0, 14.0)
    assert len(lines) == 1 and "static sum" in lines[0]


def test_the_toggling_sum_takes_each_wire_at_its_mean_level():
    found = levels()
    middle = LOW_V + 0.15
    assert datasheet.mean_hand_ma(found) == pytest.approx(datasheet.hand_supply_ma(0.56, middle, middle))


# toggle rate against a single pulse

@pytest.mark.parametrize("ratio", [0.801, 1.0, 1.199])
def test_a_rate_just_inside_the_pulse_tolerance_passes(ratio):
    assert datasheet.toggle_check("LINE_P", ratio * 5.0, 5.0) == []


@pytest.mark.parametrize("ratio", [0.799, 1.201, 0.5, 2.0])
def test_a_rate_just_past_the_pulse_tolerance_fails(ratio):
    lines = datasheet.toggle_check("LINE_N", ratio * 5.0, 5.0)
    assert len(lines) == 1 and "single pulse" in lines[0] and "LINE_N" in lines[0]


LOW, HIGH = LOW_V + 0.03, LOW_V + 0.27


@pytest.mark.parametrize("values, passed", [
    ({"first": HIGH_V, "top": HIGH_V, "bottom": LOW - 0.001, "final": HIGH + 0.001}, True),
    ({"first": HIGH_V, "top": HIGH_V, "bottom": LOW + 0.001, "final": HIGH_V}, False),
    ({"first": HIGH_V, "top": HIGH_V, "bottom": LOW_V, "final": HIGH - 0.001}, False),
    ({"first": LOW_V, "top": HIGH + 0.001, "bottom": LOW_V, "final": LOW - 0.001}, True),
    ({"first": LOW_V, "top": HIGH - 0.001, "bottom": LOW_V, "final": LOW_V}, False),
])
def test_a_pulse_passes_when_the_wire_crosses_the_far_threshold_and_returns(values, passed):
    assert datasheet.pulse_passes(values, LOW, HIGH) is passed


def test_a_pulse_from_an_unsettled_wire_fails():
    with pytest.raises(datasheet.DatasheetError, match="not settled"):
        datasheet.pulse_passes({"first": 1.47, "top": HIGH_V, "bottom": LOW_V, "final": LOW_V}, LOW, HIGH)


def test_the_pulse_starts_each_wire_high():
    for wire, settled in (("LINE_P", "1"), ("LINE_N", "0")):
        deck = datasheet.pulse_deck(dummy_dut(), os.path.join(ROOT, "views", "cdl", "bilt_bias_reference.cdl"), "header.spice", VCC, 1.2, 5.0, wire)
        source = next(line for line in deck.splitlines() if line.startswith("Vsel"))
        assert source.startswith(f"Vsel sel 0 PWL(0 {settled} ")


# counting with the wire's own thresholds

def cml_square(ghz, delay_ps, low=LOW_V, high=HIGH_V, edge_ps=60.0, step_ps=5.0):
    half = 500.0 / ghz
    first = datasheet.START_NS * 1e3 + delay_ps
    end = (datasheet.START_NS + datasheet.PERIODS / ghz) * 1e3
    times, values = [], []
    for index in range(int(end / step_ps) + 1):
        time = index * step_ps
        since = time - first
        if since < -edge_ps / 2:
            value = low
        else:
            edge = math.floor((since + edge_ps / 2) / half)
            phase = since - edge * half
            target, previous = (high, low) if edge % 2 == 0 else (low, high)
            share = min(1.0, (phase + edge_ps / 2) / edge_ps)
            value = previous + (target - previous) * share
        times.append(time * 1e-12)
        values.append(value)
    return times, values


def toggle_rows(ghz, delay_ps, **levels_given):
    times, values = cml_square(ghz, delay_ps, **levels_given)
    return [[time, value, time, LOW_V + HIGH_V - value] for time, value in zip(times, values)]


@pytest.mark.parametrize("wire", datasheet.WIRES)
@pytest.mark.parametrize("delay_ps", [0.0, 40.0, 80.0, 120.0])
def test_a_full_cml_swing_counts_eight(wire, delay_ps):
    rows = toggle_rows(4.0, delay_ps)
    assert datasheet.wire_toggles(rows, wire, levels(), 4.0) == 8


@pytest.mark.parametrize("wire", datasheet.WIRES)
def test_a_swing_short_of_90_percent_of_its_own_levels_counts_fewer(wire):
    rows = toggle_rows(4.0, 40.0, high=LOW_V + 0.26)
    assert datasheet.wire_toggles(rows, wire, levels(), 4.0) < 8


# delay from the waveform against .meas

def delay_rows(p_rise, p_fall, n_rise, n_fall, inverted=False):
    """Rows of the delay testbench's waveform: IN_P up at 1 ns and down at 4 ns, the wires after it."""
    full = 62.5
    edges = [(1000.0 + full / 2, True), (4000.0 + full / 2, False)]

    def wire(rising_with_input, rise, fall):
        changes = []
        for middle, up in edges:
            rising = up == rising_with_input
            changes.append((middle + (rise if rising else fall), rising))
        return changes

    def level(time, changes, initial, low, high, length=60.0):
        value = initial
        for middle, rising in changes:
            if time >= middle - length / 2:
                share = min(1.0, (time - middle + length / 2) / length)
                value = share if rising else 1 - share
        return low + (high - low) * value

    line_p = wire(not inverted, p_rise, p_fall)
    line_n = wire(inverted, n_rise, n_fall)
    rows = []
    for index in range(int(7000 / 5.0) + 1):
        time = index * 5.0
        seconds = time * 1e-12
        rows.append([seconds, level(time, [(m, r) for m, r in edges], 0.0, VCC - 0.3, VCC, full),
                     seconds, level(time, line_p, 1.0 if inverted else 0.0, LOW_V, HIGH_V),
                     seconds, level(time, line_n, 0.0 if inverted else 1.0, LOW_V, HIGH_V)])
    return rows


def edges(p_rise, p_fall, n_rise, n_fall):
    return {"LINE_P": {"rise": p_rise, "fall": p_fall}, "LINE_N": {"rise": n_rise, "fall": n_fall}}


def test_the_waveform_gives_the_delay_of_each_named_edge():
    traced = datasheet.trace_delays(delay_rows(25.0, 44.0, 24.0, 45.0), VCC)
    expected = edges(25.0, 44.0, 24.0, 45.0)
    for wire in datasheet.WIRES:
        for edge in datasheet.EDGES:
            assert traced[wire][edge] == pytest.approx(expected[wire][edge], abs=0.01)


@pytest.mark.parametrize("wire", datasheet.WIRES)
@pytest.mark.parametrize("edge", datasheet.EDGES)
@pytest.mark.parametrize("gap", [0.49, -0.49])
def test_a_meas_delay_just_inside_the_trace_tolerance_passes(wire, edge, gap):
    measured = edges(25.0, 44.0, 24.0, 45.0)
    measured[wire][edge] += gap
    assert datasheet.trace_check("tt", measured, edges(25.0, 44.0, 24.0, 45.0)) == []


@pytest.mark.parametrize("wire", datasheet.WIRES)
@pytest.mark.parametrize("edge", datasheet.EDGES)
@pytest.mark.parametrize("gap", [0.51, -0.51])
def test_a_meas_delay_just_past_the_trace_tolerance_fails(wire, edge, gap):
    measured = edges(25.0, 44.0, 24.0, 45.0)
    measured[wire][edge] += gap
    lines = datasheet.trace_check("tt", measured, edges(25.0, 44.0, 24.0, 45.0))
    assert len(lines) == 1 and f"{wire} {edge} delay" in lines[0]


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_doubled_or_halved_delay_fails(factor):
    measured = edges(25.0, 44.0 * factor, 24.0, 45.0)
    assert len(datasheet.trace_check("tt", measured, edges(25.0, 44.0, 24.0, 45.0))) == 1


def test_a_swapped_edge_fails_the_trace_check():
    traced = datasheet.trace_delays(delay_rows(25.0, 44.0, 24.0, 45.0), VCC)
    lines = datasheet.trace_check("tt", edges(44.0, 25.0, 24.0, 45.0), traced)
    assert any("LINE_P rise" in line for line in lines) and any("LINE_P fall" in line for line in lines)


def test_an_inverted_wire_is_named_by_its_own_direction():
    traced = datasheet.trace_delays(delay_rows(25.0, 44.0, 24.0, 45.0, inverted=True), VCC)
    assert traced["LINE_P"]["rise"] == pytest.approx(25.0, abs=0.01)
    assert traced["LINE_P"]["fall"] == pytest.approx(44.0, abs=0.01)


def test_a_wire_that_never_settles_fails():
    rows = delay_rows(25.0, 44.0, 24.0, 45.0)
    for row in rows:
        if row[0] > 6.5e-9:
            row[3] = LOW_V + 0.15
    with pytest.raises(datasheet.DatasheetError, match="LINE_P is not settled"):
        datasheet.trace_delays(rows, VCC)


def test_a_flat_wire_fails():
    rows = [[row[0], row[1], row[2], LOW_V, row[4], row[5]] for row in delay_rows(25.0, 44.0, 24.0, 45.0)]
    with pytest.raises(datasheet.DatasheetError, match="LINE_P"):
        datasheet.trace_delays(rows, VCC)


def test_meas_pairs_line_n_with_the_opposite_input_edge():
    output = "in_rise = 1.03e-9\nin_fall = 4.03e-9\np_rise = 1.055e-9\np_fall = 4.074e-9\nn_rise = 4.054e-9\nn_fall = 1.075e-9\n"
    found = datasheet.delay_figures(output)
    assert found["LINE_P"]["rise"] == pytest.approx(25.0) and found["LINE_P"]["fall"] == pytest.approx(44.0)
    assert found["LINE_N"]["rise"] == pytest.approx(24.0) and found["LINE_N"]["fall"] == pytest.approx(45.0)


@pytest.mark.parametrize("output", ["", "in_rise = 1e-9\n", "in_rise = 1e-9\nin_fall = x\n"])
def test_a_garbled_delay_run_fails(output):
    with pytest.raises(spice.SpiceError, match="printed no"):
        datasheet.delay_figures(output)


# picks

def rates(p, n):
    return {"LINE_P": {"rate_ghz": p}, "LINE_N": {"rate_ghz": n}}


def test_the_least_rate_is_the_slower_wire_in_either_order():
    assert datasheet.least_rate(rates(5.3, 5.2)) == "LINE_N"
    assert datasheet.least_rate(rates(5.2, 5.3)) == "LINE_P"


def test_the_faster_cell_is_found_in_either_order():
    assert datasheet.faster(("a", 5.0), ("b", 3.0)) == (("a", 5.0), ("b", 3.0))
    assert datasheet.faster(("a", 3.0), ("b", 5.0)) == (("b", 5.0), ("a", 3.0))


def test_the_verdict_names_the_faster_cell_in_either_order():
    buffer_first = datasheet.speed_verdict("tt", 5.0, 600.0, 3.0, 550.0)
    taper_first = datasheet.speed_verdict("tt", 3.0, 600.0, 5.0, 550.0)
    assert buffer_first.startswith("At tt, bilt_cml_buffer toggles faster") and "1.67 times the rate" in buffer_first
    assert taper_first.startswith("At tt, bilt_taper4 toggles faster") and "1.67 times the rate" in taper_first


def test_the_verdict_per_area_can_differ_from_the_rate():
    text = datasheet.speed_verdict("ss", 4.0, 1000.0, 3.5, 550.0)
    assert "bilt_cml_buffer toggles faster" in text and "Per area, bilt_taper4 gives" in text


def test_the_worst_follower_is_the_greatest_in_either_order():
    assert datasheet.worst_follower({"qfp0": 0.8, "qfn0": 0.9}) == ("qfn0", 0.9)
    assert datasheet.worst_follower({"qfp0": 0.9, "qfn0": 0.8}) == ("qfp0", 0.9)


def test_no_follower_reading_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_follower({})


@pytest.mark.parametrize("first, second", [((1.2, 0.1), (0.9, 0.3)), ((0.9, 0.3), (1.2, 0.1))])
def test_a_follower_group_gives_its_greatest_vce_and_least_vcb_in_either_order(first, second):
    found = state_levels(1.6, 1.3, qfp0=first, qfp5=second)
    assert datasheet.group_figures(found, "qfp") == (1.2, 0.1)


def test_a_missing_group_fails():
    found = {key: value for key, value in state_levels(1.6, 1.3).items() if not key.startswith("qt")}
    with pytest.raises(datasheet.DatasheetError, match="no npn13G2"):
        datasheet.group_figures(found, ("qt",))


def test_negative_margins_name_the_on_side():
    found = levels()
    found["high"]["qp_vcb"] = -0.31
    found["low"]["qn_vcb"] = -0.32
    negative = datasheet.negative_margins({datasheet.TYPICAL: found})
    assert set(negative) == {("QP", "high"), ("QN", "low")}
    assert negative[("QN", "low")][1] == pytest.approx(-0.32)


# points

def test_the_operating_points_are_the_typical_point_and_the_four_slow_extremes():
    assert datasheet.LEVEL_POINTS == (("tt", 25.0, 2.5), ("ss", -40.0, 2.25), ("ss", -40.0, 2.75), ("ss", 125.0, 2.25),
                                      ("ss", 125.0, 2.75))
    assert datasheet.EXTREMES == datasheet.LEVEL_POINTS[1:]


def test_the_speed_points_are_operating_points_so_their_levels_are_measured():
    assert datasheet.SPEED_POINTS == {"tt": ("tt", 25.0, 2.5), "ss": ("ss", 125.0, 2.25)}
    assert set(datasheet.SPEED_POINTS.values()) <= set(datasheet.LEVEL_POINTS)


# runs handed on

def plan(**given):
    return datasheet.Plan(dummy_dut(), "bias.spice", "/run", datasheet.LEVEL_POINTS, **given)


def test_every_search_takes_the_levels_of_its_own_point():
    settled = {point: {"point": point} for point in datasheet.LEVEL_POINTS}
    jobs = datasheet.plan_jobs("cell", plan(toggles=tuple(datasheet.SPEED_POINTS.values()), pulses=(datasheet.TYPICAL,),
                                            delays=(datasheet.TYPICAL,), followers=datasheet.EXTREMES), settled)
    searches = [item for item in jobs if item[0] in ("toggle", "pulse")]
    assert [item[0] for item in searches] == ["toggle", "toggle", "pulse", "pulse"]
    assert all(item[6] == {"point": item[4]} for item in searches)
    assert [item[1][3] for item in searches[2:]] == list(datasheet.WIRES)
    assert all(item[6] is None for item in jobs if item[0] in ("delay", "follower"))
    assert "levels" not in [item[0] for item in jobs]


def test_a_search_at_a_point_without_levels_fails():
    settled = {datasheet.TYPICAL: {}}
    with pytest.raises(datasheet.DatasheetError, match="no levels at ss, 125 C, 2.25 V for the toggle search"):
        datasheet.plan_jobs("cell", plan(toggles=(("ss", 125.0, 2.25),)), settled)


def test_both_wires_share_every_run_at_the_same_frequency():
    limits = {"LINE_P": 5.2, "LINE_N": 4.95}
    runs = []

    def run_at(ghz):
        runs.append(ghz)
        return {wire: ghz <= limit for wire, limit in limits.items()}, 10.0 + ghz

    found = datasheet.wire_searches(run_at)
    alone = {wire: datasheet.taper_study.bisect(lambda ghz, limit=limit: ghz <= limit, *datasheet.TOGGLE_BOUNDS_GHZ)
             for wire, limit in limits.items()}
    for wire in datasheet.WIRES:
        assert found[wire]["rate_ghz"] == alone[wire][0] and found[wire]["failed_ghz"] == alone[wire][1]
        assert found[wire]["supply_ma"] == 10.0 + found[wire]["rate_ghz"]
    assert len(runs) == len(set(runs))
    shared = set(ghz for ghz, _ in alone["LINE_P"][2]) & set(ghz for ghz, _ in alone["LINE_N"][2])
    assert shared and len(runs) == 2 * datasheet.BISECTION_STEPS - len(shared)


# inputs

def dummy_dut():
    return datasheet.Dut("dut.spice", tuple(port.name for port in cml_buffer.PORTS), (), (), {})


def test_the_committed_views_and_the_cases_give_the_outline_and_inputs():
    size, pins = datasheet.lef_pins(os.path.join(CASES, "pins.lef"))
    assert size == (70.08, 7.56)
    assert pins["IN_P"] == [("Metal2", (0.38, 1.49, 0.68, 6.07))]


@pytest.mark.parametrize("case, message", [("garbled_rect.lef", "cannot read"), ("no_in_n.lef", "no rectangle of pin IN_N")])
def test_a_garbled_or_incomplete_lef_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.lef_pins(os.path.join(CASES, case))


def test_a_lef_without_size_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(datasheet.DatasheetError, match="no SIZE"):
        datasheet.lef_pins(str(path))


def test_a_missing_netlist_fails(tmp_path):
    netlists = {cell: str(tmp_path / f"{cell}.spice") for cell in (datasheet.CELL, datasheet.BIAS)}
    with pytest.raises(datasheet.DatasheetError, match="no extracted netlist"):
        datasheet.measure(netlists, str(tmp_path))


def test_a_missing_lef_fails_the_generator_with_a_message(tmp_path, capsys):
    code = datasheet.main(["--lef", str(tmp_path / "none.lef"), "--doc", str(tmp_path / "doc.rst"), "--run", "test"])
    assert code == 1
    assert capsys.readouterr().err.startswith("bilt.study.cml_buffer:")
    assert not (tmp_path / "doc.rst").exists()


def test_a_netlist_without_the_buffer_fails(tmp_path):
    path = tmp_path / "bilt_cml_buffer.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no .subckt bilt_cml_buffer"):
        datasheet.prepare(str(path), schematic_text(), str(tmp_path / "dut"))


def schematic_text():
    return datasheet.cdl.subckt(datasheet.CELL, cml_buffer.PORTS, cml_buffer.circuit(cml_buffer.DESIGN))


def test_extracted_followers_are_matched_by_their_nets(tmp_path):
    text = schematic_text().replace("xqfp3 ", "X23 ").replace("xqfn0 ", "X31 ")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    dut = datasheet.prepare(str(path), schematic_text(), str(tmp_path / "dut"))
    names = {role: found for role, _, _, _, _, found in dut.npns}
    assert names["qfp3"] == "X23" and names["qfn0"] == "X31"
    assert dut.nodes == {"cp": "cp", "cn": "cn", "tail": "tail", "te": "te"}


@pytest.mark.parametrize("change, message", [
    (("xqfp3 VCC cp LINE_P", "xqfp3 VCC cn LINE_P"), "xqfp3 on VCC cn LINE_P VSS matches none"),
    (("xqt tc VBIAS te VSS npn13G2 Nx=1 le=0.9u\n", ""), "no npn13G2 for xqt"),
])
def test_an_extracted_npn_that_matches_no_schematic_device_fails(tmp_path, change, message):
    path = tmp_path / "extracted.spice"
    path.write_text(schematic_text().replace(*change))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.prepare(str(path), schematic_text(), str(tmp_path / "dut"))


@pytest.mark.parametrize("output", ["", "high_in_p = 2.5\n", "high_in_p = nan\n"])
def test_a_garbled_operating_point_fails(output):
    with pytest.raises(spice.SpiceError):
        datasheet.levels_figures(output, {"in_p": "v(in_p)"})


# generator

RUN = "abc1234-2026-12-23"
TAPER = {"tt": {"rate_ghz": 3.453125, "failed_ghz": 3.46875, "supply_ma": 10.95},
         "ss": {"rate_ghz": 2.203125, "failed_ghz": 2.21875, "supply_ma": 6.36}}


def built(swing_factor=1.0):
    typical = levels(swing_p=hand_swing() * 0.96 * swing_factor, swing_n=hand_swing() * 0.96)
    for state in datasheet.STATES:
        found = typical[state]
        found["i_vcc"] = datasheet.hand_supply_ma(found["te"], found["line_p"], found["line_n"]) * 1e-3
    toggle = {wire: {"rate_ghz": 5.0, "failed_ghz": 5.03, "trials": [], "supply_ma": datasheet.mean_hand_ma(typical)}
              for wire in datasheet.WIRES}
    delay = {"meas": edges(25.0, 44.0, 24.0, 45.0), "traced": edges(25.0, 44.0, 24.0, 45.0)}
    follower = {"ratios": {"qfp0": 0.8, "qfn0": 0.81}, "thick_v": None}
    return {
        "levels": {point: typical for point in datasheet.LEVEL_POINTS},
        "delay": {corner: delay for corner in datasheet.SPEED_POINTS},
        "toggle": {corner: toggle for corner in datasheet.SPEED_POINTS},
        "pulse": {wire: {"rate_ghz": 5.2, "failed_ghz": 5.23, "trials": []} for wire in datasheet.WIRES},
        "follower": {point: follower for point in datasheet.EXTREMES},
    }


def taper_results():
    return {cell: {corner: {"toggle": TAPER[corner]} for corner in datasheet.SPEED_POINTS}
            for cell in datasheet.taper_study.CELLS}


def generate(tmp_path, monkeypatch, results, toggles=None, run=RUN):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "measure", lambda netlists, folder, workers=None: results)
    if toggles is None:
        toggles = tmp_path / "toggles.json"
        datasheet.taper_study.write_toggles(str(toggles), taper_results(), RUN)
    doc = tmp_path / "bilt_cml_buffer.rst"
    code = datasheet.main(["--lef", os.path.join(CASES, "pins.lef"), "--doc", str(doc), "--run", run,
                           "--toggles", str(toggles)])
    return code, doc


def test_the_generator_writes_the_datasheet_naming_the_run(tmp_path, monkeypatch, capsys):
    code, doc = generate(tmp_path, monkeypatch, built())
    assert code == 0
    text = " ".join(doc.read_text().split())
    assert "``python -m bilt.study.cml_buffer``" in text and f"run {RUN}" in text
    assert "529.8 um2" in text and "(Pull-down variants of bilt_cml_buffer, result)" in text
    assert "bilt_cml_buffer toggles faster" in text
    assert f"from run {RUN}" in capsys.readouterr().out


def test_the_datasheet_gives_five_points_and_names_the_rows_of_all_18(tmp_path, monkeypatch):
    code, doc = generate(tmp_path, monkeypatch, built())
    assert code == 0
    text = doc.read_text()
    prose = " ".join(text.split())
    assert "at five points, tt at 25 C and 2.5 V, and ss at 2.25 and 2.75 V at -40 and 125 C" in prose
    assert "all 18 points" in prose and "cml_swing and cml_swing_max (bench cml_line)" in prose
    assert "cml_vce, cml_vcb, cml_veb and cml_icmax (bench cml_stress)" in prose
    swing_rows = [line for line in text.split("Swing\n")[1].split("Delay\n")[0].splitlines() if line[:3] in ("tt,", "ss,")]
    assert [line[:17].strip() for line in swing_rows] == [datasheet.where(point) for point in datasheet.LEVEL_POINTS]
    follower_rows = [line for line in text.split("Follower current\n")[1].splitlines() if line[:3] in ("tt,", "ss,")]
    assert [line[:17].strip() for line in follower_rows] == [datasheet.where(point) for point in datasheet.EXTREMES]


def test_the_taper_figures_are_those_handed_on(tmp_path, monkeypatch):
    code, doc = generate(tmp_path, monkeypatch, built())
    assert code == 0
    rows = [line.split() for line in doc.read_text().splitlines() if line.startswith(("tt ", "ss "))]
    toggle_rows = {row[0]: row for row in rows if len(row) == 6}
    for corner, figures in TAPER.items():
        assert toggle_rows[corner][4] == f"{figures['rate_ghz']:.3f}"
        assert toggle_rows[corner][5] == f"{figures['supply_ma']:.2f}"


@pytest.mark.parametrize("change, message", [
    ("missing", "no toggle figures"),
    ("garbled", "is not a file of toggle figures"),
    ("other run", "comes from run def5678-2026-12-24, not from run abc1234-2026-12-23"),
])
def test_toggle_figures_that_are_missing_garbled_or_of_another_run_fail_the_generator(tmp_path, monkeypatch, capsys,
                                                                                      change, message):
    toggles = tmp_path / "toggles.json"
    if change == "garbled":
        toggles.write_text('{"run": "abc1234-2026-12-23", "toggle": ')
    elif change == "other run":
        datasheet.taper_study.write_toggles(str(toggles), taper_results(), "def5678-2026-12-24")
    code, doc = generate(tmp_path, monkeypatch, built(), toggles=toggles)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not doc.exists()


def test_the_toggle_figures_are_read_before_any_run(tmp_path, monkeypatch, capsys):
    def measure(netlists, folder, workers=None):
        raise AssertionError("the buffer was simulated without the taper's figures")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(datasheet, "measure", measure)
    code = datasheet.main(["--lef", os.path.join(CASES, "pins.lef"), "--doc", str(tmp_path / "doc.rst"), "--run", RUN,
                           "--toggles", str(tmp_path / "none.json")])
    assert code == 1
    assert "no toggle figures" in capsys.readouterr().err


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_doubled_or_halved_swing_fails_the_generator(tmp_path, monkeypatch, capsys, factor):
    code, doc = generate(tmp_path, monkeypatch, built(swing_factor=factor))
    assert code == 1
    assert "swing: LINE_P" in capsys.readouterr().err
    assert not doc.exists()
