# ------------------------------------------------------------------------
# scripts.py  runs a project script and reads its figures
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, *arguments):
    """Exit status and the "name = value" lines that script prints."""
    result = subprocess.run([sys.executable, str(ROOT / script)] + [str(a) for a in arguments],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures
