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


def load_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: {error}") from None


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


def biases(path):
    """The bias table that applies to every cell of the configuration: the cell's own where its
    [[cell]] table gives one, else the library's."""
    config = load_config(path)
    library = config.get("library", {}).get("bias", {})
    found = {}
    for name in config_cells(path):
        own = [entry for entry in config.get("cell", []) if entry.get("name") == name and "bias" in entry]
        table = own[-1]["bias"] if own else library
        if table == "":
            table = {}
        if not isinstance(table, dict) or not all(isinstance(value, str) for value in table.values()):
            raise ConfigError(f"{path}: the bias of {name} is no table of levels")
        found[name] = table
    return found


def bias_faults(path):
    """Lines naming every port that a bias ties although the cell drives it, and every logic
    output that a bias leaves open, since signoff compares no output that bias names."""
    lines = []
    for name, table in biases(path).items():
        try:
            ports = {port.name: port for port in ports_of(name)}
        except KeyError:
            raise ConfigError(f"{path}: {name} is no cell of bilt.cells") from None
        for port, level in table.items():
            if port not in ports:
                lines.append(f"{path}: the bias of {name} names {port}, which is no port of it")
            elif ports[port].direction != "output":
                continue
            elif level.strip().lower() != "open":
                lines.append(f"{path}: the bias of {name} ties {port} to {level}, which the cell drives")
            elif ports[port].use != "analog":
                lines.append(f"{path}: the bias of {name} leaves the output {port} open, so its logic is not compared")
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
