"""ngspice set-up"""
from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LIMITS = sorted((Path(__file__).resolve().parents[1] / "signoff").glob("*.limits.toml"))


def read_corners(files=LIMITS) -> dict[str, tuple[float, float]]:
    """Corner name -> (supply in V, temperature in C), from the specification's locked limits.
    The section of cornerMOSlv.lib is mos_<process>; a corner named twice must agree."""
    corners: dict[str, tuple[float, float]] = {}
    for path in files:
        try:
            entries = tomllib.loads(Path(path).read_text()).get("corner", [])
            for c in entries:
                if c["name"] != c["process"]:
                    raise SpiceError(f"{path}: corner {c['name']} is process {c['process']}")
                value = (float(c["vdd"]), float(c["temp"]))
                if corners.setdefault(c["name"], value) != value:
                    raise SpiceError(f"{path}: corner {c['name']} {value} differs from {corners[c['name']]}")
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"cannot read the corners of {path}: {error!r}") from None
    if not corners:
        raise SpiceError("no corner found in the specification's limits files")
    return corners


# Corner: (supply in V, temperature in C)
CORNERS = read_corners()

# Words with which ngspice reports an error, on stdout or stderr. A run with any of them is void.
_ERROR = re.compile(r"\berror\b|\bfatal\b|abort|interrupted|could not|cannot|can't|unable to|"
                    r"unknown|too (few|many) parameters|timestep too small|no such|undefined|"
                    r"mismatch|singular matrix", re.I)


class SpiceError(Exception):
    """The kit, a model file, the run folder or an ngspice run failed; the message says which."""


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set: it must hold the kit folder " + KIT)
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"no kit folder {path} (from PDK_ROOT)")
    return path


def spiceinit_text() -> str:
    """Our .spiceinit: the kit's four OSDI models, whole paths, one thread."""
    folder = kit_root() / "libs.tech/ngspice/osdi"
    lines = []
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def corner_header(corner: str) -> str:
    """Model library section, temperature and supply parameter for a corner."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}: known are {', '.join(CORNERS)}")
    vdd, temp = CORNERS[corner]
    lib = kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not lib.is_file():
        raise SpiceError(f"missing model library {lib}")
    return f".lib {lib} mos_{corner}\n.temp {temp:g}\n.param vdd={vdd:.2f}\n"


def errors(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def run(folder: str | Path, deck: str, name: str = "deck") -> str:
    """Write our .spiceinit and the deck into folder, run ngspice -b there, and return its stdout.

    Raises SpiceError on a folder that can't be written, a non-zero exit, or any error line.
    stdout and stderr are read apart so that a message can't split a printed number.
    """
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / f"{name}.sp").write_text(deck)
    except OSError as error:
        raise SpiceError(f"cannot write run folder {folder}: {error}") from None
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                              text=True, errors="replace", stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout + "\n--- stderr ---\n" + done.stderr)
    found = errors(done.stdout) + errors(done.stderr)
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice exit code {done.returncode} in {folder}; "
                         f"{'; '.join(found[:3]) or 'no error line'}; see {log}")
    return done.stdout


def commit(root: str | Path) -> str:
    """The short hash of root's HEAD, marked where tracked files differ from it, for a report's
    first line; "no commit" outside a git checkout."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                           text=True)
    if done.returncode != 0:
        return "no commit"
    return done.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def bench_env(name: str) -> str:
    """A variable that signoff sets for a command bench; missing or empty is an error."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def bench_file(name: str) -> Path:
    """A file named by a command bench's variable; it must exist."""
    path = Path(bench_env(name))
    if not path.is_file():
        raise SpiceError(f"{name}: no file {path}")
    return path.resolve()


def bench_vdd() -> float:
    """The corner's supply from SIGNOFF_VDD; anything that is no supply voltage is an error."""
    text = bench_env("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and 0 < vdd < 5):
        raise SpiceError(f"SIGNOFF_VDD {text!r} is no supply voltage")
    return vdd


def bench_main(label: str, measure) -> int:
    """Run a command bench: its figures on stdout as 'name = number', or exit 1 and print none."""
    try:
        figures = measure()
    except (SpiceError, ValueError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def printed(text: str, name: str) -> float:
    """The one 'name = number' line of ngspice's output (print writes names in lower case)."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise SpiceError(f"expected one line '{name} = number' in ngspice's output, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpiceError(f"cannot read a number from '{name} = {found[0]}'")
    return value


# A node between these shares of VDD holds no level
LOW, HIGH = 0.2, 0.8


def level(volts: float, vdd: float) -> int | None:
    if volts < LOW * vdd:
        return 0
    if volts > HIGH * vdd:
        return 1
    return None


# Copy benches: pulse start and edge, run length and time step, in ns (every copy runs about 2.5 ns, D7)
PULSE_START, PULSE_EDGE, RUN_STOP, RUN_STEP = 0.2, 0.02, 2.5, 0.005


def pulse(idle: float, active: float, start: float, width: float, edge: float, stop: float) -> str:
    """A PULSE source that leaves idle once, for width at mid-swing; times in ns, period well past stop."""
    return f"PULSE({idle:g} {active:g} {start:g}n {edge:g}n {edge:g}n {width - edge:g}n {10 * stop:g}n)"


def copy_source(vdd: float, pulsed: bool, active_low: bool, start: float, width: float, edge: float,
                stop: float) -> str:
    """A control copy's source: its idle level, or one pulse to its active level; times in ns."""
    idle, active = (vdd, 0.0) if active_low else (0.0, vdd)
    return pulse(idle, active, start, width, edge, stop) if pulsed else f"{idle:g}"


def check_ports(netlist: Path, cell: str, ports: tuple[str, ...]) -> None:
    """The netlist must hold exactly one .subckt cell, with exactly these ports in this order."""
    # Join continuation lines first, because an extracted .subckt line may be wrapped.
    text = re.sub(r"\n\s*\+", " ", netlist.read_text(errors="replace"))
    found = re.findall(rf"^\s*\.subckt\s+{re.escape(cell)}\s([^\n]*)", text, re.I | re.M)
    if len(found) != 1:
        raise SpiceError(f"{netlist}: expected one .subckt {cell}, found {len(found)}")
    named = [word.upper() for word in found[0].split() if "=" not in word and word.lower() != "params:"]
    if tuple(named) != ports:
        raise SpiceError(f"{netlist}: {cell} has ports {' '.join(named)}, expected {' '.join(ports)}")


def subcircuit(text: str, cell: str) -> list[str]:
    """The lines inside .subckt cell, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    body = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends", joined, re.I | re.M | re.S)
    if not body:
        raise SpiceError(f"no .subckt {cell} closed by .ends")
    return body.group(0).splitlines()[1:-1]


def header_file(corner: str, folder: Path) -> Path:
    """corner_header written to folder/header.spice, the folder made first."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(f"* {corner}\n" + corner_header(corner))
    except OSError as error:
        raise SpiceError(f"cannot write a header into {folder}: {error}") from None
    return path


def end_measures(case: str, probes: dict[str, str], time: float) -> list[str]:
    """meas lines that print each node's probe at time (ns) as case_node, for end_values."""
    return [f"meas tran {case}_{node} find v({probe}) at={time:g}n" for node, probe in probes.items()]


def case_deck(title: str, header: Path, netlist: Path, cases, step: float, stop: float) -> str:
    """One deck of many cell copies: cases are (name, source and instance lines, node -> probe),
    read at the end of one transient of fixed step (ns)."""
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for _, case_lines, _ in cases:
        lines += [""] + case_lines

    # Read every node at the end of the run
    lines += ["", ".control", f"tran {step:g}n {stop:g}n 0 {step:g}n"]
    for name, _, probes in cases:
        lines += end_measures(name, probes, stop)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def end_values(text: str, cases, nodes) -> dict[str, dict[str, float]]:
    """Case -> node -> volts from the meas lines named case_node; a missing, doubled or unreadable line raises."""
    return {case: {node: printed(text, f"{case}_{node}") for node in nodes} for case in cases}


def schematic_text(cdl: str) -> str:
    """A CDL as an ngspice netlist: ngspice reaches the kit's sg13_lv_* subcircuits only through X lines."""
    return "\n".join("X" + line if line.startswith(("M", "m")) else line for line in cdl.splitlines()) + "\n"


def measure_deck(label: str, check_ports, deck, readings, figures, runner) -> dict[str, int]:
    """One command bench run: read signoff's variables, run the deck once, count its figures."""
    folder = bench_env("SIGNOFF_DIR")
    corner = bench_env("SIGNOFF_CORNER")
    header, netlist = bench_file("SIGNOFF_HEADER"), bench_file("SIGNOFF_NETLIST")
    vdd = bench_vdd()
    check_ports(netlist)

    print(f"{label} {corner}: one deck at VDD = {vdd:g} V", file=sys.stderr)
    text = runner(folder, deck(corner, header, netlist, vdd), label)
    return figures(readings(text), vdd, corner)
