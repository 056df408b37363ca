import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

STEPS = np.array([100e-12, 70e-12, 40e-12, 90e-12])    # uneven, as ngspice's own
CM = 0.8
CYCLES = 40
LAG = 94.0
IDD = 1e-3
RAMP = 0.5e-3           # rise of the supply current over the record
ICTRL = 50e-6


# SYNTHETIC RUNS
def grid(stop):
    steps = np.resize(STEPS, int(stop / STEPS.mean()) + len(STEPS))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def sine(time, frequency, mvpp, lag=0.0):
    """mvpp is a number or a function of time."""
    amplitude = mvpp(time) if callable(mvpp) else mvpp
    return CM + amplitude / 2e3 * np.sin(2 * np.pi * frequency * time - np.radians(lag))


def step(before, after, at):
    return lambda time: np.where(time < at, before, after)


def point(frequency=80e6, mvpp=(200.0, 200.0), lag=LAG, swap=False, flat=False):
    """Rising crossings of v(outi) fall on whole cycles, so window B is cycles 30 to 40."""
    stop = (CYCLES + 0.3) / frequency
    time = grid(stop)
    outi = sine(time, frequency, mvpp[0])
    outq = sine(time, frequency, mvpp[1], lag)
    if swap:
        outi, outq = outq, outi
    if flat:
        outi = outq = np.full_like(time, CM)
    return {"time": time, "v(outi)": outi, "v(outq)": outq,
            "i(vdd)": -(IDD + RAMP * time / stop), "i(vic)": np.full_like(time, ICTRL)}


def write(path, columns):
    table = np.column_stack(list(columns.values()))
    np.savetxt(path, table, fmt="% .8e", header=" ".join(columns), comments=" ")
    return path


def records(folder, prefix, runs, log):
    for index, columns in enumerate(runs, 1):
        write(folder / f"{prefix}_{index}.dat", columns)
    (folder / "run.log").write_text(log)
    return folder


def run_folder(folder, points, log=None):
    if log is None:
        log = f"Circuit: * tuning\ntuning_points = {len(points)}\n"
    return records(folder, "tuning", points, log)


def run(folder, module="analysis.tuning"):
    return subprocess.run([sys.executable, "-m", module, "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def printed(done):
    assert done.returncode == 0, done.stderr
    lines = re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)
    return [(name, float(value)) for name, value in lines]


def values(lines, name):
    return [value for found, value in lines if found == name]


def single(lines, name):
    found = values(lines, name)
    assert len(found) == 1
    return found[0]


# ONE CLEAN POINT
@pytest.mark.parametrize("lag, swap, error", [(86.0, False, 4.0), (94.0, False, 4.0),
                                              (86.0, True, 176.0), (94.0, True, 184.0)])
def test_clean_point(tmp_path, lag, swap, error):
    lines = printed(run(run_folder(tmp_path, [point(lag=lag, swap=swap)])))
    assert [name for name, _ in lines] == ["amp_mvpp", "amp_mvpp", "phase_err_deg", "point_f_mhz",
                                           "f_low_mhz", "f_high_mhz", "idd_top_ma", "dead_points"]
    assert values(lines, "amp_mvpp") == pytest.approx([200.0, 200.0], abs=0.05)
    assert single(lines, "phase_err_deg") == pytest.approx(error, abs=0.05)
    assert single(lines, "point_f_mhz") == pytest.approx(80.0, rel=1e-4)
    assert single(lines, "f_low_mhz") == single(lines, "f_high_mhz") == single(lines, "point_f_mhz")
    assert single(lines, "dead_points") == 0


@pytest.mark.parametrize("first, second", [(180.0, 240.0), (240.0, 180.0)])
def test_each_output_keeps_its_amplitude(tmp_path, first, second):
    lines = printed(run(run_folder(tmp_path, [point(mvpp=(first, second))])))
    assert values(lines, "amp_mvpp") == pytest.approx([first, second], abs=0.05)


def test_supply_current_is_the_mean_over_window_b(tmp_path):
    frequency = 80e6
    lines = printed(run(run_folder(tmp_path, [point(frequency)])))
    centre = 35 / frequency
    stop = (CYCLES + 0.3) / frequency
    expected = (IDD + RAMP * centre / stop + ICTRL) * 1e3
    assert single(lines, "idd_top_ma") == pytest.approx(expected, rel=1e-5)


# LIMITS, JUST PAST EACH SIDE
@pytest.mark.parametrize("output", [0, 1])
@pytest.mark.parametrize("drift, dead", [(0.019, False), (0.021, True)])
def test_window_agreement(tmp_path, output, drift, dead):
    frequency = 80e6
    mvpp = [200.0, 200.0]
    mvpp[output] = step(200.0 * (1 + drift), 200.0, 30 / frequency)
    lines = printed(run(run_folder(tmp_path, [point(frequency, mvpp)])))
    assert single(lines, "dead_points") == int(dead)
    assert values(lines, "amp_mvpp") == pytest.approx([0.0, 0.0] if dead else [200.0, 200.0], abs=0.05)


@pytest.mark.parametrize("output", [0, 1])
@pytest.mark.parametrize("small, dead", [(19.0, True), (21.0, False)])
def test_least_amplitude(tmp_path, output, small, dead):
    mvpp = [200.0, 200.0]
    mvpp[output] = small
    lines = printed(run(run_folder(tmp_path, [point(mvpp=mvpp)])))
    assert single(lines, "dead_points") == int(dead)
    assert (single(lines, "point_f_mhz") == 0) == dead


def test_flat_point_is_dead(tmp_path):
    lines = printed(run(run_folder(tmp_path, [point(40e6), point(flat=True)])))
    assert values(lines, "amp_mvpp")[2:] == [0.0, 0.0]
    assert values(lines, "phase_err_deg")[1] == 180.0
    assert values(lines, "point_f_mhz") == pytest.approx([40.0, 0.0], rel=1e-4)
    assert single(lines, "f_high_mhz") == 0
    assert single(lines, "dead_points") == 1


def test_dead_top_point_draws_over_the_last_fifth(tmp_path):
    columns = point(flat=True)
    lines = printed(run(run_folder(tmp_path, [columns])))
    time = columns["time"]
    stop = (CYCLES + 0.3) / 80e6
    centre = time[-1] - 0.1 * (time[-1] - time[0])
    assert single(lines, "idd_top_ma") == pytest.approx((IDD + RAMP * centre / stop + ICTRL) * 1e3, rel=1e-5)


# ORDER OF THE POINTS
@pytest.mark.parametrize("frequencies, expected", [
    ((60e6, 40e6, 80e6), (60.0, 0.0, 80.0)),     # f_low from point 1, not the least
    ((40e6, 80e6, 60e6), (40.0, 80.0, 0.0)),     # f_high from point N, not the greatest
    ((40e6, 80e6, 60e6, 70e6), (40.0, 80.0, 0.0, 0.0))])
def test_out_of_order_point_is_dead(tmp_path, frequencies, expected):
    lines = printed(run(run_folder(tmp_path, [point(frequency) for frequency in frequencies])))
    assert values(lines, "point_f_mhz") == pytest.approx(expected, rel=1e-4)
    assert single(lines, "f_low_mhz") == pytest.approx(expected[0], rel=1e-4)
    assert single(lines, "f_high_mhz") == pytest.approx(expected[-1], rel=1e-4)
    assert single(lines, "dead_points") == expected.count(0.0)


def test_dead_first_point_leaves_the_next_live(tmp_path):
    lines = printed(run(run_folder(tmp_path, [point(flat=True), point(40e6)])))
    assert values(lines, "point_f_mhz") == pytest.approx([0.0, 40.0], rel=1e-4)
    assert single(lines, "f_low_mhz") == 0


# BAD INPUT
def drop_column(folder):
    columns = point()
    del columns["i(vic)"]
    write(folder / "tuning_2.dat", columns)


def edit(name, old, new, count=1):
    def change(folder):
        path = folder / name
        path.write_text(path.read_text().replace(old, new, count))
    return change


def short_row(folder):
    path = folder / "tuning_2.dat"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))


def cut(folder):
    path = folder / "tuning_2.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])


@pytest.mark.parametrize("damage, named", [
    (lambda folder: (folder / "tuning_2.dat").unlink(), "tuning_2.dat"),
    (lambda folder: (folder / "run.log").unlink(), "run.log"),
    (drop_column, "i(vic)"),
    (edit("tuning_1.dat", "e-07", "e-0x"), "tuning_1.dat"),
    (short_row, "tuning_2.dat:101"),
    (cut, "tuning_2.dat"),
    (edit("run.log", "tuning_points = 2\n", ""), "tuning_points"),
    (edit("run.log", "tuning_points = 2\n", "tuning_points = 2\ntuning_points = 2\n"), "tuning_points"),
    (edit("run.log", "tuning_points = 2", "tuning_points = 1.5"), "tuning_points"),
    (edit("run.log", "tuning_points = 2", "tuning_points = two"), "tuning_points")])
def test_bad_input_fails(tmp_path, damage, named):
    run_folder(tmp_path, [point(40e6), point(80e6)])
    damage(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 2
    assert named in done.stderr
    assert done.stdout == ""


def test_signoff_dir_names_the_folder(tmp_path):
    run_folder(tmp_path, [point()])
    done = subprocess.run([sys.executable, "-m", "analysis.tuning"], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert single(printed(done), "dead_points") == 0


# AGAINST NGSPICE: its own fourier on the same two sources
DECK = """* two sources in quadrature
Vi outi 0 sin(0 0.1 50meg 0 0 0)
Vq outq 0 sin(0 0.1 50meg 0 0 -94)
Ri outi 0 1k
Rq outq 0 1k
Vdd vdd 0 1.8
Rdd vdd 0 1.8k
Iic 0 ic 50u
Vic ic load 0
Ric load 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 606n 0 100p
fourier 50meg v(outi) v(outq)
wrdata tuning_1.dat v(outi) v(outq) i(vdd) i(vic)
echo tuning_points = 1
.endc
.end
"""


def fourier_phase(stdout, name):
    block = stdout.split(f"Fourier analysis for {name}:", 1)[1]
    row = re.search(r"^\s*1\s+(\S+)\s+(\S+)\s+(\S+)", block, re.M)
    return float(row[3])


def test_lag_agrees_with_ngspice_fourier(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(ROOT / ".spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "deck.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    (tmp_path / "run.log").write_text(done.stdout)

    spice_lag = fourier_phase(done.stdout, "v(outi)") - fourier_phase(done.stdout, "v(outq)")
    assert spice_lag == pytest.approx(94.0, abs=0.5)
    lines = printed(run(tmp_path))
    assert single(lines, "phase_err_deg") == pytest.approx(abs(spice_lag - 90.0), abs=0.2)
    assert single(lines, "point_f_mhz") == pytest.approx(50.0, rel=1e-4)
    assert values(lines, "amp_mvpp") == pytest.approx([200.0, 200.0], abs=0.1)
    assert single(lines, "idd_top_ma") == pytest.approx(1.05, rel=1e-4)
