"""Helpers for the bench tests"""
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

from dhs import spice

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    """A bench module from its file; its dataclasses look the module up in sys.modules."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def schematic(cdl, path):
    """A cell's CDL as an ngspice netlist at path."""
    path.write_text(f"* {cdl.stem} schematic, converted from {cdl.name} by tests/benchkit.py\n"
                    + spice.schematic_text(cdl.read_text()))
    return path


def with_ports(netlist, ports, new_ports, path):
    """netlist's text at path, its .subckt line naming new_ports in place of ports."""
    text = netlist.read_text()
    assert ports in text
    path.write_text(text.replace(ports, new_ports))
    return path


def devices(text):
    """Device name -> (nodes and model, length) of every X line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            length = next(w for w in words if w.lower().startswith("l="))
            found[words[0].upper()] = (tuple(w.upper() for w in words[1:6]), length)
    return found


# Variables of signoff's that a bench must refuse when missing or garbled, and the word its error names
MISSING_INPUTS = [
    ({"SIGNOFF_NETLIST": "no_such.spice"}, "no_such.spice"),
    ({"SIGNOFF_HEADER": "no_such.spice"}, "no_such.spice"),
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "1.2V"}, "SIGNOFF_VDD"),
]


def signoff_env(tmp_path, netlist, corner="tt"):
    """The variables signoff sets: a header from our corner table stands in for the tool's."""
    vdd, temp = spice.CORNERS[corner]
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner}\n" + spice.corner_header(corner))
    (tmp_path / "run").mkdir(exist_ok=True)
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp)}


def run_bench(bench, tmp_path, netlist, corner="tt", args=(), **changes):
    """Run the bench file as signoff runs a command bench, with args after it on its command line;
    a change of None drops that variable."""
    env = dict(os.environ, **signoff_env(tmp_path, netlist, corner))
    for name, value in changes.items():
        if value is None:
            env.pop(name)
        else:
            env[name] = value
    print(f"{Path(bench).stem} on {Path(netlist).name} at {corner}", file=sys.stderr)
    return subprocess.run([sys.executable, str(bench), *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def refused(done, message):
    """A bench run that must fail: exit 1, no figure printed, message on stderr."""
    assert done.returncode == 1, done.stdout
    assert done.stdout == ""
    assert message in done.stderr, done.stderr


def numbers(done):
    """Figure -> value as a float, for benches that print decimals."""
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def figures(done):
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    return {name: int(value) for name, value in pairs}


def output(values):
    """ngspice's meas lines for case -> node -> volts."""
    return "".join(f"{case}_{node}            =  {volts:.6e}\n"
                   for case, nodes in values.items() for node, volts in nodes.items())


def replace(text, name, value):
    """text with the value printed under name replaced; the name must be there."""
    changed, count = re.subn(rf"^({name}\s*=\s*)\S+$", rf"\g<1>{value}", text, flags=re.M)
    assert count == 1, name
    return changed
