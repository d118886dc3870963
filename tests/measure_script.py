# ============================================================================
# measure_script.py - run a measurement script as signoff does
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(name, directory, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(directory), **environment})
    return subprocess.run([sys.executable, f"measure/{name}.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())
