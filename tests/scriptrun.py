# =============================================================================
# scriptrun.py    Running a measurement script and reading its figures
# =============================================================================

import subprocess
import sys


def run_script(script, *args, cwd=None):
    return subprocess.run([sys.executable, str(script), *map(str, args)],
                          capture_output=True, text=True, timeout=60, cwd=cwd)


def parse_results(stdout):
    results = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        results[name] = float(value)
    return results
