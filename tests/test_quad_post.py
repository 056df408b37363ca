import pytest

from test_tuning_post import printed, records, run, sine, grid, step, values

CYCLES = 20


def setting(frequency=80e6, mvpp=(200.0, 200.0), lag=94.0, swap=False, flat=False, cycles=CYCLES):
    """Rising crossings of v(outi) fall on whole cycles: the windows are the last 10 cycles."""
    time = grid((cycles + 0.3) / frequency)
    outi = sine(time, frequency, mvpp[0])
    outq = sine(time, frequency, mvpp[1], lag)
    if swap:
        outi, outq = outq, outi
    if flat:
        outi = outq = sine(time, frequency, 0.0)
    return {"time": time, "v(outi)": outi, "v(outq)": outq}


def run_folder(folder, settings, log=None):
    if log is None:
        log = f"Circuit: * quad\nquad_points = {len(settings)}\n"
    return records(folder, "quad", settings, log)


def quad(folder):
    return run(folder, "analysis.quad")


# Both settings, each keeping its own error and sense, lowest current first
@pytest.mark.parametrize("lags, errors", [((86.0, 93.0), (4.0, 3.0)), ((93.0, 86.0), (3.0, 4.0))])
def test_errors_in_setting_order(tmp_path, lags, errors):
    found = printed(quad(run_folder(tmp_path, [setting(20e6, lag=lags[0]), setting(140e6, lag=lags[1])])))
    assert [name for name, _ in found] == ["phase_err_deg", "phase_err_deg"]
    assert values(found, "phase_err_deg") == pytest.approx(errors, abs=0.05)


def test_swapped_outputs(tmp_path):
    found = printed(quad(run_folder(tmp_path, [setting(swap=True), setting()])))
    assert values(found, "phase_err_deg") == pytest.approx([184.0, 4.0], abs=0.05)


# Case Q1 of the review: a setting that does not sustain reads 180 degrees.
@pytest.mark.parametrize("dead", [0, 1])
def test_dead_setting_reads_180(tmp_path, dead):
    settings = [setting(), setting()]
    settings[dead] = setting(flat=True)
    found = values(printed(quad(run_folder(tmp_path, settings))), "phase_err_deg")
    assert found[dead] == 180.0
    assert found[1 - dead] == pytest.approx(4.0, abs=0.05)


# Two windows of 5 cycles: a drift just inside 2 % between them passes, just past reads dead;
# a step 6 cycles from the end lies in window A alone.
@pytest.mark.parametrize("drift, dead", [(0.019, False), (0.021, True)])
def test_five_cycle_windows(tmp_path, drift, dead):
    frequency = 80e6
    mvpp = (step(200.0 * (1 + drift), 200.0, (CYCLES - 5) / frequency), 200.0)
    found = values(printed(quad(run_folder(tmp_path, [setting(frequency, mvpp)]))), "phase_err_deg")
    assert (found[0] == 180.0) == dead


# Eleven crossings make two windows of five; with ten the setting reads dead.
@pytest.mark.parametrize("cycles, dead", [(10.8, False), (9.8, True)])
def test_least_crossings(tmp_path, cycles, dead):
    found = values(printed(quad(run_folder(tmp_path, [setting(cycles=cycles)]))), "phase_err_deg")
    assert (found[0] == 180.0) == dead


# BAD INPUT
def test_missing_setting(tmp_path):
    folder = run_folder(tmp_path, [setting()], log="quad_points = 2\n")
    done = quad(folder)
    assert done.returncode == 2 and "quad_2.dat" in done.stderr


@pytest.mark.parametrize("log", ["", "quad_points = two\n", "quad_points = 1\nquad_points = 1\n"])
def test_garbled_count(tmp_path, log):
    done = quad(run_folder(tmp_path, [setting()], log=log))
    assert done.returncode == 2 and "quad_points" in done.stderr


def test_cut_short_record(tmp_path):
    folder = run_folder(tmp_path, [setting()])
    path = folder / "quad_1.dat"
    path.write_text(path.read_text()[:-30])
    done = quad(folder)
    assert done.returncode == 2
