"""Tests of benches/clock_driver_study.py and dhs/waves.py on synthetic waveforms"""
import pytest

import benchkit
from dhs import spice
from dhs import waves as wrdata

study = benchkit.load(benchkit.ROOT / "benches/clock_driver_study.py", "clock_driver_study")
VDD = 1.2


def ramp(times, middle, rise, width=60e-12):
    """A full-swing edge whose 50 % crossing is at middle."""
    values = []
    for t in times:
        share = min(max((t - middle) / width + 0.5, 0.0), 1.0)
        values.append(VDD * (share if rise else 1 - share))
    return values


def wave_file(path, columns):
    names = list(columns)
    rows = [" ".join(["time"] + names[1:])]
    for index in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][index]:.9e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
    return path


class Fake:
    def __init__(self, columns):
        self.time = columns["time"]
        self.columns = columns

    def __getitem__(self, name):
        return self.columns[name]


# Crossings

def test_reads_a_known_gap_with_its_sign(tmp_path):
    times = [i * 2e-12 for i in range(500)]
    columns = {"time": times, "v(ck0)": ramp(times, 412.3e-12, True), "v(ck0_n)": ramp(times, 399.1e-12, False)}
    waves = wrdata.Waves(wave_file(tmp_path / "w.txt", columns), ["v(ck0)", "v(ck0_n)"])
    phase = wrdata.first_crossing(waves.time, waves["v(ck0)"], VDD / 2, True, 0, 1e-9, "CK0")
    complement = wrdata.first_crossing(waves.time, waves["v(ck0_n)"], VDD / 2, False, 0, 1e-9, "CK0_N")
    assert phase - complement == pytest.approx(13.2e-12, abs=1e-12)
    assert complement - phase == pytest.approx(-13.2e-12, abs=1e-12)


def test_edge_gap_is_the_complement_less_the_phase():
    late = study.Edge(clock=0.0, phase=10e-12, complement=34e-12, open=0.0, close=0.0, join=(0.0, 0.0))
    early = study.Edge(clock=0.0, phase=34e-12, complement=10e-12, open=0.0, close=0.0, join=(0.0, 0.0))
    assert late.gap == pytest.approx(24e-12)
    assert early.gap == pytest.approx(-24e-12)


def test_finds_only_the_asked_direction():
    times = [i * 1e-12 for i in range(1000)]
    values = [a + b - VDD for a, b in zip(ramp(times, 200e-12, True), ramp(times, 700e-12, False))]
    assert wrdata.crossings(times, values, VDD / 2, True) == [pytest.approx(200e-12)]
    assert wrdata.crossings(times, values, VDD / 2, False) == [pytest.approx(700e-12)]
    assert len(wrdata.crossings(times, values, VDD / 2)) == 2


def test_worst_gap_is_the_same_in_either_order():
    assert study.worst([3e-12, -7e-12, 5e-12]) == study.worst([5e-12, -7e-12, 3e-12]) == -7e-12
    assert study.worst([-4e-12, 4e-12]) == study.worst([4e-12, -4e-12]) == 4e-12


def test_no_crossing_is_an_error_not_zero():
    times = [i * 1e-12 for i in range(100)]
    with pytest.raises(spice.SpiceError, match="no rising crossing"):
        wrdata.first_crossing(times, [0.1] * 100, VDD / 2, True, 0, 1e-9, "CK0")
    with pytest.raises(spice.SpiceError):
        study.worst([])


# Waveform files

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        wrdata.Waves(tmp_path / "none.txt", ["v(ck0)"])


@pytest.mark.parametrize("text", [
    "",
    "0 1.2\n1e-12 1.2\n",
    "time v(ck0)\n0 1.2\n1e-12\n",
    "time v(ck0)\n0 1.2\n1e-12 x\n",
    "time v(ck0)\n0 1.2\n1e-12 nan\n",
    "time v(ck0)\n0 1.2\n",
    "time v(ck0)\n0 1.2\n0 1.1\n",
    "time v(ck1)\n0 1.2\n1e-12 1.2\n",
])
def test_garbled_wave_file_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        wrdata.Waves(path, ["v(ck0)"])


# Q checks

def ideal_run(plan, cross=0.6, delay=0.7):
    """Waveforms of flops that take D at the CK crossing and show it on Q after a delay (ns)."""
    step = 0.01
    times = [i * step for i in range(int(study.STOP / step) + 1)]
    columns = {"time": [t * 1e-9 for t in times]}
    for flop in range(study.FLOPS):
        changes = sorted((c.moment, c.after) for c in plan if c.flop == flop)

        def d_at(moment):
            return ([0] + [after for when, after in changes if when <= moment])[-1]

        edges = [(study.rising(n) + cross, d_at(study.rising(n) + cross)) for n in range(study.CYCLES)]
        columns[f"v(q{flop})"] = [VDD * ([0] + [value for when, value in edges if when + delay <= t])[-1]
                                  for t in times]
    return columns


WINDOWS = {"rise_open": 0.3, "rise_cross": 0.6, "rise_close": 0.4, "fall_open": 0.24, "fall_close": 0.46}


def test_ideal_flops_neither_race_nor_miss():
    plan = study.race_plan(WINDOWS)
    judged = study.judge_races(Fake(ideal_run(plan)), VDD, plan)
    assert judged["races"] == [] and judged["misses"] == []
    outcomes = {outcome for _, outcome in judged["outcomes"]}
    assert outcomes == {"old", "new"}
    assert len({c.moment - study.rising(c.cycle) for c, _ in judged["outcomes"]}) == len(judged["outcomes"])


def test_q_that_changes_early_is_a_race():
    plan = study.race_plan(WINDOWS)
    columns = ideal_run(plan)
    change = next(c for c in plan if c.flop == 3 and c.cycle == 0 and not c.rise)
    q = columns["v(q3)"]
    for index, t in enumerate(columns["time"]):
        if study.falling(0) * 1e-9 + 0.5e-9 < t < study.rising(1) * 1e-9:
            q[index] = VDD * change.after
    judged = study.judge_races(Fake(columns), VDD, plan)
    assert [(c.flop, c.cycle, c.rise) for c, _ in judged["races"]] == [(3, 0, False)]


def test_new_value_after_the_crossing_is_a_race():
    plan = study.race_plan(WINDOWS)
    judged = study.judge_races(Fake(ideal_run(plan, cross=0.61)), VDD, plan)
    assert judged["races"] and all(c.rise and c.offset >= 0 and outcome == "new" for c, outcome in judged["races"])


def test_counts_lost_writes():
    times = [i * 1e-11 for i in range(int(study.STOP * 100) + 1)]
    columns = {"time": times}
    for flop, pattern in enumerate(study.WRITES):
        columns[f"v(q{flop})"] = [VDD * int(([0] + [bit for n, bit in enumerate(pattern)
                                                    if study.rising(n) + 0.7 <= t * 1e9])[-1]) for t in times]
    assert study.missed_writes(Fake(columns), VDD) == []
    columns["v(q5)"] = [0.0] * len(times)
    assert len(study.missed_writes(Fake(columns), VDD)) == study.WRITES[5].count("1")


# Netlist

def test_splits_copy_one_and_removes_the_switches():
    text = study.driver_text(study.CDL.read_text(), False)
    assert ".SUBCKT dhs_clkdrv_sp CLK CLK1 EN0" in text
    assert "XMG1N G1 CLK1 VSS VSS" in text and "XMG1P G1 CLK1 VDD VDD" in text
    assert "XMG0N G0 CLK VSS VSS" in text
    assert "XMSW" not in text
    assert text.count("XMSW") == 0 and study.driver_text(study.CDL.read_text(), True).count("XMSW") == 4


def test_refuses_a_driver_without_its_switches():
    cdl = "\n".join(line for line in study.CDL.read_text().splitlines() if not line.startswith("MSWP1"))
    with pytest.raises(spice.SpiceError, match="switch devices"):
        study.driver_text(cdl, True)


# Decks

def test_every_data_edge_is_a_ramp():
    plan = study.race_plan(WINDOWS)
    for source in study.race_data(VDD, plan) + study.write_data(VDD):
        times = [float(word[:-1]) for word in source[4:-1].split()[::2]]
        assert all(b > a for a, b in zip(times, times[1:]))
        assert min(b - a for a, b in zip(times, times[1:])) == pytest.approx(study.EDGE, abs=1e-4)


def test_failed_deck_is_named_and_never_a_figure(monkeypatch):
    def fail(*_):
        raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(study, "simulate", fail)
    variant = study.Variant("ff", True, 0)
    assert study.write_run(variant) == (variant, None, "doAnalyses: TRAN:  Timestep too small")
    assert study.race_run((variant, WINDOWS))[1] is None

    rows = study.figure_rows(None, None)
    assert rows and all(value == study.MISSING for _, value in rows)
    text = "\n".join(study.failure_lines({"ff_rec_p0_race": "Timestep too small"}))
    assert "`ff_rec_p0_race` | Timestep too small" in text


def test_timestep_too_small_runs_once_more_at_another_step(monkeypatch, tmp_path):
    steps = []

    def run(folder, deck, name):
        steps.append(deck)
        if len(steps) == 1:
            raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small")

    monkeypatch.setattr(study, "_folder", tmp_path)
    monkeypatch.setattr(study.spice, "run", run)
    monkeypatch.setattr(study, "Waves", lambda path, names: "waves")
    assert study.simulate(study.Variant("ff", True, 0), "race", ["0"] * study.FLOPS) == ("waves", study.RETRY_STEP)
    assert f"tran {study.RETRY_STEP:g}n" in steps[1]
