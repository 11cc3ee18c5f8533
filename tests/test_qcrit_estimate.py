"""First-order estimate of the slave's critical charge"""
import functools
import math
import subprocess
import sys

import pytest

import benchkit
from dhs import spice

study = benchkit.load(benchkit.ROOT / "benches/qcrit_estimate.py", "qcrit_estimate")


@functools.cache
def kit_netlist():
    """The kit's sg13g2_dfrbp_1 as signoff extracts it, into build/extracted."""
    print("qcrit_estimate test: signoff extract sg13g2_dfrbp_1", file=sys.stderr)
    done = subprocess.run(["signoff", "extract", "signoff/dhs.toml", "sg13g2_dfrbp_1"], cwd=benchkit.ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    return benchkit.ROOT / "build/extracted/sg13g2_dfrbp_1.spice"

# C = 2 fF, swing to the trip point 0.6 V, I_r = 100 uA, tau = 50 ps
C, SWING, RESTORING, TAU = 2e-15, 0.6, 100e-6, 50e-12
# tau I_r = 5 fC and C dV = 1.2 fC, so x = Q / 5 fC solves x - 1 - ln x = 0.24. Newton from x = 1.9
# (f = 0.0181, f' = 0.474) gives 1.8617, then 1.8612, so Q = 9.306 fC. Check: t* = 50 ps ln 1.8612 = 31.06 ps,
# and (9.306 - 5 - 3.106) fC / 2 fF = 0.600 V.
HAND_CHARGE = 9.306e-15


def test_formula_at_hand_numbers():
    charge = study.critical_charge(C, RESTORING, SWING, TAU)
    assert charge == pytest.approx(HAND_CHARGE, rel=1e-4)
    assert study.swing(charge, C, RESTORING, TAU) == pytest.approx(SWING, rel=1e-9)

    # Q = 10 fC: t* = 50 ps ln 2 = 34.66 ps, (10 - 5 - 3.466) fC / 2 fF = 0.767 V
    assert study.swing(10e-15, C, RESTORING, TAU) == pytest.approx(0.7671, rel=1e-4)


def test_no_flip_until_the_pulse_beats_the_restoring_current():
    floor = TAU * RESTORING
    for charge in (floor, 0.999 * floor):
        assert study.swing(charge, C, RESTORING, TAU) == 0
        assert not study.flips(charge, C, RESTORING, SWING, TAU)
    assert 0 < study.swing(1.001 * floor, C, RESTORING, TAU) < 1e-3


def test_flips_just_past_the_critical_charge():
    charge = study.critical_charge(C, RESTORING, SWING, TAU)
    assert not study.flips(0.999 * charge, C, RESTORING, SWING, TAU)
    assert study.flips(1.001 * charge, C, RESTORING, SWING, TAU)


@pytest.mark.parametrize("values", [(0, RESTORING, SWING), (C, -RESTORING, SWING), (C, RESTORING, math.nan)])
def test_formula_refuses_inputs_that_are_not_positive(values):
    with pytest.raises(ValueError):
        study.critical_charge(*values, TAU)


def test_mean_over_part_of_a_curve():
    points = [(0.0, 1.0), (1.0, 3.0), (2.0, 3.0)]
    assert study.mean(points, 0.0, 0.5) == pytest.approx(1.5)
    assert study.mean(points, 0.5, 1.5) == pytest.approx(2.75)


def test_wiring_of_net2():
    # Cw17, 24, 34, 45, 59, 70, 72, 75, 76 and 77: 0.12081 + 0.1051 + 0.13401 + 0.24978 + 0.03012 + 0.00188
    # + 0.008 + 0.0046 + 0.00242 + 0.29858 = 0.9553 fF
    assert study.wiring(kit_netlist().read_text(), "sg13g2_dfrbp_1", "net2") == pytest.approx(0.9553e-15, rel=1e-6)


def test_reads_values_with_scale_letters():
    assert study.number("2.5f") == pytest.approx(2.5e-15)
    assert study.number("6.06e-18") == pytest.approx(6.06e-18)
    for word in ("6.06e-1x", "-1e-18", "0"):
        with pytest.raises(spice.SpiceError):
            study.number(word)


def broken(tmp_path, old, new):
    text = kit_netlist().read_text()
    assert old in text
    path = tmp_path / "broken.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("2.9858e-16", "2.98x58e-16", "cannot read"),
    ("Cw77 net2 net5", "Cw77 net2", "expected 'Cw<n>"),
    (".ends sg13g2_dfrbp_1", "", "no .subckt"),
    (" net2 ", " net22 ", "no net net2"),
])
def test_garbled_netlist_raises(tmp_path, old, new, message):
    with pytest.raises(spice.SpiceError, match=message):
        study.measure("tt", tmp_path / "run", broken(tmp_path, old, new))


def test_netlist_without_wiring_raises(tmp_path):
    path = tmp_path / "devices.spice"
    path.write_text("".join(line + "\n" for line in kit_netlist().read_text().splitlines() if not line.startswith("Cw")))
    with pytest.raises(spice.SpiceError, match="no wiring capacitor"):
        study.measure("tt", tmp_path / "run", path)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        study.measure("tt", tmp_path / "run", tmp_path / "none.spice")


def test_device_ngspice_refuses_raises(tmp_path):
    print("qcrit_estimate test: a device of an unknown model", file=sys.stderr)
    path = broken(tmp_path, "X3 net2 net5 net11 VSS sg13_lv_nmos", "X3 net2 net5 net11 VSS sg13_lv_nmoz")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        study.measure("tt", tmp_path / "run", path)


def output(source=75e-6, trip=0.58, capacitance=2.8e-15, drop=None):
    lines = [f"source = {source:e}", f"trip                =  {trip:e}"]
    lines += [f"cap{k} = {capacitance:e}" for k in range(study.BIASES + 1) if k != drop]
    return "\n".join(lines) + "\n"


def test_reads_the_inputs():
    inputs = study.read(output(), "tt", 1.2, 0.95e-15)
    assert (inputs.held, inputs.trip, inputs.restoring) == (0, 0.58, 75e-6)
    assert inputs.capacitance == pytest.approx(2.8e-15) and inputs.threshold == pytest.approx(0.58)


@pytest.mark.parametrize("text, message", [
    (output(source=-75e-6), "not pulled back"),
    (output(trip=1.2), "outside the supply"),
    (output(trip=0.0), "outside the supply"),
    (output(capacitance=0.9e-15), "no more than its wiring"),
    (output(drop=3), "cap3"),
    ("", "source"),
])
def test_bad_output_raises(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        study.read(text, "tt", 1.2, 0.95e-15)


def test_estimate_within_a_factor_of_the_bisection_at_tt(tmp_path):
    print("qcrit_estimate test: inputs and bisection of net2 at tt", file=sys.stderr)
    inputs = study.measure("tt", tmp_path, kit_netlist())
    low, high = study.bisected("tt", tmp_path, kit_netlist())
    charge = inputs.estimate
    print(f"qcrit_estimate test: C = {inputs.capacitance * 1e15:.3f} fF, trip {inputs.trip:.3f} V, "
          f"I_r = {inputs.restoring * 1e6:.1f} uA, estimate {charge * 1e15:.2f} fC, "
          f"bisected {low * 1e15:.2f} to {high * 1e15:.2f} fC", file=sys.stderr)
    assert 0.67 <= charge / high and charge / low <= 1.5
