import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import eq4, ota, sizing  # noqa: E402
from test_sizing import CHATTER, POINTS, ota_ac_figures, terms  # noqa: E402


def figures(**changes):
    values = ota_ac_figures({point: terms("tt", point) for point in POINTS})
    values.update(changes)
    return values


def write(path, values):
    path.write_text(CHATTER + "".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "analysis.ota", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# EQUATION (4) AT EVERY POINT
def test_each_point_is_equation_4():
    values = figures()
    result = ota.summary(values)
    for point in POINTS:
        expected = eq4.solve(sizing.eq4_inputs(values, point))
        assert result[f"f0_mhz_{point}"] == pytest.approx(expected["f0_mhz"], rel=1e-12)
        assert result[f"phi_deg_{point}"] == pytest.approx(expected["phi_deg"], rel=1e-12)
    assert result["f0_mhz_lo"] == pytest.approx(35.0, rel=1e-9)
    assert result["f0_mhz_hi"] == pytest.approx(135.0, rel=1e-9)
    assert result["damping_least"] == min(result[f"b_over_w0_{point}"] for point in POINTS)
    assert result["phi_greatest_deg"] == max(result[f"phi_deg_{point}"] for point in POINTS)


# LEAST AND GREATEST, unequal values in both orders
@pytest.mark.parametrize("first, second", [(1300.0, 1250.0), (1250.0, 1300.0)])
def test_gm_top_is_the_lesser(first, second):
    result = ota.summary(figures(ota1_gm_us_hi=first, ota2_gm_us_hi=second))
    assert result["gm_top_least_us"] == 1250.0


@pytest.mark.parametrize("first, second", [(240.0, 250.0), (250.0, 240.0)])
def test_gm_bottom_is_the_greater(first, second):
    result = ota.summary(figures(ota1_gm_us_lo=first, ota2_gm_us_lo=second))
    assert result["gm_bottom_greatest_us"] == 250.0


@pytest.mark.parametrize("first, second", [(-20.0, 12.0), (12.0, -20.0)])
def test_offset_is_the_greatest_magnitude(first, second):
    result = ota.summary(figures(ota1_vos_mv_p3=first, ota4_vos_mv_hi=second))
    assert result["vos_greatest_mv"] == 20.0


@pytest.mark.parametrize("first, second", [(10.0, 40.0), (40.0, 10.0)])
def test_gain_is_the_least(first, second):
    values = figures()
    values["ota1_g_us_p2"] = values["ota1_gm_us_p2"] / first
    values["ota2_g_us_p4"] = values["ota2_gm_us_p4"] / second
    assert ota.summary(values)["gain_least"] == pytest.approx(10.0, rel=1e-12)


def test_supply_is_the_sum_at_the_top():
    result = ota.summary(figures(ota1_idd_ua_hi=150.0, ota2_idd_ua_hi=148.0, ota4_idd_ua_hi=2.5))
    assert result["idd_top_ua"] == pytest.approx(300.5, rel=1e-12)


# Past the limits of the rows in signoff/taco.toml, the figures say so.
def test_a_slower_top_reads_below_120():
    values = figures()
    for name in list(values):
        if name.endswith("_hi") and ("gm" in name or "_g_" in name or "loss" in name or "w_mhz" in name):
            values[name] *= 119.9 / 135.0
    assert ota.summary(values)["f0_mhz_hi"] < 120


# BAD INPUT
def test_missing_figure_fails(tmp_path):
    values = figures()
    del values["ota2_idd_ua_hi"]
    done = run(write(tmp_path / "run.log", values))
    assert done.returncode == 2
    assert "ota2_idd_ua_hi missing" in done.stderr


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path / "run.log", figures())
    log.write_text(log.read_text().replace("ota1_gm_us_hi = ", "ota1_gm_us_hi = x"))
    done = run(log)
    assert done.returncode == 2
    assert "not a number" in done.stderr


def test_zero_output_conductance_fails():
    with pytest.raises(sizing.InputError, match="ota1_g_us_lo must be positive"):
        ota.summary(figures(ota1_g_us_lo=0.0))


def test_missing_log_fails(tmp_path):
    done = run(tmp_path / "none.log")
    assert done.returncode == 2


def test_no_log_and_no_folder_fails():
    done = run(env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr


def test_reads_the_run_folder(tmp_path):
    write(tmp_path / "run.log", figures())
    done = run(env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert math.isclose(float(printed["f0_mhz_hi"]), 135.0, rel_tol=1e-5)
