"""ngspice runs: one process and one thread a run, each in its own folder with the kit's .spiceinit."""

import math
import os
import re
import shutil
import subprocess


class SpiceError(RuntimeError):
    pass


# the kit's corner libraries of each process corner, those of ss as in the locked limits
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss"},
    "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff"},
}
LIBRARIES = (("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"),
             ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio"))

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                           r"no such command|unable to open|^undefined parameter|too (few|many) parameters for subcircuit|"
                           r"is not a valid .* line", re.IGNORECASE)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        raise SpiceError("no ihp-sg13g2 kit under PDK_ROOT")
    return os.path.join(root, "ihp-sg13g2")


def header_text(corner, temp, vcc, vdd):
    """Models and parameters of one corner, as signoff writes them for its own runs."""
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner} is none of {', '.join(CORNERS)}")
    models = os.path.join(kit(), "libs.tech", "ngspice", "models")
    lines = [f"* {corner} temp={temp:g} vcc={vcc:g} vdd={vdd:g}"]
    lines += [f".lib {os.path.join(models, library)} {CORNERS[corner][part]}" for library, part in LIBRARIES]
    lines.append(f".include {os.path.join(models, 'sg13g2_bondpad.lib')}")
    lines += [".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}", f".param vcc={vcc:g}"]
    return "\n".join(lines) + "\n"


def corner_options(parser):
    """Options of a testbench command that runs outside signoff at one corner."""
    parser.add_argument("--header", help="models, .temp and .param vcc and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vcc", type=float)
    parser.add_argument("--vdd", type=float)


def header_file(args, folder):
    """The header that signoff gives, or one written into folder from the corner options, which win."""
    given = any(value is not None for value in (args.corner, args.temp, args.vcc, args.vdd))
    header = args.header or (None if given else os.environ.get("SIGNOFF_HEADER"))
    if header is None:
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(header_text(args.corner or "tt", 25.0 if args.temp is None else args.temp,
                                     2.5 if args.vcc is None else args.vcc, 1.2 if args.vdd is None else args.vdd))
    elif not os.path.isfile(header):
        raise SpiceError(f"no header {header}")
    return header


def bench_folder(args, default):
    """A testbench's run folder (--dir, else $SIGNOFF_DIR, else default), made, and its header."""
    folder = os.path.abspath(args.dir or os.environ.get("SIGNOFF_DIR") or default)
    os.makedirs(folder, exist_ok=True)
    return folder, header_file(args, folder)


def run(text, folder):
    """Runs one deck in its own folder and returns ngspice's output; an error line or exit fails."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit(), "libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    # signoff points SPICE_USERINIT_DIR at its own start-up file; it is dropped so that the
    # kit's copy in the folder is read, as it is outside signoff
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    env.update(PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice cannot be started: {error}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {cause}")
    return output


def parse(text, names):
    """Values printed as 'name = number'; a name that is missing or not finite fails."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        try:
            values[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise SpiceError(f"ngspice printed no {name}") from None
        if not math.isfinite(values[name]):
            raise SpiceError(f"ngspice printed {name} = {values[name]}")
    return values


def read_table(path, columns):
    """Rows of a wrdata file with columns values a row (time and value pairs)."""
    if not os.path.isfile(path):
        raise SpiceError(f"ngspice wrote no {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise SpiceError(f"{path}:{number}: not a row of numbers") from None
            if len(row) != columns:
                raise SpiceError(f"{path}:{number}: {len(row)} values where {columns} were written")
            rows.append(row)
    if not rows:
        raise SpiceError(f"{path} is empty")
    return rows
