# =============================================================================
# ngspice_run.py : corner settings and checked ngspice runs
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from denim import measure  # noqa: E402

# Convergence aids that recover print "Warning: ... failed", so warnings are
# left out of the last pattern; an op that does not recover ends in an abort.
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
    r"|^(?!\s*warning:).*\bfailed\b",
    re.IGNORECASE | re.MULTILINE)

# A run with no time limit of its own is stopped here and counted as failed
RUN_LIMIT_S = 1800


class BenchError(RuntimeError):
    pass


# =============================================================================
# Corner
# =============================================================================

class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header  = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder  = Path(os.environ["SIGNOFF_DIR"])
        self.name    = os.environ["SIGNOFF_CORNER"]
        self.vdd     = float(os.environ["SIGNOFF_VDD"])
        self.folder.mkdir(parents=True, exist_ok=True)

    def has_cell(self, name):
        text = Path(self.netlist).read_text()
        return re.search(rf"^\s*\.subckt\s+{name}\b", text,
                         re.IGNORECASE | re.MULTILINE) is not None


# =============================================================================
# Runs
# =============================================================================

def run(corner, name, body):
    """Write NAME.sp with the corner's header and cells in front, run it in batch."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    lines = [f"* {name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    deck.write_text("\n".join(lines + body) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                                capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck}: no result within {RUN_LIMIT_S} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    match = NGSPICE_ERROR.search(text)
    if match:
        raise BenchError(f"{deck}: ngspice reported '{match.group(0).strip()}'; see {log}")
    return text


def read(corner, filename):
    return measure.read_wrdata(str(corner.folder / filename))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a bench body; every failure leaves a message and a non-zero exit."""
    try:
        body(Corner())
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
