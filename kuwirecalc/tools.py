"""Running the EDA tools of the machine in a run folder."""

import re
import shutil
import subprocess
from pathlib import Path


# the checkout, whose decks/ and tcl/ hold the templates that the package fills
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
TCL = ROOT / "tcl"


class ToolError(Exception):
    pass


def run(command, folder, log, environment=None, error=ToolError):
    """Runs a tool in the run folder and returns its stdout; its whole output goes to the log."""
    if shutil.which(command[0]) is None:
        raise error(f"{command[0]} is not installed")
    done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"(\[ERROR|ERROR|error|Error)", line)]
        raise error(f"{command[0]} exited with status {done.returncode}: "
                    + "; ".join(errors or ["no error line, see " + str(log)]))
    return done.stdout


def cores_text(count):
    """A count of cores as a report writes it."""
    return f"{count} core" if count == 1 else f"{count} cores"
