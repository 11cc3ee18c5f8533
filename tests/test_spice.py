"""ngspice set-up tests"""
import re

import pytest

from dhs import spice

ONE_NMOS = """* one sg13_lv_nmos, on and off
{header}
Vd d 0 1.2
Vg g 0 1.2
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
print -i(vd)
alter vg 0
op
print -i(vd)
.endc
.end
"""


def drain_currents(text):
    return [float(v) for v in re.findall(r"^-i\(vd\)\s*=\s*(\S+)\s*$", text, re.M)]


@pytest.mark.parametrize("pdk", ["sky130A", None])
def test_one_nmos_runs_whatever_pdk_says(tmp_path, monkeypatch, pdk):
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("HOME", str(tmp_path))  # CI's HOME holds no .spiceinit
    text = spice.run(tmp_path / "run", ONE_NMOS.format(header=spice.corner_header("tt")))
    on, off = drain_currents(text)
    # Rough bound, W = 1 um, Vgs = Vds = 1.2 V: velocity saturation gives at most
    # W * Cox * vsat * (Vgs - Vt) = 1 um * 15.4 fF/um2 (toxo 2.24 nm) * 1e5 m/s * 0.8 V = 1.2 mA;
    # mobility loss and source resistance take that to a few tenths. Off, it is subthreshold: well under 1 nA.
    assert 0.1e-3 < on < 1.2e-3
    assert 0 < off < 1e-9


def test_spiceinit_spells_the_kit_in_full(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    text = spice.spiceinit_text()
    root = spice.kit_root()
    for name in spice.OSDI:
        assert f"osdi '{root}/libs.tech/ngspice/osdi/{name}'" in text
    assert "set num_threads=1" in text
    assert "sky130A" not in text and "$PDK" not in text


def test_corner_headers():
    lib = spice.kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    assert spice.corner_header("tt") == f".lib {lib} mos_tt\n.temp 25\n.param vdd=1.20\n"
    assert spice.corner_header("ss") == f".lib {lib} mos_ss\n.temp 125\n.param vdd=1.08\n"
    assert spice.corner_header("ff") == f".lib {lib} mos_ff\n.temp -40\n.param vdd=1.32\n"
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.corner_header("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.spiceinit_text()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ihp-sg13g2"):
        spice.spiceinit_text()


def test_missing_osdi_file_fails(tmp_path, monkeypatch):
    osdi = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in spice.OSDI[:-1]:
        (osdi / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="mosvar.osdi"):
        spice.spiceinit_text()


def test_ngspice_error_fails(tmp_path):
    deck = "* unknown cell\nV1 a 0 1\nX1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run(tmp_path / "run", deck)


def test_error_line_with_exit_0_fails(tmp_path):
    deck = "* error printed, exit 0\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho Error: made up\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="made up"):
        spice.run(tmp_path / "run", deck)


def test_unwritable_folder_fails(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(spice.SpiceError, match="cannot write run folder"):
        spice.run(tmp_path / "file" / "run", "* nothing\n.end\n")


def test_corners_come_from_the_locked_limits():
    assert spice.CORNERS == {"tt": (1.2, 25.0), "ss": (1.08, 125.0), "ff": (1.32, -40.0)}


CORNER = '[[corner]]\nname = "{n}"\nprocess = "{n}"\nvdd = {v}\ntemp = {t}\n'


@pytest.mark.parametrize("order", [0, 1])
def test_corner_named_twice_must_agree(tmp_path, order):
    a, b = tmp_path / "a.limits.toml", tmp_path / "b.limits.toml"
    a.write_text(CORNER.format(n="tt", v=1.2, t=25))
    b.write_text(CORNER.format(n="tt", v=1.25, t=25))
    with pytest.raises(spice.SpiceError, match="differs"):
        spice.read_corners([a, b][::1 - 2 * order])


@pytest.mark.parametrize("text", ['[[corner]]\nname = "tt"\n', "[[corner\n", ""])
def test_garbled_or_empty_limits_fail(tmp_path, text):
    path = tmp_path / "x.limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_corners([path])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no_such"):
        spice.read_corners([tmp_path / "no_such.limits.toml"])


def test_header_file_holds_the_corner(tmp_path):
    path = spice.header_file("ss", tmp_path / "run")
    assert path.read_text() == "* ss\n" + spice.corner_header("ss")
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.header_file("nokit", tmp_path / "other")


@pytest.mark.parametrize("text", [".subckt other A B\nR1 A B 1k\n.ends\n", ".subckt cell A B\nR1 A B 1k\n"])
def test_subcircuit_needs_the_cell_closed(text):
    with pytest.raises(spice.SpiceError, match="no .subckt cell"):
        spice.subcircuit(text, "cell")
    body = spice.subcircuit(".subckt cell A\n+ B\nR1 A\n+ B 1k\n.ends cell\n", "cell")
    assert [line.split() for line in body] == [["R1", "A", "B", "1k"]]
