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


# bias of the logic runs

STACK_BIAS = 'bias = {VCC = "vcc", VBIAS = "open"}\nfixture = "Xbias VBIAS LINE LINE_P LINE_N VDD VSS VCC'


def with_bias(tmp_path, cell, bias, library='{VCC = "vcc", VBIAS = "0", LINE_P = "0", LINE_N = "0"}'):
    path = tmp_path / "slices.toml"
    path.write_text(f'[library]\ncells = ["bilt_taper4", "{cell}"]\nbias = {library}\n'
                    f'[[cell]]\nname = "{cell}"\nbias = {bias}\n')
    return str(path)


@pytest.mark.parametrize("group", sorted(cells.CONFIGS))
def test_no_bias_ties_a_driven_port(group):
    assert cells.bias_faults(cells.CONFIGS[group]) == []


def test_the_stack_leaves_its_line_wires_to_the_buffer():
    text = open(cells.CONFIGS["product"]).read()
    assert STACK_BIAS in text
    assert cells.biases(cells.CONFIGS["product"])["bilt_cml_under_taper4"] == {"VCC": "vcc", "VBIAS": "open"}


def test_a_stack_that_ties_its_line_wires_fails(tmp_path):
    text = open(cells.CONFIGS["product"]).read()
    path = tmp_path / "slices.toml"
    path.write_text(text.replace(STACK_BIAS, STACK_BIAS.replace('VBIAS = "open"', 'VBIAS = "open", LINE_P = "0", LINE_N = "0"')))
    assert cells.bias_faults(str(path)) == [
        f"{path}: the bias of bilt_cml_under_taper4 ties LINE_P to 0, which the cell drives",
        f"{path}: the bias of bilt_cml_under_taper4 ties LINE_N to 0, which the cell drives",
    ]


def test_a_logic_output_left_open_fails(tmp_path):
    path = with_bias(tmp_path, "bilt_cml_buffer", '{VCC = "vcc", LINE_P = "open"}')
    assert cells.bias_faults(path) == [f"{path}: the bias of bilt_cml_buffer leaves the output LINE_P open, so its logic is not compared"]


def test_an_analog_output_may_stay_open(tmp_path):
    assert cells.bias_faults(with_bias(tmp_path, "bilt_bias_over_taper4", '{VCC = "vcc", VBIAS = "open"}')) == []
    assert cells.bias_faults(with_bias(tmp_path, "bilt_bias_over_taper4", '{VCC = "vcc", VBIAS = "0.9"}')) == [
        f"{tmp_path / 'slices.toml'}: the bias of bilt_bias_over_taper4 ties VBIAS to 0.9, which the cell drives"]


def test_a_driven_port_of_any_slot_counts(tmp_path):
    # LINE of bilt_cml_under_taper4 is driven by its upper slot, the taper
    path = with_bias(tmp_path, "bilt_cml_under_taper4", '{VCC = "vcc", LINE = "0"}')
    assert cells.bias_faults(path) == [f"{path}: the bias of bilt_cml_under_taper4 ties LINE to 0, which the cell drives"]


def test_the_library_bias_serves_a_cell_without_its_own(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bilt_taper3", "bilt_cml_buffer"]\nbias = {VCC = "vcc", LINE_P = "0"}\n')
    assert cells.bias_faults(str(path)) == [f"{path}: the bias of bilt_cml_buffer ties LINE_P to 0, which the cell drives"]
    path.write_text('[library]\ncells = ["bilt_taper3", "bilt_cml_buffer"]\nbias = {VCC = "vcc", LINE_P = "0"}\n'
                    '[[cell]]\nname = "bilt_cml_buffer"\nbias = {VCC = "vcc"}\n')
    assert cells.bias_faults(str(path)) == []


def test_inputs_and_passing_tracks_may_be_tied(tmp_path):
    assert cells.bias_faults(with_bias(tmp_path, "bilt_cml_buffer", '{VCC = "vcc", VBIAS = "open", LINE = "0", IN_P = "vcc"}')) == []


def test_a_bias_on_no_port_fails(tmp_path):
    path = with_bias(tmp_path, "bilt_taper3", '{VCC = "vcc", nokit_port = "0"}')
    assert cells.bias_faults(path) == [f"{path}: the bias of bilt_taper3 names nokit_port, which is no port of it"]


@pytest.mark.parametrize("bias", ['"vcc"', '""', '3', '{VCC = ["0", "1"]}', '{VCC = true}'])
def test_a_garbled_bias_fails(tmp_path, bias):
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(with_bias(tmp_path, "bilt_taper3", bias))


def test_a_cell_unknown_to_the_lists_fails(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["nokit_cell"]\n')
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(path))


@pytest.mark.parametrize("text", ["", "[library\ncells = []"])
def test_a_garbled_configuration_fails_the_bias_check(tmp_path, text):
    path = tmp_path / "slices.toml"
    path.write_text(text)
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(path))


def test_a_missing_configuration_fails_the_bias_check(tmp_path):
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(tmp_path / "none.toml"))


def test_a_port_that_the_fixture_drives_counts(tmp_path):
    # VBIAS of the buffer is an input of its own, driven by the fixture's bias reference
    fixture = 'fixture = "Xbias VBIAS LINE LINE_P LINE_N VDD VSS VCC bilt_bias_reference"\n'
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bilt_cml_buffer"]\n[[cell]]\nname = "bilt_cml_buffer"\n'
                    'bias = {VCC = "vcc", VBIAS = "1.3"}\n' + fixture)
    assert cells.bias_faults(str(path)) == [f"{path}: the bias of bilt_cml_buffer ties VBIAS to 1.3, which its fixture drives"]
    path.write_text('[library]\ncells = ["bilt_cml_buffer"]\n[[cell]]\nname = "bilt_cml_buffer"\n'
                    'bias = {VCC = "vcc", VBIAS = "open"}\n' + fixture)
    assert cells.bias_faults(str(path)) == []


def test_a_fixture_line_of_the_wrong_length_fails(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bilt_cml_buffer"]\n[[cell]]\nname = "bilt_cml_buffer"\n'
                    'bias = {VCC = "vcc", VBIAS = "open"}\nfixture = "Xbias VBIAS LINE VDD VSS VCC bilt_bias_reference"\n')
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(path))


def test_a_bias_in_an_included_file_counts(tmp_path):
    extra = tmp_path / "extra.toml"
    extra.write_text('[[cell]]\nname = "bilt_taper4_stack"\nbias = {VCC = "vcc", LINE = "0"}\n')
    path = tmp_path / "slices.toml"
    path.write_text(f'include = ["{extra}"]\n[library]\ncells = ["bilt_taper4_stack"]\nbias = {{VCC = "vcc"}}\n')
    assert cells.bias_faults(str(path)) == [f"{path}: the bias of bilt_taper4_stack ties LINE to 0, which the cell drives"]


def test_a_key_set_twice_through_include_fails(tmp_path):
    extra = tmp_path / "extra.toml"
    extra.write_text('[library]\nbias = {VCC = "vcc"}\n')
    path = tmp_path / "slices.toml"
    path.write_text(f'include = "{extra}"\n[library]\ncells = ["bilt_taper3"]\nbias = {{VCC = "vcc"}}\n')
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(path))


def test_two_cell_tables_that_set_the_bias_fail(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bilt_taper3"]\n[[cell]]\nname = "bilt_taper3"\nbias = {VCC = "vcc"}\n'
                    '[[cell]]\nname = "bilt_taper3"\nbias = {VCC = "0"}\n')
    with pytest.raises(cells.ConfigError):
        cells.bias_faults(str(path))


# levels of the cml ports

BUFFER_LEVELS = ('levels = {IN_P = ["vcc - 0.3", "vcc"], IN_N = ["vcc - 0.3", "vcc"], '
                 'LINE_P = ["vcc - 1.03", "vcc - 0.95"], LINE_N = ["vcc - 1.03", "vcc - 0.95"]}')


def buffer_config(tmp_path, levels=BUFFER_LEVELS, legal='legal = "IN_P ^ IN_N"'):
    path = tmp_path / "slices.toml"
    path.write_text(f'[library]\ncells = ["bilt_cml_buffer"]\n[[cell]]\nname = "bilt_cml_buffer"\n{legal}\n{levels}\n')
    return str(path)


@pytest.mark.parametrize("group", sorted(cells.CONFIGS))
def test_every_cml_port_has_its_levels(group):
    assert cells.level_faults(cells.CONFIGS[group]) == []


def test_the_stack_takes_the_buffer_levels_under_its_own_names():
    assert cells.declared_levels("bilt_cml_under_taper4") == {
        "IN_P_0": ("vcc - 0.3", "vcc"), "IN_N_0": ("vcc - 0.3", "vcc"),
        "LINE_P": ("vcc - 1.03", "vcc - 0.95"), "LINE_N": ("vcc - 1.03", "vcc - 0.95")}
    assert cells.declared_levels("bilt_taper4_stack") == {}


def test_a_cml_port_without_levels_fails(tmp_path):
    path = buffer_config(tmp_path, BUFFER_LEVELS.replace('IN_N = ["vcc - 0.3", "vcc"], ', ''))
    assert cells.level_faults(path) == [f"{path}: bilt_cml_buffer gives IN_N no levels, though it works at vcc - 0.3 and vcc"]


def test_a_cml_port_at_other_levels_fails(tmp_path):
    path = buffer_config(tmp_path, BUFFER_LEVELS.replace('LINE_N = ["vcc - 1.03", "vcc - 0.95"]', 'LINE_N = [0.12, 1.08]'))
    assert cells.level_faults(path) == [f"{path}: bilt_cml_buffer gives LINE_N the levels 0.12 and 1.08, not vcc - 1.03 and vcc - 0.95"]


def test_levels_that_no_slice_declares_fail(tmp_path):
    path = buffer_config(tmp_path, BUFFER_LEVELS.replace("}", ', LINE = ["0", "vdd"]}'))
    assert cells.level_faults(path) == [f"{path}: bilt_cml_buffer gives LINE levels that no slice declares"]


def test_cml_inputs_without_legal_fail(tmp_path):
    path = buffer_config(tmp_path, legal="")
    assert cells.level_faults(path) == [f"{path}: bilt_cml_buffer has inputs at declared levels and no legal"]


def test_a_cell_without_a_cml_port_needs_no_levels(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[library]\ncells = ["bilt_taper3"]\n')
    assert cells.level_faults(str(path)) == []


@pytest.mark.parametrize("levels", ['levels = "vcc"', 'levels = {IN_P = ["vcc"]}', 'levels = {IN_P = [true, "vcc"]}'])
def test_garbled_levels_fail(tmp_path, levels):
    with pytest.raises(cells.ConfigError):
        cells.level_faults(buffer_config(tmp_path, levels))
