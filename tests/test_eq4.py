import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import eq4  # noqa: E402

TWO_PI = 2 * math.pi

# gm3 removed, every parasitic removed, nothing symmetric
IDEAL = {"gm1": 310e-6, "gm2": 170e-6, "gm4": 25e-6, "g1": 0.0, "g2": 0.0, "g4": 0.0,
         "c1": 0.9e-12, "c2": 1.7e-12, "w1": math.inf, "w2": math.inf, "w4": math.inf}

# excess phase on every OTA, G2 = 0
LAGGING = {"gm1": 300e-6, "gm2": 280e-6, "gm4": 12e-6, "g1": 2e-6, "g2": 0.0, "g4": 1e-6,
           "c1": 1.1e-12, "c2": 0.95e-12, "w1": TWO_PI * 600e6, "w2": TWO_PI * 1.5e9,
           "w4": TWO_PI * 800e6}

# unequal sets for the determinant
NETWORKS = [
    eq4.PAPER_EXAMPLE,
    {"gm1": 223e-6, "gm2": 239e-6, "gm4": 8.9e-6, "g1": 1.86e-6, "g2": 2.48e-6, "g4": 0.56e-6,
     "c1": 1.0e-12, "c2": 1.1e-12, "w1": TWO_PI * 372e6, "w2": TWO_PI * 893e6, "w4": TWO_PI * 521e6},
    {"gm1": 860e-6, "gm2": 640e-6, "gm4": 41e-6, "g1": 9.5e-6, "g2": 4.1e-6, "g4": 3.3e-6,
     "c1": 0.75e-12, "c2": 1.3e-12, "w1": TWO_PI * 1.4e9, "w2": TWO_PI * 2.1e9, "w4": TWO_PI * 0.9e9},
    dict(LAGGING, w2=math.inf, g2=5e-6),
]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "analysis.eq4", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def values_text(params, replace=None, extra=""):
    entries = {name: repr(value) for name, value in params.items()}
    entries.update(replace or {})
    lines = [f"{name} = {value}\n" for name, value in entries.items() if value is not None]
    return "".join(lines) + extra


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def transconductance(gm, w):
    return Polynomial([gm, -gm / w])


# PAPER EXAMPLE

def test_paper_example_lands_within_10pct_of_26_mhz():
    result = run("--paper-example")
    assert result.returncode == 0, result.stdout + result.stderr

    f0 = printed(result.stdout)["f0_mhz"]
    assert abs(f0 - 26.0) <= 2.6
    assert f0 == pytest.approx(25.0, abs=0.05)
    assert "is within 10% of 26 MHz" in result.stdout


@pytest.mark.parametrize("error_pct, code, verdict", [
    (10.1, 1, "outside"), (-10.1, 1, "outside"), (9.9, 0, "within"), (-9.9, 0, "within")])
def test_tolerance_edge(tmp_path, error_pct, code, verdict):
    f0 = eq4.solve(eq4.PAPER_EXAMPLE)["f0_mhz"]
    expected = f0 / (1 + error_pct / 100)
    path = tmp_path / "values.txt"
    path.write_text(values_text(eq4.PAPER_EXAMPLE))

    result = run("--values", str(path), "--expect-mhz", repr(expected))
    assert result.returncode == code, result.stdout + result.stderr
    assert f"is {verdict} 10% of" in result.stdout
    assert printed(result.stdout)["f0_error_pct"] == pytest.approx(error_pct, abs=0.01)


# IDEAL QUADRATURE

def test_without_parasitics_gives_the_ideal_quadrature(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text(values_text(IDEAL))
    result = eq4.solve(eq4.read_values(path))

    gm1, gm2, gm3, gm4 = 310e-6, 170e-6, 0.0, 25e-6
    c1, c2 = 0.9e-12, 1.7e-12
    omega = math.sqrt(gm1 * gm2 / (c1 * c2))
    damping = (gm3 - gm4) * c2 / (c1 * c2)
    assert result["f0_mhz"] == pytest.approx(omega / TWO_PI / 1e6, rel=1e-12)
    assert result["f_ideal_mhz"] == pytest.approx(omega / TWO_PI / 1e6, rel=1e-12)
    assert result["b_per_s"] == pytest.approx(damping, rel=1e-12)
    assert result["b_over_w0"] == pytest.approx(damping / omega, rel=1e-12)
    assert result["phi_deg"] == pytest.approx(0.0, abs=1e-9)


def test_ideal_case_through_the_command_line(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text(values_text(IDEAL))
    result = run("--values", str(path))
    assert result.returncode == 0, result.stdout + result.stderr

    omega = math.sqrt(310e-6 * 170e-6 / (0.9e-12 * 1.7e-12))
    figures = printed(result.stdout)
    assert figures["f0_mhz"] == pytest.approx(omega / TWO_PI / 1e6, rel=1e-5)
    assert figures["b_per_s"] == pytest.approx(-25e-6 / 0.9e-12, rel=1e-5)


# CHARACTERISTIC EQUATION

@pytest.mark.parametrize("params", NETWORKS, ids=["paper", "slow", "fast", "lead"])
def test_roots_match_the_node_admittance_determinant(params):
    s = Polynomial([0, 1])
    p = params

    # VCM is AC ground, v1 and v2 are the unknowns
    admittance11 = s * p["c1"] + transconductance(p["gm4"], p["w4"]) + p["g1"] + p["g4"]
    admittance12 = transconductance(p["gm1"], p["w1"])
    admittance21 = -transconductance(p["gm2"], p["w2"])
    admittance22 = s * p["c2"] + p["g2"]
    determinant = admittance11 * admittance22 - admittance12 * admittance21
    expected = np.sort_complex(determinant.roots())

    d, nb, n0 = eq4.coefficients(p)
    roots = np.sort_complex(np.roots([d, -nb, n0]))
    np.testing.assert_allclose(roots, expected, rtol=1e-9)

    result = eq4.solve(p)
    assert expected[0].imag != 0
    assert result["f0_mhz"] == pytest.approx(abs(expected[0]) / TWO_PI / 1e6, rel=1e-9)
    assert result["b_per_s"] == pytest.approx(2 * expected[0].real, rel=1e-9)
    assert result["f_growing_mhz"] == pytest.approx(abs(expected[0].imag) / TWO_PI / 1e6, rel=1e-9)


# QUADRATURE ERROR

def test_excess_phase_of_ota2_makes_v2_lag():
    result = eq4.solve(LAGGING)
    omega = TWO_PI * 1e6 * result["f0_mhz"]

    assert result["phi_deg"] > 0
    assert result["phi_deg"] == pytest.approx(math.degrees(math.atan(omega / LAGGING["w2"])), rel=1e-9)


def test_output_conductance_of_ota2_makes_v2_lead():
    params = dict(LAGGING, g2=4e-6, w2=math.inf)
    result = eq4.solve(params)
    omega = TWO_PI * 1e6 * result["f0_mhz"]

    assert result["phi_deg"] < 0
    expected = -math.degrees(math.atan(params["g2"] / (omega * params["c2"])))
    assert result["phi_deg"] == pytest.approx(expected, rel=1e-9)


def test_phi_halves_when_w2_doubles():
    slow = eq4.solve(LAGGING)["phi_deg"]
    fast = eq4.solve(dict(LAGGING, w2=2 * LAGGING["w2"]))["phi_deg"]
    assert slow / fast == pytest.approx(2.0, rel=0.02)


# REFUSED INPUT

GARBLED = [
    ("missing_name", {"gm2": None}, "", "missing gm2"),
    ("unknown_name", {}, "gm3 = 1e-4\n", "unknown gm3"),
    ("given_twice", {}, "c2 = 5e-12\n", "c2 given twice"),
    ("not_a_number", {"c1": "5p"}, "", "'5p' is not a number"),
    ("nan", {"g1": "nan"}, "", "'nan' is not a number"),
    ("negative_capacitance", {"c2": "-5e-12"}, "", "c2 must be positive"),
    ("zero_capacitance", {"c1": "0"}, "", "c1 must be positive"),
    ("zero_w", {"w4": "0"}, "", "w4 must be positive"),
    ("no_equals", {"gm1": None}, "gm1 0.00064\n", "is not 'name = number'"),
]


@pytest.mark.parametrize("replace, extra, message", [case[1:] for case in GARBLED],
                         ids=[case[0] for case in GARBLED])
def test_garbled_values_exit_2(tmp_path, replace, extra, message):
    path = tmp_path / "values.txt"
    path.write_text(values_text(eq4.PAPER_EXAMPLE, replace, extra))

    result = run("--values", str(path), "--expect-mhz", "26")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("eq4: ")
    assert message in result.stderr
    assert "f0_mhz" not in result.stdout


def test_missing_file_exits_2(tmp_path):
    result = run("--values", str(tmp_path / "absent.txt"))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "f0_mhz" not in result.stdout


def test_binary_file_exits_2(tmp_path):
    path = tmp_path / "values.gz"
    path.write_bytes(b"\x1f\x8b\x08\x00\x00\x00\x00\x00\x02\xff" + bytes(range(256)))

    result = run("--values", str(path))
    assert result.returncode == 2
    assert result.stderr.startswith("eq4: ")
    assert "f0_mhz" not in result.stdout


def test_real_roots_exit_2(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text(values_text(dict(IDEAL, gm1=100e-6, gm2=100e-6, gm4=5e-3, c1=1e-12, c2=1e-12)))

    result = run("--values", str(path))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "real roots" in result.stderr
    assert "f0_mhz" not in result.stdout


def test_zero_expected_frequency_is_refused():
    result = run("--paper-example", "--expect-mhz", "0")
    assert "Traceback" not in result.stderr
    assert result.returncode == 2
    assert result.stderr.startswith("eq4: ")
