import pytest

from bilt import cells


@pytest.mark.parametrize("group", sorted(cells.CONFIGS))
def test_configurations_list_the_cells_of_bilt_cells(group):
    assert cells.config_mismatch(cells.CONFIGS[group], group) == []


def test_a_cell_added_to_the_configuration_only_fails(tmp_path):
    text = open(cells.CONFIGS["product"]).read()
    assert 'cells = ["bilt_taper3"' in text
    path = tmp_path / "slices.toml"
    path.write_text(text.replace('cells = ["bilt_taper3"', 'cells = ["bilt_extra", "bilt_taper3"'))
    assert cells.config_mismatch(str(path), "product") == [f"{path}: bilt_extra is not a product cell of bilt.cells"]


def test_a_cell_added_to_bilt_cells_only_fails(monkeypatch):
    extra = cells.Slice("bilt_extra", cells.taper, cells.taper.unit())
    monkeypatch.setitem(cells.GROUPS, "product", cells.PRODUCT + (extra,))
    lines = cells.config_mismatch(cells.CONFIGS["product"], "product")
    assert lines == [f"{cells.CONFIGS['product']}: bilt_extra of bilt.cells is missing"]


def test_a_cell_listed_twice_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text('[library]\ncells = ["bilt_unit_inv", "bilt_unit_inv"]\n')
    assert cells.config_mismatch(str(path), "sweep") == [f"{path}: bilt_unit_inv is listed twice"]


def test_own_values_of_a_listed_cell_count_once(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text('[library]\ncells = ["bilt_unit_inv"]\n[[cell]]\nname = "bilt_unit_inv"\nparasitics = "c"\n')
    assert cells.config_mismatch(str(path), "sweep") == []


def test_a_cell_given_twice_by_cell_tables_fails(tmp_path):
    path = tmp_path / "sweep.toml"
    path.write_text('[library]\ncells = []\n[[cell]]\nname = "bilt_unit_inv"\n[[cell]]\nname = "bilt_unit_inv"\n')
    assert cells.config_mismatch(str(path), "sweep") == [f"{path}: bilt_unit_inv is listed twice"]


@pytest.mark.parametrize("text", ["", "[library]\ncells = 3\n", "[library\ncells = []"])
def test_a_garbled_configuration_fails(tmp_path, text):
    path = tmp_path / "slices.toml"
    path.write_text(text)
    with pytest.raises(cells.ConfigError):
        cells.config_mismatch(str(path), "product")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(cells.ConfigError):
        cells.config_cells(str(tmp_path / "none.toml"))


def test_names_follow_the_groups():
    assert cells.names("product") == ["bilt_taper3", "bilt_taper4", "bilt_taper4_stack", "bilt_bias_reference",
                                      "bilt_bias_over_taper4", "bilt_cml_buffer", "bilt_cml_under_taper4"]
    assert cells.names("sweep") == ["bilt_unit_inv"]
    with pytest.raises(KeyError):
        cells.lookup("nokit_cell")
