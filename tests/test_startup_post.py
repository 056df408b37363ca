import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_tuning_post import CM, grid, printed, records, run, step, values  # noqa: E402

FREQUENCY = 80e6
ENABLE = 20e-9
CYCLES = 93             # whole cycles after the enable edge
PERIOD_US = 1e6 / FREQUENCY


# SYNTHETIC RUNS
def burst(time, mvpp):
    """Parked at its low swing until the enable edge, then a cosine from its minimum, so the
    rising crossings fall a quarter cycle after each whole cycle."""
    amplitude = mvpp(time) if callable(mvpp) else np.full_like(time, mvpp)
    running = time >= ENABLE
    cosine = np.where(running, np.cos(2 * np.pi * FREQUENCY * (time - ENABLE)), 1.0)
    return CM - amplitude / 2e3 * cosine


def crossing(cycle):
    return ENABLE + (cycle + 0.25) / FREQUENCY


def setting(mvpp=(250.0, 250.0), flat=False):
    time = grid(ENABLE + (CYCLES + 0.5) / FREQUENCY)
    outputs = [np.full_like(time, CM) if flat else burst(time, value) for value in mvpp]
    return {"time": time, "v(outi)": outputs[0], "v(outq)": outputs[1]}


def settles(at):
    return step(100.0, 250.0, at)


def run_folder(folder, settings, log=None):
    if log is None:
        log = f"startup_points = {len(settings)}\nstartup_enable_ns = {ENABLE * 1e9:g}\n"
    return records(folder, "startup", settings, log)


def start(folder):
    return run(folder, "analysis.startup")


def fails(done):
    assert done.returncode == 1, done.stderr
    assert "settle_us" not in done.stdout
    return done.stderr


# SETTLING
def test_steady_from_the_edge_settles_after_one_cycle(tmp_path):
    lines = printed(start(run_folder(tmp_path, [setting()])))
    assert values(lines, "settle_us") == pytest.approx([(crossing(1) - ENABLE) * 1e6], rel=1e-4)
    assert values(lines, "startup_amp_mvpp") == pytest.approx([250.0, 250.0], abs=0.05)


def test_envelope_step_sets_the_time(tmp_path):
    lines = printed(start(run_folder(tmp_path, [setting((settles(0.6e-6), settles(0.6e-6)))])))
    settle = values(lines, "settle_us")
    assert len(settle) == 1
    assert abs(settle[0] - 0.58) <= PERIOD_US


@pytest.mark.parametrize("outi, outq", [((0.6e-6, 0.3e-6), (0.4e-6, 0.5e-6)),
                                        ((0.4e-6, 0.5e-6), (0.6e-6, 0.3e-6))])
def test_later_output_sets_each_setting(tmp_path, outi, outq):
    settings = [setting((settles(outi[index]), settles(outq[index]))) for index in range(2)]
    settle = values(printed(start(run_folder(tmp_path, settings))), "settle_us")
    assert len(settle) == 2
    assert settle[0] == pytest.approx(0.58, abs=PERIOD_US)
    assert settle[1] == pytest.approx(0.48, abs=PERIOD_US)


# FAILURES OF THE OSCILLATOR
def test_never_starting_fails(tmp_path):
    assert "rising crossings" in fails(start(run_folder(tmp_path, [setting(flat=True)])))


def test_growing_without_end_fails(tmp_path):
    tau = 0.3e-6
    growth = lambda time: 5.0 * np.exp(np.maximum(time - ENABLE, 0) / tau)
    assert "not settled" in fails(start(run_folder(tmp_path, [setting((growth, growth))])))


@pytest.mark.parametrize("output", [0, 1])
@pytest.mark.parametrize("final, good", [(149.0, False), (151.0, True), (399.0, True), (401.0, False)])
def test_final_amplitude_range(tmp_path, output, final, good):
    mvpp = [250.0, 250.0]
    mvpp[output] = final
    done = start(run_folder(tmp_path, [setting(mvpp)]))
    if good:
        assert values(printed(done), "startup_amp_mvpp")[output] == pytest.approx(final, abs=0.05)
    else:
        assert "outside" in fails(done)


@pytest.mark.parametrize("output", [0, 1])
@pytest.mark.parametrize("drift, good", [(0.019, True), (0.021, False)])
def test_final_windows_agree(tmp_path, output, drift, good):
    mvpp = [250.0, 250.0]
    mvpp[output] = step(250.0 * (1 + drift), 250.0, crossing(CYCLES - 10))
    done = start(run_folder(tmp_path, [setting(mvpp)]))
    if good:
        assert values(printed(done), "startup_amp_mvpp") == pytest.approx([250.0, 250.0], abs=0.05)
    else:
        assert "not settled" in fails(done)


# BAD INPUT
@pytest.mark.parametrize("log, named", [
    ("startup_points = 2\n", "startup_enable_ns"),
    ("startup_enable_ns = 20\n", "startup_points"),
    ("startup_points = 2\nstartup_enable_ns = 2O\n", "startup_enable_ns"),
    ("startup_points = 3\nstartup_enable_ns = 20\n", "startup_3.dat")])
def test_bad_input_fails(tmp_path, log, named):
    done = start(run_folder(tmp_path, [setting(), setting()], log))
    assert done.returncode == 2
    assert named in done.stderr
    assert done.stdout == ""


def test_missing_column_fails(tmp_path):
    columns = setting()
    del columns["v(outq)"]
    run_folder(tmp_path, [columns])
    done = start(tmp_path)
    assert done.returncode == 2
    assert "v(outq)" in done.stderr
