"""Icarus runs of the control-logic testbenches"""

import subprocess
import sys


class ToolError(RuntimeError):
    pass


def run(command, folder, name):
    """Run one tool in folder, keep its log there, and return its standard output."""
    print(" ".join(str(part) for part in command), file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ToolError(f"{name} did not start: {error}") from error
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"{name} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout
