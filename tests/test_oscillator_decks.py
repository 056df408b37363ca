import math
import subprocess
import sys

import pytest

from decks import ROOT, run_deck

HZ_PER_VOLT = 4e8                   # stand-in frequency against v(ICTRL)
ICTRL_OHMS = 10e3
SUPPLY_OHMS = 14e3
TAU = 100e-9                        # stand-in amplitude rise after the enable edge


# cuarel_taco as two sines in quadrature whose frequency follows ICTRL; with grow, the
# amplitude rises from zero at the enable edge with time constant TAU. OUTQ takes OUTI's
# amplitude unless it is given its own.
def standin(amplitude="0.1", lag="pi/2", quadrature=None):
    quadrature = amplitude if quadrature is None else quadrature
    return "\n".join([
        f".include {ROOT / 'benches' / 'taco_range.sp'}",
        ".subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ",
        f"RI ICTRL VSS {ICTRL_OHMS:g}",
        f"RS VDD VSS {SUPPLY_OHMS:g}",
        f"BI OUTI VSS V = 0.81 + ({amplitude})*sin(2*pi*{HZ_PER_VOLT:g}*v(ICTRL)*time)",
        f"BQ OUTQ VSS V = 0.81 + ({quadrature})*sin(2*pi*{HZ_PER_VOLT:g}*v(ICTRL)*time - {lag})",
        ".ends", ""])


def growing():
    enable = "startup_enable"
    return f"0.1*(time > {enable} ? 1 - exp(-(time - {enable})/{TAU:g}) : 0)"


# The post script reads the deck's output from run.log, where signoff puts it.
def post(module, folder, run):
    (folder / "run.log").write_text(run.stdout)
    return subprocess.run([sys.executable, "-m", f"analysis.{module}", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def ictrl(point):
    low, high = 24e-6 / 4, 240e-6 / 4
    return low * (high / low) ** (point / 4)


# TUNING
def test_tuning_deck_points(tmp_path):
    run = run_deck(ROOT / "benches" / "tuning.sp", tmp_path, standin())
    assert run.returncode == 0, run.stderr[-2000:]
    result = post("tuning", tmp_path, run)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    points = [float(value) for name, value in lines if name == "point_f_mhz"]
    expected = [HZ_PER_VOLT * ictrl(point) * ICTRL_OHMS / 1e6 for point in range(5)]
    assert points == pytest.approx(expected, rel=2e-3)
    amplitudes = [float(value) for name, value in lines if name == "amp_mvpp"]
    assert amplitudes == pytest.approx([200.0] * 10, rel=5e-3)
    phases = [float(value) for name, value in lines if name == "phase_err_deg"]
    assert max(phases) < 0.5
    found = dict(lines)
    # supply: the stand-in's resistor and ICTRL itself at the top point
    assert float(found["idd_top_ma"]) == pytest.approx((1.4 / SUPPLY_OHMS + ictrl(4)) * 1e3, rel=1e-3)
    assert float(found["dead_points"]) == 0


def test_tuning_deck_swapped_outputs(tmp_path):
    run = run_deck(ROOT / "benches" / "tuning.sp", tmp_path, standin(lag="-pi/2"))
    assert run.returncode == 0, run.stderr[-2000:]
    lines = [line.split(" = ") for line in post("tuning", tmp_path, run).stdout.splitlines()]
    phases = [float(value) for name, value in lines if name == "phase_err_deg"]
    assert phases == pytest.approx([180.0] * 5, abs=0.5)


# OUTI as a capacitor of the kick's size, discharged to VCM slowly: every point restarts from
# the .ic at VCM, and the kick lifts OUTI by that point's kick, not by the points' sum.
def test_tuning_deck_kick(tmp_path):
    standin = "\n".join([
        f".include {ROOT / 'benches' / 'taco_range.sp'}",
        ".subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ",
        "CI OUTI VSS {tuning_kick_c-cload}",
        "RI OUTI MID 1g",
        "VM MID VSS 0.81",
        "RQ OUTQ MID 1k",
        "RC ICTRL VSS 10k",
        ".ends", ""])
    run = run_deck(ROOT / "benches" / "tuning.sp", tmp_path, standin)
    assert run.returncode == 0, run.stderr[-2000:]
    kicks = [0.116, 0.117, 0.125, 0.142, 0.154]
    for point, kick in enumerate(kicks, 1):
        rows = [line.split() for line in (tmp_path / f"tuning_{point}.dat").read_text().splitlines()[1:]]
        start = [float(row[1]) for row in rows if float(row[0]) == 0.0]
        after = [float(row[1]) for row in rows if 100e-12 <= float(row[0]) <= 300e-12]
        assert start and start[0] == pytest.approx(0.81, abs=1e-3)
        assert after and after[0] - 0.81 == pytest.approx(kick, rel=0.01)


def test_tuning_deck_dead(tmp_path):
    run = run_deck(ROOT / "benches" / "tuning.sp", tmp_path, standin(amplitude="0"))
    assert run.returncode == 0, run.stderr[-2000:]
    found = dict(line.split(" = ") for line in post("tuning", tmp_path, run).stdout.splitlines())
    assert float(found["dead_points"]) == 5
    assert float(found["f_high_mhz"]) == 0


# START-UP
def test_startup_deck_settling(tmp_path):
    run = run_deck(ROOT / "benches" / "startup.sp", tmp_path, standin(amplitude=growing()))
    assert run.returncode == 0, run.stderr[-2000:]
    result = post("startup", tmp_path, run)
    assert result.returncode == 0, result.stderr
    settles = [float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines()) if name == "settle_us"]
    # Within 10% of the final amplitude once exp(-t/TAU) < 0.1, to within one cycle.
    hand = TAU * math.log(10) * 1e6
    cycle = [1 / (HZ_PER_VOLT * ictrl(point) * ICTRL_OHMS) * 1e6 for point in (0, 4)]
    assert len(settles) == 2
    for settle, period in zip(settles, cycle):
        assert hand - period <= settle <= hand + period


def test_startup_deck_never_starts(tmp_path):
    run = run_deck(ROOT / "benches" / "startup.sp", tmp_path, standin(amplitude="0"))
    assert run.returncode == 0, run.stderr[-2000:]
    # signoff voids a run whose log holds an error, so a flat output must not divide by zero
    assert "Error" not in run.stdout + run.stderr
    result = post("startup", tmp_path, run)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


# Start-up hold: the deck's window is 10 periods expected at ss (20 and 140 MHz), and a setting
# ends once the swing of the last three windows has held within 0.5 %. The stand-in runs at 24
# and 240 MHz, so a window holds 12 and 17 of its cycles.
HOLD = 0.005
HOLD_WINDOWS = 3
ENABLE = 5e-9
SETTLE_LIMIT = 1e-6
EXPECTED = (20e6, 140e6)


def window(expected):
    return 10 / expected


# From the enable edge the amplitude moves by the factor (1 + rate) each window of the
# setting's own length, so the largest and least of three windows differ by about 2 x rate.
def drifting(rate):
    length = f"(v(ICTRL) < 0.3 ? {window(EXPECTED[0]):g} : {window(EXPECTED[1]):g})"
    return f"0.1*(time > {ENABLE:g} ? (1 + {rate:g})**((time - {ENABLE:g})/{length}) : 1)"


def ends(run):
    return [float(line.split(" = ")[1]) * 1e-6 for line in run.stdout.splitlines()
            if line.startswith("startup_end_us = ")]


def whole(expected):
    return ENABLE + SETTLE_LIMIT + 22 / expected


def first_check(expected):
    return ENABLE + HOLD_WINDOWS * window(expected)


def hold_run(tmp_path, amplitude, quadrature=None):
    run = run_deck(ROOT / "benches" / "startup.sp", tmp_path, standin(amplitude, quadrature=quadrature))
    assert run.returncode == 0, run.stderr[-2000:]
    found = ends(run)
    assert len(found) == 2
    for index, end in enumerate(found, 1):
        last = (tmp_path / f"startup_{index}.dat").read_text().splitlines()[-1]
        assert float(last.split()[0]) == pytest.approx(end, rel=1e-4)
    return found


# A steady swing holds at the first check, three windows after the enable edge.
def test_startup_deck_steady_ends_at_first_check(tmp_path):
    for end, expected in zip(hold_run(tmp_path, "0.1"), EXPECTED):
        assert end == pytest.approx(first_check(expected), abs=1 / expected / 50)


# The check slides every two expected periods. A window's swing is its largest, so a swing
# that steps down 12 expected periods after the enable edge holds once all three windows lie
# after the step, and one that steps up once the step lies in the first window; each at the
# first check after that (give or take a cycle for a peak to fall in the window), or at the
# whole length.
@pytest.mark.parametrize("before, after, windows", [(0.1, 0.05, HOLD_WINDOWS), (0.05, 0.1, HOLD_WINDOWS - 1)])
def test_startup_deck_hold_slides(tmp_path, before, after, windows):
    jumps = [ENABLE + 12 / expected for expected in EXPECTED]
    at = f"(v(ICTRL) < 0.3 ? {jumps[0]:g} : {jumps[1]:g})"
    for end, expected, jump in zip(hold_run(tmp_path, f"(time < {at} ? {before} : {after})"), EXPECTED, jumps):
        earliest = max(jump + windows * window(expected), first_check(expected))
        if earliest < whole(expected) - 1 / expected / 50:
            assert earliest <= end <= earliest + 3 / expected
        else:
            assert end == pytest.approx(whole(expected), rel=1e-3)


# Just inside and just past the 0.5 % (0.9 and 1.1 times a drift of half of it a window),
# falling and rising
@pytest.mark.parametrize("rate", [-0.45 * HOLD, 0.45 * HOLD])
def test_startup_deck_hold_just_inside(tmp_path, rate):
    for end, expected in zip(hold_run(tmp_path, drifting(rate)), EXPECTED):
        assert end == pytest.approx(first_check(expected), abs=1 / expected / 50)


@pytest.mark.parametrize("rate", [-0.55 * HOLD, 0.55 * HOLD])
def test_startup_deck_hold_just_past(tmp_path, rate):
    for end, expected in zip(hold_run(tmp_path, drifting(rate)), EXPECTED):
        assert end == pytest.approx(whole(expected), rel=1e-3)


# The slow drift of the cold ss crossing, 1.3 % a window, never reads as held.
def test_startup_deck_slow_drift_runs_whole(tmp_path):
    for end, expected in zip(hold_run(tmp_path, drifting(-0.013)), EXPECTED):
        assert end == pytest.approx(whole(expected), rel=1e-3)


# Either output drifting alone keeps the setting running.
@pytest.mark.parametrize("drifts", ["outi", "outq"])
def test_startup_deck_hold_needs_both_outputs(tmp_path, drifts):
    steady, moving = "0.1", drifting(-0.55 * HOLD)
    amplitudes = (moving, steady) if drifts == "outi" else (steady, moving)
    for end, expected in zip(hold_run(tmp_path, *amplitudes), EXPECTED):
        assert end == pytest.approx(whole(expected), rel=1e-3)


# ngspice's delete all drops the save list with the stops, and a transient with no save list
# keeps every node of the view (1.5 GB in place of 0.7 GB a run, which took run C10's OTA bench
# at ff out for memory): each transient must follow a save.
def test_startup_deck_saves_after_delete():
    saved = False
    transients = 0
    for line in (ROOT / "benches" / "startup.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == ["delete", "all"]:
            saved = False
        elif words[:1] == ["save"]:
            saved = True
        elif words[:1] == ["tran"]:
            assert saved, "a transient with no save list after delete all"
            transients += 1
    assert transients == 1


# tuning_first and tuning_last run one point alone: the top point, written as the run's only one
def test_tuning_deck_one_point(tmp_path):
    run = run_deck(ROOT / "benches" / "tuning.sp", tmp_path,
                   standin() + ".param tuning_first=5 tuning_last=5\n")
    assert run.returncode == 0, run.stderr[-2000:]
    assert not (tmp_path / "tuning_2.dat").exists()
    result = post("tuning", tmp_path, run)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in result.stdout.splitlines())}
    expected = HZ_PER_VOLT * ictrl(4) * ICTRL_OHMS / 1e6
    assert found["f_low_mhz"] == pytest.approx(expected, rel=2e-3)
    assert found["f_high_mhz"] == pytest.approx(expected, rel=2e-3)
    assert found["dead_points"] == 0


# startup_first and startup_last run ICTRL_min alone: it settles within a cycle of the lowest
# frequency, and only one setting is written
def test_startup_deck_one_setting(tmp_path):
    run = run_deck(ROOT / "benches" / "startup.sp", tmp_path,
                   standin(amplitude=growing()) + ".param startup_first=1 startup_last=1\n")
    assert run.returncode == 0, run.stderr[-2000:]
    assert not (tmp_path / "startup_2.dat").exists()
    result = post("startup", tmp_path, run)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in result.stdout.splitlines())}
    period = 1 / (HZ_PER_VOLT * ictrl(0) * ICTRL_OHMS) * 1e6
    assert abs(found["settle_us"] - TAU * math.log(10) * 1e6) <= period


# QUAD
def test_quad_deck_settings(tmp_path):
    run = run_deck(ROOT / "benches" / "quad.sp", tmp_path, standin(lag="pi/2 + 0.05"))
    assert run.returncode == 0, run.stderr[-2000:]
    result = post("quad", tmp_path, run)
    assert result.returncode == 0, result.stderr
    errors = [float(value) for name, value in
              (line.split(" = ") for line in result.stdout.splitlines()) if name == "phase_err_deg"]
    assert errors == pytest.approx([math.degrees(0.05)] * 2, abs=0.05)
    # ICTRL_min and then ICTRL_max, each for quad_cycles of the period expected at ss
    for setting, (point, expected) in enumerate(((0, 20e6), (4, 140e6)), 1):
        rows = (tmp_path / f"quad_{setting}.dat").read_text().splitlines()[1:]
        assert float(rows[-1].split()[0]) == pytest.approx(20 / expected, rel=1e-3)


def test_quad_deck_kick(tmp_path):
    standin = "\n".join([
        f".include {ROOT / 'benches' / 'taco_range.sp'}",
        ".subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ",
        "CI OUTI VSS {tuning_kick_c-cload}",
        "RI OUTI MID 1g",
        "VM MID VSS 0.81",
        "RQ OUTQ MID 1k",
        "RC ICTRL VSS 10k",
        ".ends", ""])
    run = run_deck(ROOT / "benches" / "quad.sp", tmp_path, standin)
    assert run.returncode == 0, run.stderr[-2000:]
    for setting, kick in ((1, 0.116), (2, 0.154)):
        rows = [line.split() for line in (tmp_path / f"quad_{setting}.dat").read_text().splitlines()[1:]]
        start = [float(row[1]) for row in rows if float(row[0]) == 0.0]
        after = [float(row[1]) for row in rows if 100e-12 <= float(row[0]) <= 300e-12]
        assert start and start[0] == pytest.approx(0.81, abs=1e-3)
        assert after and after[0] - 0.81 == pytest.approx(kick, rel=0.01)
