import csv
import os
import re
import tomllib
import types

import pytest

from bilt import spice
from bilt.benches import stress
from bilt.column import Column
from bilt.slices import Port, bias_reference, cml_buffer, taper

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "stress")

# the hand figures of stress_hand at tt, 25 C and vcc 2.5 peak at the top of the VCC step: the
# base sits 0.62 V below VCC and a Vbe of 0.88 V leaves 1.25 V across the 1 kohm emitter resistor
VCC = 2.5
PEAK = stress.VCC_STRESS_HIGH
BASE = PEAK - 0.62
VBE = 0.88
EMITTER = BASE - VBE
IC = EMITTER / 1e3
HAND = {"vce_max": PEAK - EMITTER, "vcb_max": PEAK - BASE, "ic_ratio_max": IC / 3.5e-3}


BUFFER = os.path.join(ROOT, "tests", "cases", "cml_buffer", "bilt_cml_buffer.cdl")


def case(name):
    return os.path.join(CASES, name)


def header(folder):
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(spice.header_text("tt", 25, VCC, 1.2))
    return path


def run(folder, name, cdl, netlist=None):
    module = stress.slice_module(name, case(f"{name}.py"))
    os.makedirs(folder, exist_ok=True)
    return stress.measure(name, cdl, module.PORTS, getattr(module, "STRESS", None), netlist, header(folder), folder)


def table(folder, name):
    with open(os.path.join(folder, name), newline="") as handle:
        return list(csv.DictReader(handle))


def edited(tmp_path, source, old, new):
    text = open(case(source)).read()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new))
    return str(path)


def cli(capsys, *argv):
    code = stress.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    """The figures of every cell, under the line that names it."""
    cells = {}
    for line in out.splitlines():
        if "=" in line:
            name, value = line.split("=")
            cells[cell][name.strip()] = float(value)
        else:
            cell = line.strip()
            cells[cell] = {}
    return cells


def limits():
    """The max of every row of the cml_stress bench, by figure."""
    with open(os.path.join(ROOT, "signoff", "slices.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"].split(".")[1]: row for row in rows if row["figure"].startswith("cml_stress.")}


def worst_rows(folder, quantity):
    return {row["device"]: row for row in table(folder, "stress_devices.csv") if row["quantity"] == quantity}


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("hand"))
    return run(folder, "stress_hand", case("stress_hand.cdl")), folder


@pytest.fixture(scope="module", params=["stress_pair.cdl", "stress_pair_swapped.cdl"])
def pair(request, tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("pair"))
    return run(folder, "stress_pair", case(request.param)), folder


def test_hand_figures_from_the_command_line(capsys, tmp_path):
    code, out, err = cli(capsys, "stress_hand", "--cdl", case("stress_hand.cdl"), "--slice", case("stress_hand.py"),
                         "--corner", "tt", "--temp", "25", "--vcc", str(VCC), "--vdd", "1.2", "--dir", str(tmp_path))
    assert code == 0 and err == ""
    figures = printed(out)["stress_hand"]
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, rel=0.1)
    assert figures["veb_reverse_max"] < 0.01


def test_a_slice_without_stress_runs_the_supply_states_only(hand):
    _, folder = hand
    states = {row["state"]: row["run"] for row in table(folder, "stress_states.csv")}
    assert states == {"dc": "yes", "vdd0": "yes", "vdd0_ramp": "yes", "vcc_first": "yes", "vdd_first": "yes",
                      "vcc_step": "yes", "brownout": "yes", "toggle": "no"}


def test_the_extracted_netlist_is_probed_at_the_device_terminals(hand, tmp_path):
    # the 10 ohm of the extracted collector lead takes its drop off vce
    figures, _ = hand
    extracted = run(str(tmp_path), "stress_hand", case("stress_hand.cdl"), case("stress_hand.spice"))
    assert extracted["vce_max"] == pytest.approx(figures["vce_max"] - 10 * IC, abs=0.002)
    assert extracted["ic_ratio_max"] == pytest.approx(figures["ic_ratio_max"], rel=0.01)


@pytest.mark.parametrize("old, new", [("Nx=1", "Nx=2"), ("le=0.9u", "le=1.8u")])
def test_ic_ratio_follows_nx_and_le(hand, tmp_path, old, new):
    figures, _ = hand
    doubled = run(str(tmp_path), "stress_hand", edited(tmp_path, "stress_hand.cdl", old, new))
    assert doubled["ic_ratio_max"] == pytest.approx(figures["ic_ratio_max"] / 2, rel=0.05)


def test_the_largest_device_is_picked_in_either_order(pair):
    figures, folder = pair
    expected = {"vce_max": 0.76 * PEAK, "vcb_max": PEAK, "veb_reverse_max": 0.24 * PEAK, "ic_ratio_max": HAND["ic_ratio_max"],
                "thin_oxide_vmax": 1.5}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.1)
    leaders = {"vce": "xq2", "vcb": "xq2", "veb_reverse": "xq2", "ic_ratio": "xq1", "thin_oxide": "MN2"}
    rows = table(folder, "stress_devices.csv")
    for quantity, device in leaders.items():
        values = {row["device"]: float(row["worst"]) for row in rows if row["quantity"] == quantity}
        assert max(values, key=values.get) == device


def test_a_differential_input_is_driven_in_antiphase(pair):
    _, folder = pair
    worst = {row["device"]: row["state"] for row in table(folder, "stress_devices.csv") if row["quantity"] == "thin_oxide"}
    assert worst["MN1"] != "dc_low" and worst["MN2"] != "dc_high"
    states = {row["state"]: row["run"] for row in table(folder, "stress_states.csv")}
    assert states["toggle"] == "yes" and states["dc_high"] == "yes" and states["vdd0_low"] == "yes"


def test_thin_oxide_vmax_is_printed_only_where_there_is_a_thin_oxide_device(hand, pair):
    assert "thin_oxide_vmax" not in hand[0]
    assert "thin_oxide_vmax" in pair[0]


@pytest.fixture(scope="module")
def deep(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("deep"))
    return run(folder, "stress_deep", case("stress_deep.cdl")), folder


def test_instances_are_flattened_with_the_names_of_the_extraction():
    cell = stress.Netlist(case("stress_deep.cdl"), "stress_deep")
    assert [(item.name, item.nodes) for item in cell.npns] == [("X1_xq1", ("VCC", "B", "x1_e", "VSS")),
                                                               ("X2_X3_xq1", ("VCC", "B", "x2_x3_e", "VSS"))]
    copy = cell.spice()
    assert not re.search(r"stress_(stage|block)\s*$", copy, re.MULTILINE | re.IGNORECASE)
    assert all(f"Vstress_{lead}{index} " in copy for lead in ("ic", "ie") for index in (0, 1))


def test_an_npn_inside_an_instance_is_judged_at_every_depth(deep):
    # both devices are off with the whole of VCC across them, at most 2.75 V on the VCC step
    figures, folder = deep
    assert figures["vce_max"] == pytest.approx(PEAK, abs=0.005)
    assert figures["vce_max"] > limits()["vce_max"]["max"]
    for row in worst_rows(folder, "vce").values():
        assert float(row["worst"]) == pytest.approx(PEAK, abs=0.005) and row["state"] == "vcc_step"
    assert set(worst_rows(folder, "vce")) == {"X1_xq1", "X2_X3_xq1"}


def test_a_flat_netlist_with_the_extraction_names_matches_the_hierarchical_cdl(deep, tmp_path):
    figures, _ = deep
    extracted = run(str(tmp_path), "stress_deep", case("stress_deep.cdl"), case("stress_deep.spice"))
    assert extracted == pytest.approx(figures, abs=0.001)


def test_a_fixture_cell_is_included_and_not_judged(tmp_path):
    # the feed's own npn13G2 holds the whole of VCC, far above the fed device
    figures = run(str(tmp_path), "stress_fed", case("stress_fed.cdl"))
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, rel=0.1)
    assert set(worst_rows(str(tmp_path), "vce")) == {"xq1"}
    included = (tmp_path / "fixture.spice").read_text()
    assert re.findall(r"^\.subckt (\S+)", included, re.MULTILINE | re.IGNORECASE) == ["stress_feed", "stress_feed_stage"]
    assert "stress_feed" not in (tmp_path / "dut.spice").read_text()
    for state in table(str(tmp_path), "stress_states.csv"):
        if state["run"] == "yes":
            assert f".include {tmp_path / 'fixture.spice'}" in (tmp_path / state["state"] / "deck.sp").read_text()


def test_a_fixture_subcircuit_that_the_file_does_not_define_fails(capsys, tmp_path):
    cdl = edited(tmp_path, "stress_fed.cdl", "stress_feed VCC B VSS", "stress_other VCC B VSS")
    err = failure(capsys, tmp_path, cdl, name="stress_fed")
    assert "calls stress_feed, which is neither a device of the kit nor a cell of" in err


@pytest.mark.parametrize("fixture, cause", [
    ("Xfeed VCC B E VSS stress_fed", "instantiates stress_fed, the cell under test"),
    ("Xfeed VCC VSS B stress_feed", "in another order"),
    ("Xfeed VCC B stress_feed", "gives 2 nets to the 3 ports"),
])
def test_a_fixture_instance_that_cannot_be_placed_fails(tmp_path, fixture, cause):
    module = stress.slice_module("stress_fed", case("stress_fed.py"))
    with pytest.raises(stress.StressError, match=cause):
        stress.measure("stress_fed", case("stress_fed.cdl"), module.PORTS, {"fixture": [fixture]}, None,
                       header(str(tmp_path)), str(tmp_path))


def test_a_fixture_cell_that_instantiates_the_cell_under_test_fails(capsys, tmp_path):
    cdl = edited(tmp_path, "stress_fed.cdl", "X1 VCC VSS VSS stress_feed_stage", "X1 VCC VSS VSS VSS stress_fed")
    assert "X1 of stress_feed instantiates stress_fed, the cell under test" in failure(capsys, tmp_path, cdl, name="stress_fed")


def test_the_cml_buffer_runs_with_the_bias_reference_as_its_fixture(capsys, tmp_path):
    cdl = tmp_path / "bilt_cml_buffer.cdl"
    with open(BUFFER) as buffer, open(os.path.join(ROOT, "views", "cdl", "bilt_bias_reference.cdl")) as reference:
        cdl.write_text(buffer.read() + reference.read())
    code, out, err = cli(capsys, "bilt_cml_buffer", "--cdl", str(cdl), "--slice", "bilt.slices.cml_buffer", "--corner", "tt",
                         "--temp", "25", "--vcc", str(VCC), "--vdd", "1.2", "--dir", str(tmp_path / "run"))
    assert code == 0 and err == ""
    figures = printed(out)["bilt_cml_buffer"]
    assert list(figures) == ["vce_max", "vcb_max", "veb_reverse_max", "ic_ratio_max"]
    assert figures["vce_max"] < limits()["vce_max"]["max"] == 1.4
    devices = {row["device"] for row in table(str(tmp_path / "run" / "bilt_cml_buffer"), "stress_devices.csv")}
    assert devices == {f"x{npn.name.lower()}" for npn in cml_buffer.DESIGN.npns()}


def test_a_cell_without_a_device_to_judge_fails(capsys, tmp_path):
    argv = ["stress_empty", "--cdl", case("stress_empty.cdl"), "--slice", case("stress_deep.py"), "--corner", "tt",
            "--dir", str(tmp_path)]
    code, out, err = cli(capsys, *argv)
    assert code == 1 and out == "" and "no npn13G2 or thin-oxide device" in err


@pytest.mark.parametrize("old, new, cause", [
    ("X3 C B VSS stress_stage", "X3 C B VSS nokit", "calls nokit"),
    ("X3 C B VSS stress_stage", "X3 C B stress_stage", "gives 2 nets"),
    ("X3 C B VSS stress_stage", "X3 C B VSS stress_block", "calls itself"),
    ("X3 C B VSS stress_stage", "X3 C B VSS stress_stage w=1u", "passes parameters"),
    ("xq1 C B e VSS npn13G2", "xq1 C B npn13G2", "cannot read the device line"),
    ("Re e VSS 1k", "Ee e VSS C VSS 1", "cannot flatten"),
])
def test_an_instance_that_cannot_be_flattened_fails(capsys, tmp_path, old, new, cause):
    assert cause in failure(capsys, tmp_path, edited(tmp_path, "stress_deep.cdl", old, new), name="stress_deep")


def test_a_column_takes_its_ports_and_stress_from_its_slots():
    column = stress.slice_module("bilt_bias_over_taper4")
    cdl = stress.Netlist(os.path.join(ROOT, "views", "cdl", "bilt_bias_over_taper4.cdl"), "bilt_bias_over_taper4")
    assert [port.name for port in column.PORTS] == cdl.ports
    assert column.STRESS["fixture"] == bias_reference.STRESS["fixture"]
    assert column.STRESS["inputs"] == {"IN_0": taper.STRESS["inputs"]["IN"]}
    assert column.STRESS["rate_ghz"] == taper.STRESS["rate_ghz"]
    assert [item.name for item in cdl.npns] == ["X1_xq1", "X1_xq2", "X1_xq3"]
    assert cdl.fingers() == {"sg13_lv_nmos": 208, "sg13_lv_pmos": 208}


def test_the_own_ports_of_a_slot_take_its_index(monkeypatch):
    ports = (Port("IN", "input"), Port("LINE", "output"), Port("VDD", use="power"), Port("VSS", use="ground"))
    slots = {
        "a": types.SimpleNamespace(__name__="a", PORTS=ports, STRESS={
            "inputs": {"IN": ("0", "vdd")}, "fixture": ["Cin IN VSS 1f", "Cline LINE VSS 2p"], "rate_ghz": 1.0}),
        "b": types.SimpleNamespace(__name__="b", PORTS=ports, STRESS={"fixture": ["Cline LINE VSS 1p"]}),
    }
    monkeypatch.setattr(stress, "slice_module", lambda name, given=None: slots[name])
    described = stress.column_slice(Column("stack", ("a", "a")))
    assert described.STRESS == {"inputs": {"IN_0": ("0", "vdd"), "IN_1": ("0", "vdd")},
                                "fixture": ["Cin_0 IN_0 VSS 1f", "Cline LINE VSS 2p", "Cin_1 IN_1 VSS 1f"], "rate_ghz": 1.0}
    with pytest.raises(stress.StressError, match="both place Cline"):
        stress.column_slice(Column("mixed", ("a", "b")))


def test_several_cells_print_under_their_names(capsys, tmp_path):
    cdl = os.path.join(ROOT, "views", "cdl", "bilt_bias_over_taper4.cdl")
    code, out, err = cli(capsys, "bilt_bias_reference", "bilt_bias_over_taper4", "--cdl", cdl, "--corner", "tt",
                         "--dir", str(tmp_path))
    assert code == 0 and err == ""
    assert out.splitlines()[0] == "bilt_bias_reference"
    cells = printed(out)
    assert list(cells) == ["bilt_bias_reference", "bilt_bias_over_taper4"]
    assert "thin_oxide_vmax" in cells["bilt_bias_over_taper4"] and "thin_oxide_vmax" not in cells["bilt_bias_reference"]
    for name in cells:
        assert table(str(tmp_path / name), "stress_states.csv")


def test_a_missing_second_cell_prints_nothing(capsys, tmp_path):
    cdl = os.path.join(ROOT, "views", "cdl", "bilt_bias_over_taper4.cdl")
    code, out, err = cli(capsys, "bilt_bias_reference", "bilt_taper3", "--cdl", cdl, "--corner", "tt", "--dir", str(tmp_path))
    assert code == 1 and out == "" and "no .subckt bilt_taper3" in err


@pytest.mark.parametrize("quantity, figure", [(quantity, figure) for quantity, figure, _ in stress.FIGURES])
@pytest.mark.parametrize("values", [(2.0, 1.0), (1.0, 2.0)])
def test_the_maximum_is_picked_in_either_order(quantity, figure, values):
    found = [stress.Reading(device, "model", quantity, value, state)
             for state in ("dc", "toggle") for device, value in zip(("a", "b"), values)]
    chosen = stress.worst(found)
    assert stress.figures(chosen) == {figure: 2.0}
    assert {reading.device: reading.value for reading in chosen} == {"a": values[0], "b": values[1]}


def test_the_worst_state_is_named():
    found = [stress.Reading("a", "model", "vce", value, state) for state, value in (("dc", 1.0), ("toggle", 1.3), ("vdd_first", 1.1))]
    assert [reading.state for reading in stress.worst(found)] == ["toggle"]


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_the_larger_of_two_states_is_picked_in_either_order(values):
    states = ("vcc_step", "brownout")
    found = [stress.Reading("a", "model", "vce", value, state) for state, value in zip(states, values)]
    assert [(reading.value, reading.state) for reading in stress.worst(found)] == [(2.0, states[values.index(2.0)])]


@pytest.mark.parametrize("currents", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_the_larger_of_collector_and_emitter_current_is_read(currents):
    item = stress.Device("xq1", stress.NPN, ("c", "b", "e", "s"), {}, 0)
    measured = [("s0_ic", "", item, "ic"), ("s0_ie", "", item, "ie")]
    found = stress.readings(measured, dict(zip(("s0_ic", "s0_ie"), currents)), {"xq1": stress.Npn(1, 0.9)}, "dc")
    [chosen] = stress.worst(found)
    assert chosen.value == pytest.approx(2e-3 / 3.5e-3) and chosen.terminals == ("collector", "emitter")[currents.index(2e-3)]


def test_a_saturated_npn_is_held_by_its_emitter_current(tmp_path):
    # the collector carries at most VCC over 10 kohm and the emitter at most that and the base current
    module = stress.slice_module("stress_saturated", case("stress_saturated.py"))
    figures = run(str(tmp_path), "stress_saturated", case("stress_saturated.cdl"))
    collector = PEAK / module.COLLECTOR_OHM
    assert 4 * collector / 3.5e-3 < figures["ic_ratio_max"] <= (module.BASE_A + collector) / 3.5e-3
    assert worst_rows(str(tmp_path), "ic_ratio")["xq1"]["terminals"] == "emitter"


def test_the_step_levels_are_the_stress_points_of_the_cml_rows():
    points = {vcc for row in limits().values() for vcc in row["at"]["vcc"]}
    assert (stress.VCC_STRESS_LOW, stress.VCC_STRESS_HIGH) == (min(points), max(points))


def pwl(text):
    words = text.removeprefix("PWL(").removesuffix(")").split()
    return [float(time) for time in words[::2]], words[1::2]


def test_the_supply_steps_keep_vdd_on_and_the_inputs_low():
    run_states, _ = stress.states([stress.Input(("IN",), "(0)", "(v(vdd))")], 1.0)
    steps = {state.name: state for state in run_states if state.name in ("vcc_step", "brownout")}
    for state in steps.values():
        assert state.vdd == "{vdd}" and state.selectors == ("0",)
    times, levels = pwl(steps["vcc_step"].vcc)
    assert levels == ["2.25", "2.25", "2.75", "2.75", "2.25"]
    assert [round(later - earlier, 12) for earlier, later in zip(times[1:], times[2:])][::2] == [1e-9, 1e-9]
    times, levels = pwl(steps["brownout"].vcc)
    low = [time for time, level in zip(times, levels) if level == "0.6"]
    assert levels[:2] == ["{vcc}", "{vcc}"] and levels[-1] == "{vcc}" and len(low) == 2
    assert 1e-6 <= low[1] - low[0] <= 2e-6
    assert low[0] - times[1] == pytest.approx(10e-9) and times[-1] - low[1] == pytest.approx(10e-9)


def test_the_step_resolves_the_peak_after_a_fast_edge(tmp_path, monkeypatch):
    # the feed rings after the 1 ns edge; a 2x error in the overshoot must not pass
    coarse = run(str(tmp_path / "coarse"), "stress_edge", case("stress_edge.cdl"))
    monkeypatch.setattr(stress, "LARGEST_STEP_S", stress.LARGEST_STEP_S / 100)
    fine = run(str(tmp_path / "fine"), "stress_edge", case("stress_edge.cdl"))
    overshoot = fine["vce_max"] - PEAK
    assert overshoot > 0.1
    assert coarse["vce_max"] == pytest.approx(fine["vce_max"], abs=0.1 * overshoot)


# each case drives stress_limit in proportion to VCC, so that its figure passes the row's limit by
# 2 % on the top of the VCC step and stays under it in every other state; the terminals it does not
# drive are held at VSS through 1 kohm, because junction leakage moves a node on the 1 Gohm tie
JUST_PAST = 1.02
LIMIT_CASES = {
    "vce_max": lambda level: {"C": f"Bc C VSS V = {level / PEAK:.6g} * v(VCC)"},
    "vcb_max": lambda level: {"C": f"Bc C VSS V = {level / PEAK:.6g} * v(VCC)"},
    "veb_reverse_max": lambda level: {"E": f"Be E VSS V = {level / PEAK:.6g} * v(VCC)"},
    "ic_ratio_max": lambda level: {"B": "Vb B VSS 1.2", "C": "Vc C VSS 1.5",
                                   "E": f"Be E VSS I = {level * 3.5e-3 / PEAK:.6g} * v(VCC)"},
    "thin_oxide_vmax": lambda level: {"D": f"Bd D VSS V = {level / PEAK:.6g} * v(VCC)"},
}


def limit_fixture(figure, level):
    driven = LIMIT_CASES[figure](level)
    return list(driven.values()) + [f"Rtie{node} {node} VSS 1k" for node in "CBED" if node not in driven]


@pytest.mark.parametrize("figure", LIMIT_CASES)
def test_a_figure_just_past_its_limit_is_the_worst(tmp_path, figure):
    limit = limits()[figure]["max"]
    module = stress.slice_module("stress_limit", case("stress_limit.py"))
    figures = stress.measure("stress_limit", case("stress_limit.cdl"), module.PORTS,
                             {"fixture": limit_fixture(figure, limit * JUST_PAST)}, None, header(str(tmp_path)), str(tmp_path))
    assert figures[figure] == pytest.approx(limit * JUST_PAST, rel=0.002) and figures[figure] > limit
    quantity = next(quantity for quantity, name, _ in stress.FIGURES if name == figure)
    [row] = worst_rows(str(tmp_path), quantity).values()
    assert row["state"] == "vcc_step"


def failure(capsys, tmp_path, cdl, netlist=None, name="stress_hand"):
    argv = [name, "--cdl", cdl, "--slice", case(f"{name}.py"), "--corner", "tt", "--dir", str(tmp_path)]
    code, out, err = cli(capsys, *argv, *(["--netlist", netlist] if netlist else []))
    assert code == 1 and out == ""
    assert err.startswith("bilt.benches.stress: ") and err.count("\n") == 1
    return err


def test_a_missing_cdl_fails(capsys, tmp_path):
    assert "no file" in failure(capsys, tmp_path, str(tmp_path / "absent.cdl"))


def test_a_cdl_without_ends_fails(capsys, tmp_path):
    assert "has no .ends" in failure(capsys, tmp_path, edited(tmp_path, "stress_hand.cdl", ".ENDS", ""))


def test_a_binary_cdl_fails(capsys, tmp_path):
    path = tmp_path / "stress_hand.cdl"
    path.write_bytes(bytes(range(256)))
    assert "cannot be read" in failure(capsys, tmp_path, str(path))


def test_a_cdl_without_the_cell_fails(capsys, tmp_path):
    assert "no .subckt stress_hand" in failure(capsys, tmp_path, edited(tmp_path, "stress_hand.cdl", "stress_hand", "other"))


@pytest.mark.parametrize("old, new", [("Nx=1", "Nx=one"), ("Nx=1", ""), ("le=0.9u", "le=wide"), ("le=0.9u", ""),
                                      ("le=0.9u", "le=0")])
def test_an_npn_without_a_readable_nx_and_le_fails(capsys, tmp_path, old, new):
    err = failure(capsys, tmp_path, edited(tmp_path, "stress_hand.cdl", old, new))
    assert "Nx" in err and "xq1" in err


def test_a_device_line_that_cannot_be_read_fails(capsys, tmp_path):
    err = failure(capsys, tmp_path, edited(tmp_path, "stress_hand.cdl", "VCC B E VSS npn13G2", "VCC B npn13G2"))
    assert "cannot read the device line" in err


@pytest.mark.parametrize("old, new, cause", [("Xq1 VCC__t1 B__t1 E", "Xq2 VCC__t1 E B__t1", "npn13G2 Xq2"),
                                             ("nx=1", "nx=2", "Nx 2"),
                                             ("Rw0", "X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\nRw0", "sg13_lv_nmos")])
def test_a_netlist_that_differs_from_the_cdl_fails(capsys, tmp_path, old, new, cause):
    err = failure(capsys, tmp_path, case("stress_hand.cdl"), edited(tmp_path, "stress_hand.spice", old, new))
    assert cause in err


def test_an_ngspice_error_fails(tmp_path):
    # the kit's rppd has three terminals, so only ngspice can find the fault
    ports = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        stress.measure("stress_hand", case("stress_hand.cdl"), ports, {"fixture": ["Xbad B E rppd"]},
                       header=header(str(tmp_path)), folder=str(tmp_path))


@pytest.mark.parametrize("description", [{"inputs": {"B": ("vcc-0.3", "vbias")}}, {"inputs": {"VCC": ("0", "vcc")}},
                                         {"inputs": {"B": ("0",)}}, {"load": []}, {"rate_ghz": 0},
                                         {"fixture": ["Xload E VSS stage m=2"]}])
def test_a_garbled_stress_description_fails(description):
    ports = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))
    with pytest.raises(stress.StressError):
        stress.checked(ports, description)


def test_ports_that_nothing_drives_are_tied_to_vss():
    ports = (Port("IN_P", "input"), Port("IN_N", "input"), Port("LINE"), Port("VBIAS", "output", "analog"),
             Port("VCC", use="power"), Port("VSS", use="ground"))
    inputs, fixture, _ = stress.checked(ports, {"inputs": {("IN_P", "IN_N"): ("vcc-0.3", "vcc")},
                                                "fixture": ["Cload LINE VSS 2p"]})
    assert stress.floating(ports, inputs, fixture) == ["VBIAS"]


def garbled_run(text, folder):
    """Writes the deck's table with every column named and a value that is no number."""
    names = re.search(rf"^wrdata {stress.TABLE} (.*)$", text, re.MULTILINE).group(1).split()
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, stress.TABLE), "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n" + " ".join(["0", "garbled", *["1.0"] * (len(names) - 1)]) + "\n")
    return ""


def test_a_garbled_table_fails_the_command(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(stress.spice, "run", garbled_run)
    assert "is not a row of numbers" in failure(capsys, tmp_path, case("stress_hand.cdl"))


def write_table(tmp_path, text):
    path = tmp_path / stress.TABLE
    path.write_text(text)
    return str(path)


TABLE_HEADER = " time            v(c)            v(e)\n"


@pytest.mark.parametrize("text, stop, cause", [
    (None, None, "ngspice wrote no table"),
    ("", None, "is empty"),
    ("\n  \n", None, "is empty"),
    (TABLE_HEADER, None, "holds no row"),
    (TABLE_HEADER + " 0 1.0\n", None, "line 2 of the table .* holds 2 values where 3 were written"),
    (TABLE_HEADER + " 0 1.0 0.5\n 1e-6 1.0 0.5 0.2\n", None, "line 3 of the table .* holds 4 values"),
    (TABLE_HEADER + " 0 1.0 0.5\n 1e-6 1.0 0.5\n", 2e-6, "ends at 1 us, before the stop time 2 us"),
    (TABLE_HEADER + " 0 1.0 0,5\n", None, "line 2 of the table .* is not a row of numbers"),
    (" 0 1.0 0.5\n 1e-6 1.0 0.5\n", None, "has no column v\\(c\\)"),
    (" time v(c) v(b)\n 0 1.0 0.5\n", None, "has no column v\\(e\\)"),
    (TABLE_HEADER + " 0 1.0 nan\n", None, "line 2 of the table .* holds a value that is not finite"),
    (TABLE_HEADER + " 0 inf 0.5\n", None, "not finite"),
    (TABLE_HEADER + " 0 1.0 -inf\n", None, "not finite"),
])
def test_a_table_that_cannot_be_read_fails(tmp_path, text, stop, cause):
    path = str(tmp_path / stress.TABLE) if text is None else write_table(tmp_path, text)
    with pytest.raises(stress.StressError, match=cause):
        stress.Table(path, ["v(c)", "v(e)"], stop)


def test_a_table_is_read_by_the_names_of_its_columns(tmp_path):
    table = stress.Table(write_table(tmp_path, " time v(e) v(c)\n 0 0.25 1.0\n 1e-6 0.5 2.0\n"), ["v(c)", "v(e)"], 1e-6)
    assert table.scale == (0.0, 1e-6)
    assert table.series(("v(c)", "v(e)")) == (0.75, 1.5)
    assert table.series(("0", "v(e)")) == (-0.25, -0.5)
    assert table.series(("v(c)",)) == (1.0, 2.0)


NPN_ITEM = stress.Device("xq1", stress.NPN, ("c", "b", "e", "s"), {}, 0)
MOS_ITEM = stress.Device("MN1", "sg13_lv_nmos", ("d", "g", "s", "b"), {}, 1)


@pytest.mark.parametrize("column", [(0.5, 2.0, 1.0), (1.0, 2.0, 0.5), (2.0, 0.5, 1.0), (1.0, 0.5, 2.0)])
def test_the_largest_point_of_a_state_is_read_wherever_it_lies(tmp_path, column):
    rows = "".join(f" {index}e-9 {value} {-value} 0\n" for index, value in enumerate(column))
    table = stress.Table(write_table(tmp_path, " time v(c) v(d) v(e)\n" + rows), ["v(c)", "v(d)", "v(e)"])
    measured = [("s0_vce", ("v(c)", "v(e)"), NPN_ITEM, "vce"), ("s0_veb", ("v(e)", "v(c)"), NPN_ITEM, "veb_reverse"),
                ("m0_ds", ("v(d)", "v(e)"), MOS_ITEM, "ds")]
    values = stress.maxima(measured, table)
    # the npn13G2 voltages are signed and the thin-oxide pairs are read in either direction
    assert values == {"s0_vce": 2.0, "s0_veb": -min(column), "m0_ds": 2.0}


def test_a_largest_value_keeps_seven_digits(tmp_path):
    table = stress.Table(write_table(tmp_path, " time v(c) v(e)\n 0 1.23456789 0.5\n"), ["v(c)", "v(e)"])
    measured = [("s0_vce", ("v(c)", "v(e)"), NPN_ITEM, "vce")]
    assert stress.maxima(measured, table) == {"s0_vce": 0.7345679}


@pytest.mark.parametrize("currents", [(-3e-3, 1e-3), (1e-3, -3e-3)])
def test_a_current_is_read_in_either_direction(tmp_path, currents):
    rows = "".join(f" {index}e-9 {value}\n" for index, value in enumerate(currents))
    table = stress.Table(write_table(tmp_path, " time i(v.xdut.vstress_ic0)\n" + rows), ["i(v.xdut.vstress_ic0)"])
    measured = [("s0_ic", ("i(v.xdut.vstress_ic0)",), NPN_ITEM, "ic")]
    assert stress.maxima(measured, table) == {"s0_ic": 3e-3}


# synthetic holds: a point every 10 ns to the end of a hold at 3 us, each column a level plus a
# steady drift
HOLD_END = 3e-6
STEP = 10e-9
SIZES = {"xq1": stress.Npn(1, 0.9), "xq2": stress.Npn(1, 0.9), "mn1": None}


def hold_table(tmp_path, columns):
    """columns maps a vector to a function of time."""
    names = list(columns)
    lines = [" time " + " ".join(names)]
    for index in range(round(HOLD_END / STEP) + 1):
        time = index * STEP
        lines.append(f" {time:.17g} " + " ".join(f"{columns[name](time):.17g}" for name in names))
    return stress.Table(write_table(tmp_path, "\n".join(lines) + "\n"), names, HOLD_END)


def drift(level, moved):
    """level at 0 s, moving by moved in every window."""
    return lambda time: level + moved * time / stress.SETTLE_WINDOW_S


HELD = stress.State("vcc_step", "", "", "", "", (), "tran", HOLD_END, (("hold at the stepped level", HOLD_END),))


def settle(tmp_path, columns, measured):
    stress.settling("stress_hand", HELD, measured, hold_table(tmp_path, columns), SIZES)


VOLTAGE = [("s0_vce", ("v(c)", "v(e)"), NPN_ITEM, "vce")]
CURRENT = [("s0_ie", ("i(v.xdut.vstress_ie0)",), NPN_ITEM, "ie")]
ICMAX = 3.5e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_a_voltage_just_inside_its_band_has_settled(tmp_path, sign):
    settle(tmp_path, {"v(c)": drift(2.5, sign * 0.99 * stress.SETTLE_V), "v(e)": drift(1.0, 0)}, VOLTAGE)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_voltage_just_past_its_band_fails(tmp_path, sign):
    with pytest.raises(stress.StressError, match=r"stress_hand has not settled in state vcc_step at the end of its hold at "
                                                 r"the stepped level: vce of xq1 moved by 1.01 mV, more than 1 mV, and lies "
                                                 r"within 10 times that of its largest value over the last 0.5 us"):
        settle(tmp_path, {"v(c)": drift(2.5, sign * 1.01 * stress.SETTLE_V), "v(e)": drift(1.0, 0)}, VOLTAGE)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_current_just_inside_its_band_has_settled(tmp_path, sign):
    settle(tmp_path, {"i(v.xdut.vstress_ie0)": drift(1e-3, sign * 0.99 * stress.SETTLE_SHARE * ICMAX)}, CURRENT)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_current_just_past_its_band_fails(tmp_path, sign):
    with pytest.raises(stress.StressError, match=r"emitter current of xq1 moved by 3.5\d uA, more than 3.5 uA"):
        settle(tmp_path, {"i(v.xdut.vstress_ie0)": drift(1e-3, sign * 1.01 * stress.SETTLE_SHARE * ICMAX)}, CURRENT)


def test_the_current_band_follows_icmax(tmp_path):
    moved = 1.5 * stress.SETTLE_SHARE * ICMAX
    columns = {"i(v.xdut.vstress_ie0)": drift(1e-3, moved)}
    with pytest.raises(stress.StressError, match="more than 3.5 uA"):
        settle(tmp_path, columns, CURRENT)
    doubled = stress.Device("xq1", stress.NPN, ("c", "b", "e", "s"), {}, 0)
    stress.settling("stress_hand", HELD, [("s0_ie", ("i(v.xdut.vstress_ie0)",), doubled, "ie")],
                    hold_table(tmp_path, columns), {"xq1": stress.Npn(2, 0.9)})


def test_a_thin_oxide_pair_just_past_its_band_fails(tmp_path):
    measured = [("m0_dg", ("v(d)", "v(g)"), MOS_ITEM, "dg")]
    settle(tmp_path, {"v(d)": drift(1.2, 0.99 * stress.SETTLE_V), "v(g)": drift(0, 0)}, measured)
    with pytest.raises(stress.StressError, match="d-g voltage of MN1 moved by 1.01 mV"):
        settle(tmp_path, {"v(d)": drift(1.2, 1.01 * stress.SETTLE_V), "v(g)": drift(0, 0)}, measured)


def test_a_move_before_the_last_window_is_not_judged(tmp_path):
    start = HOLD_END - stress.SETTLE_WINDOW_S - 3 * STEP
    settle(tmp_path, {"v(c)": lambda time: 2.5 + (0.1 if time > start else 0), "v(e)": drift(1.0, 0)}, VOLTAGE)


def test_a_move_at_the_opening_of_the_last_window_is_judged(tmp_path):
    start = HOLD_END - stress.SETTLE_WINDOW_S
    with pytest.raises(stress.StressError, match="vce of xq1 moved by 100 mV"):
        settle(tmp_path, {"v(c)": lambda time: 2.5 + (0.1 if time > start else 0), "v(e)": drift(1.0, 0)}, VOLTAGE)


def test_the_alternation_of_the_trapezoidal_rule_is_not_a_move(tmp_path):
    def ringing(moved):
        return lambda time: 2.5 + (1 if round(time / STEP) % 2 else -1) * 2 * stress.SETTLE_V + drift(0, moved)(time)

    settle(tmp_path, {"v(c)": ringing(0.9 * stress.SETTLE_V), "v(e)": drift(1.0, 0)}, VOLTAGE)
    with pytest.raises(stress.StressError, match="vce of xq1 moved by 1.1 mV"):
        settle(tmp_path, {"v(c)": ringing(1.1 * stress.SETTLE_V), "v(e)": drift(1.0, 0)}, VOLTAGE)


def peaked(height):
    """vce rising by 2 mV in every window, after a peak height above where the last window opens."""
    opening = HOLD_END - stress.SETTLE_WINDOW_S

    def level(time):
        if time < STEP:
            return 2.5 + 2e-3 * opening / stress.SETTLE_WINDOW_S + height
        return 2.5 + 2e-3 * time / stress.SETTLE_WINDOW_S
    return {"v(c)": level, "v(e)": drift(1.0, 0)}


def test_a_move_far_under_the_largest_value_has_settled(tmp_path):
    # the window moves by 2 mV and its top lies 21 and 19 mV under the peak
    settle(tmp_path, peaked(0.021 + 0.002), VOLTAGE)
    with pytest.raises(stress.StressError, match="vce of xq1 moved by 2 mV, more than 1 mV, and lies within 10 times"):
        settle(tmp_path, peaked(0.019 + 0.002), VOLTAGE)


def test_a_current_is_held_against_its_largest_size(tmp_path):
    # the same drift passes after a peak of -3 mA, far over its size, and fails without it
    columns = {"i(v.xdut.vstress_ie0)": lambda time: -3e-3 if time < STEP else -1e-3 - 3e-5 * time / 1e-6}
    settle(tmp_path, columns, CURRENT)
    columns = {"i(v.xdut.vstress_ie0)": lambda time: -1e-3 - 3e-5 * time / 1e-6}
    with pytest.raises(stress.StressError, match="emitter current of xq1 moved by 15 uA"):
        settle(tmp_path, columns, CURRENT)


@pytest.mark.parametrize("moves", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_the_device_that_moved_most_is_named_in_either_order(tmp_path, moves):
    second = stress.Device("xq2", stress.NPN, ("c2", "b", "e", "s"), {}, 1)
    measured = [("s0_vce", ("v(c)", "v(e)"), NPN_ITEM, "vce"), ("s1_vce", ("v(c2)", "v(e)"), second, "vce")]
    columns = {"v(c)": drift(2.5, moves[0]), "v(c2)": drift(2.5, moves[1]), "v(e)": drift(1.0, 0)}
    leader = ("xq1", "xq2")[moves.index(3e-3)]
    with pytest.raises(stress.StressError, match=f"vce of {leader} moved by 3 mV"):
        settle(tmp_path, columns, measured)


@pytest.mark.parametrize("moves", [(4e-3, 10e-3 * ICMAX), (2e-3, 10e-3 * ICMAX)])
def test_a_voltage_and_a_current_are_weighed_by_their_bands(tmp_path, moves):
    # 4 mV is four voltage bands and 1 % of ICMAX ten current bands
    measured = VOLTAGE + CURRENT
    columns = {"v(c)": drift(2.5, moves[0]), "v(e)": drift(1.0, 0), "i(v.xdut.vstress_ie0)": drift(1e-3, moves[1])}
    with pytest.raises(stress.StressError, match="emitter current of xq1 moved by 35"):
        settle(tmp_path, columns, measured)


def test_a_hold_that_the_table_does_not_cover_fails(tmp_path):
    late = stress.State("vcc_step", "", "", "", "", (), "tran", HOLD_END, (("final hold", HOLD_END + 1e-6),))
    table = hold_table(tmp_path, {"v(c)": drift(2.5, 0), "v(e)": drift(1.0, 0)})
    with pytest.raises(stress.StressError, match="does not cover the last 0.5 us of the final hold of vcc_step"):
        stress.settling("stress_hand", late, VOLTAGE, table, SIZES)
    early = stress.State("vcc_step", "", "", "", "", (), "tran", HOLD_END, (("final hold", 0.2e-6),))
    with pytest.raises(stress.StressError, match="does not cover"):
        stress.settling("stress_hand", early, VOLTAGE, table, SIZES)


def test_every_transient_hold_but_the_toggle_is_judged():
    run_states, _ = stress.states([stress.Input(("IN",), "(0)", "(v(vdd))")], 1.0)
    holds = {state.name: [name for name, _ in state.holds] for state in run_states if state.analysis != "op"}
    assert holds == {"toggle": [], "vdd0_ramp": ["final hold"],
                     "vcc_first": ["hold between the ramps", "final hold"],
                     "vdd_first": ["hold between the ramps", "final hold"],
                     "vcc_step": ["hold at the stepped level", "final hold"],
                     "brownout": ["final hold"]}
    for state in run_states:
        if state.holds:
            assert state.holds[-1][1] == state.stop


def test_each_hold_ends_a_hold_after_its_last_edge():
    run_states, _ = stress.states([], None)
    ends = {state.name: [end for _, end in state.holds] for state in run_states}
    second = stress.RAMP_S + stress.HOLD_S
    assert ends["vdd0_ramp"] == [pytest.approx(second)]
    assert ends["vcc_first"] == ends["vdd_first"] == [pytest.approx(second), pytest.approx(2 * second)]
    lead = stress.LEAD_S
    assert ends["vcc_step"] == [pytest.approx(lead + 1e-9 + stress.HOLD_S), pytest.approx(lead + 2e-9 + 2 * stress.HOLD_S)]
    assert ends["brownout"] == [pytest.approx(lead + 20e-9 + 1.5e-6 + stress.HOLD_S)]


def test_a_cell_that_settles_too_slowly_fails(capsys, tmp_path):
    err = failure(capsys, tmp_path, case("stress_slow.cdl"), name="stress_slow")
    assert "stress_slow has not settled in state vdd0_ramp at the end of its final hold: vcb of xq1 moved by" in err
    moved = float(re.search(r"moved by (\S+) mV", err).group(1))
    assert moved > 10 * stress.SETTLE_V * 1e3


def test_the_slow_cell_settles_with_a_short_time_constant(tmp_path):
    # the same feed with a time constant of 0.1 us comes to rest well within the hold
    module = stress.slice_module("stress_slow", case("stress_slow.py"))
    fixture = [line.replace(f"{module.FEED_F:g}", "1p") for line in module.STRESS["fixture"]]
    figures = stress.measure("stress_slow", case("stress_slow.cdl"), module.PORTS, {"fixture": fixture}, None,
                             header(str(tmp_path)), str(tmp_path))
    assert figures["vce_max"] > 0.5


# each case drives one terminal of stress_limit with a level that drifts linearly in time, by a
# share of its band over every window of every hold
DRIFT_CASES = {
    "voltage": lambda share: ["Bd D VSS V = 0.3 + {:.6g} * time".format(share * stress.SETTLE_V / stress.SETTLE_WINDOW_S),
                              "RtieC C VSS 1k", "RtieB B VSS 1k", "RtieE E VSS 1k"],
    "current": lambda share: ["Vb B VSS 1.2", "Vc C VSS 1.5", "RtieD D VSS 1k",
                              "Be E VSS I = 1e-3 + {:.6g} * time".format(share * stress.SETTLE_SHARE * ICMAX
                                                                         / stress.SETTLE_WINDOW_S)],
}
DRIFT_CAUSES = {"voltage": "state vdd0_ramp at the end of its final hold: d-g voltage of MN1",
                "current": "state vdd0_ramp at the end of its final hold: emitter current of xq1"}


def drifting(tmp_path, kind, share):
    module = stress.slice_module("stress_limit", case("stress_limit.py"))
    return stress.measure("stress_limit", case("stress_limit.cdl"), module.PORTS, {"fixture": DRIFT_CASES[kind](share)},
                          None, header(str(tmp_path)), str(tmp_path))


@pytest.mark.parametrize("kind", DRIFT_CASES)
def test_a_simulated_drift_inside_its_band_has_settled(tmp_path, kind):
    assert drifting(tmp_path, kind, 0.97)


@pytest.mark.parametrize("kind", DRIFT_CASES)
def test_a_simulated_drift_past_its_band_fails(tmp_path, kind):
    with pytest.raises(stress.StressError, match=DRIFT_CAUSES[kind]):
        drifting(tmp_path, kind, 1.03)


def test_ports_other_than_the_slice_declares_fail(tmp_path):
    ports = (Port("VCC", use="power"), Port("E", "output"), Port("B", "input"), Port("VSS", use="ground"))
    with pytest.raises(stress.StressError, match="not the slice's"):
        stress.measure("stress_hand", case("stress_hand.cdl"), ports, header=header(str(tmp_path)), folder=str(tmp_path))



def test_devices_that_the_extraction_renamed_are_matched_on_their_nets(tmp_path):
    cdl = stress.Netlist(case("stress_hand.cdl"), "stress_hand")
    simulated = stress.Netlist(edited(tmp_path, "stress_hand.spice", "Xq1 ", "X20 "), "stress_hand")
    assert stress.matched(cdl, simulated) == {"x20": "xq1"}


def test_a_cdl_device_that_nothing_matches_fails(tmp_path):
    cdl = stress.Netlist(edited(tmp_path, "stress_hand.cdl", "xq1 VCC B E VSS npn13G2 Nx=1 le=0.9u",
                                "xq1 VCC B E VSS npn13G2 Nx=1 le=0.9u\nxq2 VCC B E VSS npn13G2 Nx=1 le=0.9u"), "stress_hand")
    simulated = stress.Netlist(case("stress_hand.spice"), "stress_hand")
    with pytest.raises(stress.StressError, match="no npn13G2 for xq2"):
        stress.matched(cdl, simulated)


def test_a_device_that_kept_its_name_on_other_nets_fails(tmp_path):
    cdl = stress.Netlist(case("stress_hand.cdl"), "stress_hand")
    simulated = stress.Netlist(edited(tmp_path, "stress_hand.spice", "Xq1 VCC__t1 B__t1 E", "Xq1 VCC__t1 E B__t1"), "stress_hand")
    with pytest.raises(stress.StressError, match="Xq1 on VCC__t1 E B__t1 VSS matches none"):
        stress.matched(cdl, simulated)
