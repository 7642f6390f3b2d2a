"""The one list of the library's cells: python -m bilt.cells [product|sweep] prints their names."""

import sys
import tomllib
from dataclasses import dataclass
from types import ModuleType

from bilt import column as columns
from bilt.column import Column
from bilt.slices import bias_reference, cml_buffer, taper


@dataclass(frozen=True)
class Slice:
    name: str
    kind: ModuleType
    params: object


# product cells are signed off in signoff/slices.toml and committed under views/; sweep cells
# belong to the study and are signed off in signoff/sweep.toml
PRODUCT = (
    Slice("bilt_taper3", taper, taper.sized(3)),
    Slice("bilt_taper4", taper, taper.sized(4)),
    Column("bilt_taper4_stack", ("bilt_taper4", "bilt_taper4"), joined=("IN",)),
    Slice("bilt_bias_reference", bias_reference, bias_reference.DESIGN),
    # an hbt slice above a cmos slice, for the kit's drc and lvs of their abutment
    Column("bilt_bias_over_taper4", ("bilt_taper4", "bilt_bias_reference")),
    Slice("bilt_cml_buffer", cml_buffer, cml_buffer.DESIGN),
    # the line buffer under a slice with a cmos section, for the drc and lvs of their abutment
    Column("bilt_cml_under_taper4", ("bilt_cml_buffer", "bilt_taper4")),
)
SWEEP = (
    Slice("bilt_unit_inv", taper, taper.unit()),
)
GROUPS = {"product": PRODUCT, "sweep": SWEEP}


def names(group=None):
    chosen = GROUPS.values() if group is None else [GROUPS[group]]
    return [cell.name for cells in chosen for cell in cells]


def lookup(name):
    for cells in GROUPS.values():
        for cell in cells:
            if cell.name == name:
                return cell
    raise KeyError(f"no cell named {name}")


def group_of(name):
    return next(group for group, cells in GROUPS.items() if name in [cell.name for cell in cells])


# the signoff configuration that lists each group's cells
CONFIGS = {"product": "signoff/slices.toml", "sweep": "signoff/sweep.toml"}


class ConfigError(ValueError):
    pass


def load_config(path, including=()):
    """A configuration with its included files merged as signoff merges them: tables add up, and
    a key that two files set is an error."""
    if path in including:
        raise ConfigError(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None
    included = config.pop("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise ConfigError(f"{path}: include is no file name or list of them")
    for name in included:
        merge(config, load_config(name, (*including, path)), path)
    return config


def merge(config, other, path):
    for key, value in other.items():
        if key not in config:
            config[key] = value
        elif isinstance(value, list) and isinstance(config[key], list):
            config[key] = config[key] + value
        elif isinstance(value, dict) and isinstance(config[key], dict):
            twice = sorted(set(value) & set(config[key]))
            if twice:
                raise ConfigError(f"{path}: {key}.{twice[0]} is set twice through include")
            config[key] = {**config[key], **value}
        else:
            raise ConfigError(f"{path}: {key} is set twice through include")


def config_cells(path):
    config = load_config(path)
    listed = config.get("library", {}).get("cells")
    if not isinstance(listed, list) or not all(isinstance(name, str) for name in listed):
        raise ConfigError(f"{path}: no [library] cells list of names")
    # a [[cell]] of a listed cell only gives its own values; one named twice is listed twice
    entries = [entry.get("name") for entry in config.get("cell", [])]
    listed += [name for name in entries if name not in listed]
    listed += [name for index, name in enumerate(entries) if name in entries[:index]]
    return listed


def ports_of(name):
    """Ports of a cell of the lists, with the direction and use that the cell gives them; a
    column's shared port is an output where any of its slots drives it."""
    entry = lookup(name)
    if isinstance(entry, Column):
        return columns.ports(entry, [ports_of(slot) for slot in entry.slots])
    return entry.kind.PORTS


def declared_levels(name):
    """Logic levels of the ports that a cell's slices declare, by the cell's port names."""
    entry = lookup(name)
    if not isinstance(entry, Column):
        return {port: tuple(levels) for port, levels in getattr(entry.kind, "LEVELS", {}).items()}
    keep = columns.shared(entry)
    found = {}
    for index, slot in enumerate(entry.slots):
        for port, levels in declared_levels(slot).items():
            port = port if port in keep else columns.own_name(port, index)
            if found.setdefault(port, levels) != levels:
                raise ConfigError(f"slots of {name} declare different levels for {port}")
    return found


def settings(path, key):
    """The value of key that applies to every cell of the configuration: the cell's own where its
    [[cell]] table gives one, else the library's, else None."""
    config = load_config(path)
    library = config.get("library", {}).get(key)
    found = {}
    for name in config_cells(path):
        own = [entry[key] for entry in config.get("cell", []) if entry.get("name") == name and key in entry]
        if len(own) > 1:
            raise ConfigError(f"{path}: two [[cell]] tables of {name} set {key}")
        found[name] = own[0] if own else library
    return found


def level(value):
    return isinstance(value, str) or (isinstance(value, (int, float)) and not isinstance(value, bool))


def tables(path, key):
    """settings of a key whose value is a table of levels or of pairs of levels."""
    found = {}
    for name, table in settings(path, key).items():
        table = {} if table is None else table
        if not isinstance(table, dict) or not all(
                level(value) or (isinstance(value, list) and len(value) == 2 and all(map(level, value)))
                for value in table.values()):
            raise ConfigError(f"{path}: the {key} of {name} is no table of levels")
        found[name] = table
    return found


def biases(path):
    found = tables(path, "bias")
    for name, table in found.items():
        if not all(map(level, table.values())):
            raise ConfigError(f"{path}: the bias of {name} is no table of levels")
        found[name] = {port: str(value) for port, value in table.items()}
    return found


def fixture_drives(name, fixture):
    """Ports of the cell that an instance of a listed cell in its fixture lines drives."""
    lines = fixture.splitlines() if isinstance(fixture, str) else fixture
    if not isinstance(lines, list) or not all(isinstance(line, str) for line in lines):
        raise ConfigError(f"the fixture of {name} is no SPICE text")
    own = {port.name.lower(): port.name for port in ports_of(name)}
    driven = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 3 or words[0][0].lower() != "x":
            continue
        try:
            called = ports_of(words[-1])
        except KeyError:
            continue
        if len(called) != len(words) - 2:
            raise ConfigError(f"the fixture line '{line}' of {name} gives {len(words) - 2} nets to the "
                              f"{len(called)} ports of {words[-1]}")
        driven |= {own[net.lower()] for net, port in zip(words[1:-1], called)
                   if port.direction == "output" and net.lower() in own}
    return driven


def bias_faults(path):
    """Lines naming every port that a bias ties although the cell or its fixture drives it, and
    every logic output that a bias leaves open, since signoff compares no output that bias names."""
    lines = []
    fixtures = settings(path, "fixture")
    for name, table in biases(path).items():
        try:
            ports = {port.name: port for port in ports_of(name)}
        except KeyError:
            raise ConfigError(f"{path}: {name} is no cell of bilt.cells") from None
        fed = fixture_drives(name, fixtures[name] or [])
        for port, level in table.items():
            if port not in ports:
                lines.append(f"{path}: the bias of {name} names {port}, which is no port of it")
                continue
            driven = ports[port].direction == "output"
            if not driven and port not in fed:
                continue
            if level.strip().lower() != "open":
                by = "the cell" if driven else "its fixture"
                lines.append(f"{path}: the bias of {name} ties {port} to {level}, which {by} drives")
            elif driven and ports[port].use != "analog":
                lines.append(f"{path}: the bias of {name} leaves the output {port} open, so its logic is not compared")
    return lines


def level_faults(path):
    """Lines naming every declared level that the configuration does not give a cell, every level
    it gives that no slice declares, and every cell with such inputs and no legal."""
    lines = []
    given = tables(path, "levels")
    legal = settings(path, "legal")
    for name, table in given.items():
        try:
            declared = declared_levels(name)
            inputs = {port.name for port in ports_of(name) if port.direction == "input"}
        except KeyError:
            raise ConfigError(f"{path}: {name} is no cell of bilt.cells") from None
        for port, levels in declared.items():
            found = table.get(port)
            if found is None:
                lines.append(f"{path}: {name} gives {port} no levels, though it works at {levels[0]} and {levels[1]}")
            elif [" ".join(str(item).split()) for item in found] != [" ".join(item.split()) for item in levels]:
                lines.append(f"{path}: {name} gives {port} the levels {found[0]} and {found[1]}, not {levels[0]} and {levels[1]}")
        lines += [f"{path}: {name} gives {port} levels that no slice declares" for port in table if port not in declared]
        if inputs & set(declared) and not legal[name]:
            lines.append(f"{path}: {name} has inputs at declared levels and no legal")
    return lines


def config_mismatch(path, group):
    """Lines naming every cell that the configuration at path and the group list differently."""
    listed = config_cells(path)
    expected = names(group)
    lines = [f"{path}: {name} is not a {group} cell of bilt.cells" for name in listed if name not in expected]
    lines += [f"{path}: {name} of bilt.cells is missing" for name in expected if name not in listed]
    lines += [f"{path}: {name} is listed twice" for name in sorted(set(listed)) if listed.count(name) > 1]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in GROUPS):
        print(f"usage: python -m bilt.cells [{'|'.join(GROUPS)}]", file=sys.stderr)
        return 2
    print(" ".join(names(argv[0] if argv else None)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
