"""Access to the kit's SG13_dev PCells through KLayout's Python module."""

import os
import shutil
import sys
import tempfile

import klayout.db as db

LIBRARY = "SG13_dev"
DBU = 0.001

_loaded = False


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def load_library():
    global _loaded
    if _loaded:
        return
    python = os.path.join(kit_root(), "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    # the loader writes its preprocessed modules under a fixed name in the temporary folder, so
    # every process loads them through a folder of its own
    private = tempfile.mkdtemp(prefix="bilt-pcells-")
    shared = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the library
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the kit did not register the PCell library {LIBRARY}")
    _loaded = True


def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    """Micrometres as the string form that the kit's PCells take."""
    return f"{value:.3f}u"


def pcell(layout, name, **params):
    load_library()
    values = {key: (um(value) if isinstance(value, float) else str(value)) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    return cell


def nmos(layout, width, length, fingers):
    return pcell(layout, "nmos", w=width, l=length, ng=fingers)


def pmos(layout, width, length, fingers):
    return pcell(layout, "pmos", w=width, l=length, ng=fingers)


def ntap(layout, width, length):
    return pcell(layout, "ntap1", w=width, l=length)


def ptap(layout, width, length):
    return pcell(layout, "ptap1", w=width, l=length)
