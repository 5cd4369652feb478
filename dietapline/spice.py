# ----------------------------------------------------------------------------
# spice.py  Bench decks, ngspice runs and their figures
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# Warnings such as a singular matrix during gmin stepping are left out: the
# run can still converge. What ends or voids a run is listed.
FATAL = re.compile(r"(fatal error|Timestep too small|simulation\(s\) aborted|"
                   r"could not find|unknown subckt|too few parameters|"
                   r"too many parameters|Simulation interrupted|"
                   r"no such vector|cannot compute)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    coil_q: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff passes to a command bench."""
        needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                  "SIGNOFF_TEMP", "SIGNOFF_COIL_Q", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + " ".join(missing)
                                  + " unset (use signoff sim)")
        env = os.environ
        corner = cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"],
                     float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]),
                     float(env["SIGNOFF_COIL_Q"]), Path(env["SIGNOFF_HEADER"]),
                     Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner

    def includes(self, temp=None, coil_q=None):
        """Deck lines that load models, corner parameters and cells.

        temp and coil_q override the corner's temperature and coil Q (drift
        runs); the last .param of a name is the one ngspice keeps."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if temp is not None:
            lines.append(f".temp {temp}")
        if coil_q is not None:
            lines.append(f".param coil_q={float(coil_q):g}")
        return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_figures(text):
    """Every `name = number` line of a run's output, last value kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def child_seconds():
    """CPU seconds of every finished child process (ngspice, vvp)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, folder, name, expect=()):
    """Write deck to folder/name.sp, run ngspice in batch mode and return
    its figures. A fatal message, a non-zero exit or a missing expected
    figure raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # stderr apart: its notes can land in the middle of a printed figure
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    with open(log, "w") as stream, open(errors, "w") as error_stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=stream, stderr=error_stream)
    text = log.read_text(errors="replace")
    fatal = FATAL.search(text) or FATAL.search(errors.read_text(errors="replace"))
    if result.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit {result.returncode}"
        raise SimulationError(f"{path}: {reason} (see {log})")
    figures = parse_figures(text)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{path}: no figure {', '.join(missing)} (see {log})")
    return figures


def run_many(jobs, workers=None):
    """Run (deck, folder, name, expect) tuples on a fixed pool, in order."""
    workers = workers or int(os.environ.get("DIETAPLINE_JOBS", "1"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def read_table(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs per vector)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape} does not hold {columns}")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def print_figures(bench, figures):
    """Print figures as signoff reads them, one `name = value` a line."""
    for key, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{bench}: figure {key} is not finite")
        print(f"{key} = {value:.6g}")
