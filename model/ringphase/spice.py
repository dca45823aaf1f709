import copy
import os
import re
import resource
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import cpu

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_NETLIST = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
ROOT = Path(__file__).resolve().parents[2]

# local runs outside signoff use these corner settings
CORNERS = {
    "tt": dict(process="tt", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="ss", vdd=0.665, temp=110, rfac=1.2, cfac=1.2),
    "ff": dict(process="ff", vdd=0.735, temp=-40, rfac=0.8, cfac=0.8),
}


class SimulationError(RuntimeError):
    pass


class Corner:
    """Corner settings from signoff's environment, or from a named corner for local runs."""

    def __init__(self, name=None, **overrides):
        env = os.environ
        if name is None and "SIGNOFF_CORNER" in env:
            self.name = env["SIGNOFF_CORNER"]
            self.process = env["SIGNOFF_PROCESS"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.rfac = float(env["SIGNOFF_RFAC"])
            self.cfac = float(env["SIGNOFF_CFAC"])
            self.wload = float(env.get("SIGNOFF_WLOAD", "1.0"))
            self.sigvt1 = float(env.get("SIGNOFF_SIGVT1", "0.015"))
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
        else:
            self.name = name or "tt"
            settings = dict(CORNERS[self.name], wload=1.0, sigvt1=0.015)
            settings.update(overrides)
            self.process = settings["process"]
            self.vdd = settings["vdd"]
            self.temp = settings["temp"]
            self.rfac = settings["rfac"]
            self.cfac = settings["cfac"]
            self.wload = settings["wload"]
            self.sigvt1 = settings["sigvt1"]
            self.folder = Path(settings.get("folder", ROOT / "build" / "local" / self.name))
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(self.header_text())
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(local_cells_text())
        self.folder.mkdir(parents=True, exist_ok=True)

    def header_text(self):
        model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{self.process.upper()}.pm"
        return (
            f"* {self.name}\n.include {model}\n.temp {self.temp:g}\n.param vdd={self.vdd:g}\n"
            f".param rfac={self.rfac:g}\n.param cfac={self.cfac:g}\n"
            f".param wload={self.wload:g}\n.param sigvt1={self.sigvt1:g}\n"
        )

    def includes(self):
        """The lines that bring models, parameters and the project's cells into a deck."""
        # 10 Gohm on every node gives dynamic nodes a dc level and leaks 40 pA at 0.4 V; the NaN
        # that the -40 C operating point can show is a Newton runaway that gmin stepping rescues
        return f".include {self.header}\n.include {self.netlist}\n.option rshunt=1e10\n"


def at_temperature(corner, temp):
    """A copy of the corner whose decks run at temp, through a header of its own."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", corner.header.read_text(), flags=re.M)
    if count != 1:
        raise SimulationError(f"{corner.header} holds {count} .temp lines, one is needed")
    other = copy.copy(corner)
    other.header = corner.folder / f"header_temp{temp:g}.spice"
    other.header.write_text(text)
    other.temp = temp
    return other


def local_cells_text():
    """Every cell of cells/ except the top, with M devices named as signoff names them."""
    parts = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        if path.stem == "ringphase":
            continue
        parts.append(path.read_text())
    return "\n".join(parts)


def kit_cells(names, folder):
    """Copy the named kit cells, with the subcircuits they call, into one file for .include."""
    folder = Path(folder)
    target = folder / "kitcells.spice"
    text = KIT_NETLIST.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    wanted = []
    for name in names:
        if name not in blocks:
            raise SimulationError(f"kit cell {name} not found in {KIT_NETLIST}")
        wanted.append(name)
        wanted += sorted(key for key in blocks if key.startswith(f"PM_{name}%"))
    lines = []
    for name in wanted:
        block = re.sub(r"^M(\d+)", r"NM\1", blocks[name], flags=re.M)
        # the OSDI model takes its width from nfin and rejects W
        block = re.sub(r"\s[Ww]=\S+", "", block)
        lines.append(block)
    target.write_text("\n".join(lines) + "\n")
    return target


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""

ERROR_PATTERNS = [
    re.compile(p, re.I)
    for p in (
        r"^\s*error",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"measure .* failed",
        r"\bfailed\b.*\bmeas",
        r"no such vector",
        r"is not available",
        r"could not find",
        r"unknown subckt",
        r"too few parameters",
    )
]


def transient_tail(vectors, stop_s, step, data):
    """The end of a transient deck: save and write the vectors, then the run's done marker."""
    return f""".save {vectors}
.tran 1p {stop_s:.6e} 0 {step:g}
.control
run
wrdata {data} {vectors}
echo RUN DONE
.endc
.end
"""


def run(deck_text, folder, name, done_marker="RUN DONE"):
    """Run one deck in its own folder with one thread and fail on any error in its log.

    The deck's .control block must echo done_marker as its last step, because ngspice
    can stop a transient early and still exit with code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)
    problems = [line for line in result.stdout.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if result.returncode != 0:
        problems.append(f"ngspice exit code {result.returncode}")
    if done_marker and done_marker not in result.stdout:
        problems.append(f"the run did not reach '{done_marker}'")
    if problems:
        raise SimulationError(f"{deck}: " + "; ".join(problems[:5]))
    return result.stdout


def run_stepped(make_deck, folder, name, steps):
    """Run a deck at the first of its largest time steps that ngspice can hold.

    A BSIM-CMG deck can stall its time step at a switching event when the step before it
    was long, so a run that ends in 'timestep too small' is run again at the next,
    shorter step. Any other failure stops at once.
    """
    failures = []
    for step in steps:
        try:
            return run(make_deck(step), folder, name), step
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failures.append(f"{step:g} s: {error}")
    raise SimulationError("the time step stalled at every step tried: " + " | ".join(failures))


def measures(log_text):
    """The 'name = number' lines that ngspice printed, as floats."""
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.()#:]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: a shared time axis and one array a vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    # ngspice can repeat a time point at a breakpoint: keep the later sample
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def cpu_seconds():
    """CPU time of this process and of every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def record_cpu(bench, corner):
    """Print the bench's CPU time as a figure and keep it for CI's summary (see ringphase.cpu)."""
    seconds = cpu_seconds()
    cpu.record(bench, corner.name, corner.temp, seconds, ROOT)
    print(f"cpu_s = {seconds:.1f}")


def named_corner():
    """The corner that signoff names, for a bench that no corner bears on."""
    return SimpleNamespace(name=os.environ.get("SIGNOFF_CORNER", "tt"), temp=float(os.environ.get("SIGNOFF_TEMP", "25")))


def record_cpu_without_corner(bench):
    record_cpu(bench, named_corner())


def print_figures(figures, bench, corner):
    """Print each figure as 'name = number', then the CPU time; a missing figure fails the bench."""
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise SimulationError(f"{bench}: could not compute {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    record_cpu(bench, corner)
