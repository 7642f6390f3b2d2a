import csv
import os
import tomllib

import pytest

from bilt import spice
from bilt.benches import stress
from bilt.slices import Port

CASES = os.path.join(os.path.dirname(__file__), "cases", "stress")

# the hand figures of stress_hand at tt, 25 C and vcc 2.5 peak at the top of the VCC step: the
# base sits 0.62 V below VCC and a Vbe of 0.88 V leaves 1.25 V across the 1 kohm emitter resistor
VCC = 2.5
PEAK = stress.VCC_STRESS_HIGH
BASE = PEAK - 0.62
VBE = 0.88
EMITTER = BASE - VBE
IC = EMITTER / 1e3
HAND = {"vce_max": PEAK - EMITTER, "vcb_max": PEAK - BASE, "ic_ratio_max": IC / 3.5e-3}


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
    with open(os.path.join(os.path.dirname(__file__), "..", "signoff", "slices.limits.toml"), "rb") as handle:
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
    # 10 ohm in the extracted collector lead takes 10 mV off vce at 1 mA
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


def failure(capsys, tmp_path, cdl, netlist=None):
    argv = ["stress_hand", "--cdl", cdl, "--slice", case("stress_hand.py"), "--corner", "tt", "--dir", str(tmp_path)]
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


@pytest.mark.parametrize("old, new, cause", [("Xq1", "Xq2", "npn13G2 xq2"), ("nx=1", "nx=2", "Nx 2"),
                                             ("Rw0", "X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\nRw0", "sg13_lv_nmos")])
def test_a_netlist_that_differs_from_the_cdl_fails(capsys, tmp_path, old, new, cause):
    err = failure(capsys, tmp_path, case("stress_hand.cdl"), edited(tmp_path, "stress_hand.spice", old, new))
    assert cause in err


def test_an_ngspice_error_fails(tmp_path):
    ports = (Port("VCC", use="power"), Port("B", "input"), Port("E", "output"), Port("VSS", use="ground"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        stress.measure("stress_hand", case("stress_hand.cdl"), ports, {"fixture": ["Xbad B E nosuch"]},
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


@pytest.mark.parametrize("output", ["s0_vcb = 1.0\n", "s0_vce = nan\n", "Error: s0_vce not found\n"])
def test_a_value_that_ngspice_did_not_print_fails(output):
    with pytest.raises(stress.StressError, match=r"printed (no )?s0_vce"):
        stress.printed(output, ["s0_vce"], "dc")


def test_ports_other_than_the_slice_declares_fail(tmp_path):
    ports = (Port("VCC", use="power"), Port("E", "output"), Port("B", "input"), Port("VSS", use="ground"))
    with pytest.raises(stress.StressError, match="not the slice's"):
        stress.measure("stress_hand", case("stress_hand.cdl"), ports, header=header(str(tmp_path)), folder=str(tmp_path))
