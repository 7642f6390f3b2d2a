"""Names of study runs: the commit, marked when the tree differs from it, and the date.

    python -m bilt.study.runs     prints the name of a run made now
"""

import datetime
import subprocess


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "nocommit"
    return result.stdout.strip()


def run_name(today=None):
    today = today or datetime.date.today()
    return f"{commit()}-{today.isoformat()}"


if __name__ == "__main__":
    print(run_name())
