import glob
import os
import subprocess
import sys

from bilt import devices

LOAD = "from bilt import devices; layout = devices.new_layout(); devices.nmos(layout, 1.0, 0.13, 1); print('loaded')"


def blocked_temp(folder):
    """A temporary folder in which every file name that the kit's loader writes is taken by a folder."""
    python = os.path.join(devices.kit_root(), "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "ihp")
    for path in glob.glob(os.path.join(python, "*_code.py")):
        name = os.path.basename(path)[:-3]
        os.makedirs(os.path.join(folder, f"{name}_pre.py"))
    return folder


def test_the_loader_writes_nothing_into_the_shared_temporary_folder(tmp_path):
    shared = blocked_temp(str(tmp_path))
    env = dict(os.environ, TMPDIR=shared)
    result = subprocess.run([sys.executable, "-c", LOAD], env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "loaded" in result.stdout
    assert not [name for name in os.listdir(shared) if not name.endswith("_pre.py")]

