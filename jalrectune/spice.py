"""ngspice runs of the project's circuits, under the sign-off command or on their own."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = ["rectifier", "bank_unit", "code_mux", "slope_detector", "monitor", "limiter"]
PARENTS = ["bank", "jalrectune"]
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# xtrtol: in a deck with XSPICE devices (the logic's bridges and d_cosim) ngspice cuts trtol from 7 to 1 unless
# told otherwise. The static runs, which have none, run at 7; at 1 a 1.3 us start-up trial took 31% more analysis
# time for a storage voltage that differed by 0.5% of its climb (see the note on the run cost of the whole circuit).
SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set xtrtol=7"]


class SpiceError(RuntimeError):
    """ngspice failed, or printed no value where one was needed."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# The sign-off corners, for runs made outside the sign-off command.
CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27),
    "ss_cold": Corner("ss_cold", "ss", 1.1, 0),
    "ff_hot": Corner("ff_hot", "ff", 1.8, 70),
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# resistors and capacitors of the sign-off corner with the same process, so that ss and ff outside the sign-off
# command are its ss_cold and ff_hot; the skewed processes keep them nominal
PASSIVES = {"ss": ("high", "high"), "ff": ("low", "low")}


def passives(process):
    """(resistors, capacitors) taken with a process: 'high', 'low' or 'nominal'."""
    return PASSIVES.get(process, ("nominal", "nominal"))


def model_header(process):
    """The kit's model files for a process with its passives, as the combined library's corner sections list them."""
    res, cap = passives(process)
    short = {"nominal": "nom"}
    rescap = f"res_{'typical' if res == 'nominal' else res}__cap_{'typical' if cap == 'nominal' else cap}"
    combined = KIT / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{short.get(res, res)}.spice",
             f"continuous/parameters_cap_{short.get(cap, cap)}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    return [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
            *(f'.include "{combined / name}"' for name in files)]


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def corner_from_environment():
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_TEMP"]))


def inline(name):
    """A parent circuit's text, with $ROOT made the project's folder, as the sign-off command does for decks."""
    text = (ROOT / "circuits" / f"{name}.sp").read_text()
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


class Runner:
    """Writes decks into one folder and runs them one at a time, one thread each.

    Under the sign-off command the folder is the run's own, or a folder of that name inside it.
    """

    def __init__(self, folder=None, corner=None):
        if under_signoff():
            self.folder = Path(os.environ["SIGNOFF_DIR"]) / (folder or "")
            self.corner = corner_from_environment()
            self.header = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
        else:
            if corner is None or folder is None:
                raise SpiceError("outside the sign-off command a run needs a folder and a corner")
            self.folder = Path(folder)
            self.corner = corner
            cells = [f'.include "{ROOT / "circuits" / (name + ".sp")}"' for name in CELLS
                     if (ROOT / "circuits" / f"{name}.sp").exists()]
            self.header = [*model_header(corner.process), f".temp {corner.temp}",
                           f".param vdd={corner.vdd}", ".option reltol=1e-4", f'.include "{KIT_CELLS}"', *cells]
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        self.count = 0
        # CPU seconds of each run, user and system, from the operating system
        self.cpu_seconds = {}

    def run(self, name, body, parents=("bank",)):
        """Run one deck; returns (printed values, log text). Any ngspice error raises SpiceError.

        The run's CPU time, from the operating system, is kept in cpu_seconds under its name.
        """
        self.count += 1
        deck = self.folder / f"{name}.sp"
        lines = [f"* {name} at {self.corner.name}", *self.header, *(inline(parent) for parent in parents), body, ".end", ""]
        deck.write_text("\n".join(lines))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        output = self.folder / f"{name}.out"
        with output.open("w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
            # wait4 gives this child's own resource usage, which stays right when runs go side by side in threads
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        log = output.read_text(errors="replace")
        output.unlink()
        (self.folder / f"{name}.log").write_text(log)
        if problems := errors(log) or ([f"exit code {process.returncode}"] if process.returncode else []):
            raise SpiceError(f"{deck}: {problems[0]}")
        return values(log), log


ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"undefined parameter|unable to open|could not find a valid modelname", re.I)


def errors(log):
    return [line.strip() for line in log.split("\n") if ERROR.search(line)]


VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def values(log):
    """{name: value} of the 'name = number' lines; a failed measure leaves its name out."""
    found = {}
    for line in log.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    for name in re.findall(r"(?im)^\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+)", log):
        found.pop(name.lower(), None)
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]


def read_table(path, columns):
    """A wrdata file: pairs of (time, value) columns, one pair for each vector written."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
