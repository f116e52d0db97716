import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# CORNERS FOR RUNS BY HAND
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, temp=27.0),
    "ss_hot": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, temp=125.0),
    "ff_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.26, temp=-40.0),
}

# ngspice reports a transient paused by `stop when` as "doAnalyses: Too many iterations without
# convergence" the first time, and as "pause requested" after that. Neither line is an error; an
# analysis that really fails is also reported as aborted.
ERROR_LINE = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|[Tt]imestep too small|"
                        r"doAnalyses: (?!Too many iterations without convergence$|pause requested$)|"
                        r"Transient op failed|No convergence|"
                        r"run simulation\(s\) aborted|cannot open|could not find")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    run_dir: Path


@dataclass
class Run:
    name: str
    folder: Path
    cpu_s: float
    figures: dict = field(default_factory=dict)

    def figure(self, name):
        if name not in self.figures:
            raise BenchError(f"{self.name}: no figure {name} in {self.folder / 'run.log'}")
        return self.figures[name]

    def table(self, file_name):
        return read_table(self.folder / file_name)


def bank_view(netlist_text):
    """Where the netlist's vco_bank comes from: "extracted" after comment lines that say so, else "schematic"."""
    match = re.search(r"(?im)((?:^\*[^\n]*\n)*)[ \t]*\.subckt[ \t]+vco_bank\b", netlist_text)
    if not match:
        raise BenchError("no vco_bank subcircuit in the netlist")
    return "extracted" if "extracted" in match.group(1).lower() else "schematic"


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise BenchError(f"no ihp-sg13g2 under {root}")
    return path


def setup_from_environment(corner=None, run_dir=None):
    """Corner set-up from signoff's variables, or one written here like scripts/run_bench."""
    if os.environ.get("SIGNOFF_HEADER"):
        try:
            return Setup(
                corner=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                run_dir=Path(os.environ["SIGNOFF_DIR"]),
            )
        except (KeyError, ValueError) as error:
            raise BenchError(f"incomplete signoff environment: {error}")

    corner = corner or "tt"
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}")
    values = CORNERS[corner]
    run_dir = Path(run_dir or ROOT / "build" / "model" / corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    header = run_dir / "header.spice"
    header.write_text(corner_header(corner, kit()))

    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not cells:
        raise BenchError("no netlists in build/xschem, run make netlists")
    cells = with_joined_bank(cells)
    netlist = run_dir / "cells.spice"
    text = "".join(cell.read_text() for cell in cells)
    netlist.write_text("\n".join(line for line in text.splitlines() if line.strip() != ".end") + "\n")
    return Setup(corner, values["vdd"], values["temp"], header, netlist, run_dir)


def with_joined_bank(cells, root=ROOT):
    """The cell netlists with the drawn bank on its joined extraction, as signoff simulates it, once
    make extracted has run in the tree at root."""
    joined = Path(root) / "build" / "extracted" / "vco_bank_joined.spice"
    if not joined.exists():
        return list(cells)
    return [joined if Path(cell).name == "vco_bank.spice" else cell for cell in cells]


def corner_header(corner, kit_path):
    """The kit's corner libraries, seed, temperature and supply for a run by hand, as signoff writes them."""
    values = CORNERS[corner]
    models = Path(kit_path) / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{values['process']}",
        f".lib {models}/cornerMOShv.lib mos_{values['process']}",
        f".lib {models}/cornerRES.lib res_{values['res']}",
        f".lib {models}/cornerCAP.lib cap_{values['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{values['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{values['process']}",
        ".option seed=1",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
        f".include {kit_path}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]) + "\n"


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    lines += [f"osdi {osdi / name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_parts(deck, params, fills=None):
    """Title and body of a deck, its .param defaults replaced and its {{NAME}} fields filled."""
    lines = (DECKS / deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"empty deck {deck}")
    body = "\n".join(lines[1:])
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}=)(\S+)", re.MULTILINE)
        body, count = pattern.subn(lambda match: match.group(1) + repr(value), body)
        if count != 1:
            raise BenchError(f"{deck}: parameter {name} found {count} times")
    for name, text in (fills or {}).items():
        if body.count("{{" + name + "}}") != 1:
            raise BenchError(f"{deck}: field {name} is not there exactly once")
        body = body.replace("{{" + name + "}}", text)
    if "{{" in body:
        raise BenchError(f"{deck}: a field is left unfilled")
    return lines[0], body


def deck_text(setup, deck, params, fills=None):
    """The deck with the corner header and cells after its title."""
    title, body = deck_parts(deck, params, fills)
    return "\n".join([title, f".include {setup.header}", f".include {setup.netlist}", body]) + "\n"


def run_deck(setup, deck, name, fills=None, **params):
    folder = setup.run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(deck_text(setup, deck, params, fills))
    log = folder / "run.log"
    for stale in folder.glob("*.dat"):
        stale.unlink()
    usage = {}

    def simulate():
        with open(log, "w") as handle:
            try:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                           stderr=subprocess.STDOUT)
            except OSError as error:
                raise BenchError(f"cannot start ngspice: {error}")
            _, status, resources = os.wait4(process.pid, 0)
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
        check_log(name, folder, os.waitstatus_to_exitcode(status))

    simulate()
    text = log.read_text(errors="replace")
    return Run(name, folder, usage["cpu_s"], read_figures(text, name))


def check_log(name, folder, exit_code):
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{name}: no log in {folder} ({error})")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if exit_code != 0 or bad:
        detail = bad[0] if bad else f"exit code {exit_code}"
        raise BenchError(f"{name}: ngspice failed in {folder} ({detail})")


def read_figures(text, name="run"):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name}: figure {match.group(1)} is not a number ({match.group(2)})")
        if not np.isfinite(value):
            raise BenchError(f"{name}: figure {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not header or rows.shape[1] != len(header) or rows.shape[0] < 2:
        raise BenchError(f"{path}: {rows.shape[1]} columns under {len(header)} names, or no rows")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: a value is not a number")
    steps = np.diff(rows[:, 0])
    if np.any(steps < 0) and np.any(steps > 0):
        raise BenchError(f"{path}: the first column changes direction")
    return {name: rows[:, index] for index, name in enumerate(header)}


def pool_slots(cores=None):
    """ngspice runs that a bench keeps going at once: two wherever it may use two cores or more.

    signoff runs a fault's corners one after another, so a pool of one would leave the second core
    of a two-core machine idle there. Beside other benches the extra run only shares the cores."""
    if cores is None:
        cores = len(os.sched_getaffinity(0))
    if cores < 1:
        raise BenchError(f"{cores} cores to run on")
    return 1 if cores < 2 else 2


class Pool:
    """At most `slots` ngspice runs at a time, with their CPU added up."""

    def __init__(self, slots=None):
        self.executor = ThreadPoolExecutor(max_workers=slots or pool_slots())
        self.lock = threading.Lock()
        self.cpu_s = {}

    def submit(self, setup, deck, name, fills=None, **params):
        def job():
            run = run_deck(setup, deck, name, fills, **params)
            with self.lock:
                self.cpu_s[name] = run.cpu_s
            return run
        return self.executor.submit(job)

    def close(self):
        self.executor.shutdown(wait=True)
