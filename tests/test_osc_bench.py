import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import STUDY_CORNER, by_bias, figures, run_deck, study_cells

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "osc_tran.sp"
CORNER = STUDY_CORNER
ENDS = ("lo", "hi")
POLE_OHMS = 1e3
POLE_FARADS = 1e-12
MIM = (1000e-15, 1080e-15)          # TA, TB
KICK_AMPS = {"grow": 0.12e-6, "trial": 0.12e-6, "b0": 2.4e-6}
KICK_RAMP = 0.1e-9
KICK_SECONDS = 1.1e-9               # area of the unit pulse
TRIAL_FARADS = 1.2e-12

# Terms as (ICTRL_min, ICTRL_max). The pole rate follows the bias, which holds W0/w near 0.05
# and b/W0 near 0.064 at both ends.
OTAS = {
    "cuarel_ota1": {"gm": (206e-6, 1170e-6), "g": (0.69e-6, 3.9e-6), "imax": (21e-6, 175e-6),
                    "pole_hz": (600e6, 3400e6), "cinp": 30e-15, "cinn": 35e-15, "cout": 55e-15},
    "cuarel_ota2": {"gm": (196e-6, 1110e-6), "g": (0.74e-6, 4.2e-6), "imax": (20e-6, 166e-6),
                    "pole_hz": (545e6, 3090e6), "cinp": 40e-15, "cinn": 25e-15, "cout": 50e-15},
    "cuarel_ota4": {"gm": (4.1e-6, 23e-6), "g": (0.64e-6, 3.7e-6), "imax": (0.4e-6, 3.5e-6),
                    "pole_hz": (670e6, 3800e6), "cinp": 15e-15, "cinn": 20e-15, "cout": 45e-15},
}


def load_eq4():
    spec = importlib.util.spec_from_file_location("eq4", ROOT / "analysis" / "eq4.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


eq4 = load_eq4()


# STAND-IN CELLS

# The tanh sits ahead of the pole node X, whose voltage is the output current times POLE_OHMS.
def ota(name, terms, sense):
    rate = by_bias(tuple(2 * math.pi * value for value in terms["pole_hz"]))
    imax = by_bias(terms["imax"])
    return [f".subckt {name} INP INN OUT NB VDD VSS",
            f"BX VSS X i={rate}*{POLE_FARADS * POLE_OHMS:g}*{imax}"
            f"*tanh({by_bias(terms['gm'])}*v({sense})/{imax})",
            f"BL X VSS i={rate}*{POLE_FARADS:g}*v(X)",
            f"CX X VSS {POLE_FARADS:g}",
            f"GX VSS OUT X VSS {1 / POLE_OHMS:g}",
            f"BG OUT VSS i={by_bias(terms['g'])}*(v(OUT)-{CORNER['vcm']:g})",
            f"COUT OUT VSS {terms['cout']:.12g}",
            f"CINP INP VSS {terms['cinp']:.12g}",
            f"CINN INN VSS {terms['cinn']:.12g}",
            ".ends"]


def stand_in(ota2_sense="INP,INN"):
    lines = study_cells(MIM)
    for name, terms in OTAS.items():
        lines += ota(name, terms, ota2_sense if name == "cuarel_ota2" else "INP,INN")
    return "\n".join(lines) + "\n"


# EQUATION (4) ON THE STAND-IN

def eq4_terms(end):
    index = ENDS.index(end)
    one, two, four = (OTAS[f"cuarel_ota{number}"] for number in (1, 2, 4))
    cload = CORNER["cload"]
    return {
        "gm1": one["gm"][index], "gm2": two["gm"][index], "gm4": four["gm"][index],
        "g1": one["g"][index], "g2": two["g"][index], "g4": four["g"][index],
        "c1": MIM[0] + cload + one["cout"] + four["cout"] + four["cinn"] + two["cinp"],
        "c2": MIM[1] + cload + two["cout"] + one["cinn"],
        "w1": 2 * math.pi * one["pole_hz"][index],
        "w2": 2 * math.pi * two["pole_hz"][index],
        "w4": 2 * math.pi * four["pole_hz"][index],
    }


def predicted(end, loss=0.0):
    terms = eq4_terms(end)
    terms["g1"] += loss
    result = eq4.solve(terms)
    d, nb, n0 = eq4.coefficients(terms)
    result["cancel_us"] = nb / terms["c2"] * 1e6
    return result


# CLIPPED STATE BY DESCRIBING FUNCTION

# The describing function leaves out the harmonics, which move the clipped frequency by
# about 7% here, and the zero crossings of the clipped waves sit up to a degree from those
# of their fundamentals.
THETA = np.linspace(0, 2 * np.pi, 4096, endpoint=False)


def describing(x):
    # fundamental of tanh(x sin) over that of x sin
    if x == 0:
        return 1.0
    return 2 * np.mean(np.tanh(x * np.sin(THETA)) * np.sin(THETA)) / x


def clipped(end):
    index = ENDS.index(end)
    terms = eq4_terms(end)
    imax = {number: OTAS[f"cuarel_ota{number}"]["imax"][index] for number in (1, 2, 4)}

    # OTA1 sees the v2 swing, OTA2 and OTA4 the v1 swing
    def settle(peak1):
        peak2 = peak1
        for _ in range(20):
            compressed = dict(terms)
            compressed["gm1"] = terms["gm1"] * describing(terms["gm1"] * peak2 / imax[1])
            compressed["gm2"] = terms["gm2"] * describing(terms["gm2"] * peak1 / imax[2])
            compressed["gm4"] = terms["gm4"] * describing(terms["gm4"] * peak1 / imax[4])
            d, nb, n0 = eq4.coefficients(compressed)
            omega = math.sqrt(n0 / d)
            peak2 = peak1 * abs(eq4.transfer21(compressed, 1j * omega))
        return nb, omega, peak2, compressed

    # v1 peak at zero damping
    low, high = 1e-4, 2.0
    for _ in range(50):
        middle = math.sqrt(low * high)
        if settle(middle)[0] > 0:
            low = middle
        else:
            high = middle
    nb, omega, peak2, compressed = settle(low)
    return {"clip_f_mhz": omega / (2 * math.pi) / 1e6,
            "clip_amp1_mvpp": 2 * low * 1e3,
            "clip_amp2_mvpp": 2 * peak2 * 1e3}


# BENCH RUNS

@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    run = run_deck(BENCH, tmp_path_factory.mktemp("osc"), stand_in())
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return run_deck(BENCH, tmp_path_factory.mktemp("swapped"), stand_in(ota2_sense="INN,INP"))


# LINEAR RUNS

def test_terms_sit_in_the_sizing_range():
    for end, (low, high) in zip(ENDS, [(25, 40), (125, 210)]):
        result = predicted(end)
        assert 0.03 <= result["b_over_w0"] <= 0.12, end
        assert low <= result["f0_mhz"] <= high, end


@pytest.mark.parametrize("end", ENDS)
def test_zero_growth_run_matches_equation_4(printed, end):
    target = predicted(end)
    rate = math.log(target["growth_per_cycle"])
    assert printed[f"b0_f_mhz_{end}"] == pytest.approx(target["f0_mhz"], rel=0.01)
    assert printed[f"b0_phi_deg_{end}"] == pytest.approx(target["phi_deg"], abs=0.1)
    assert printed[f"b0_loss_us_{end}"] == pytest.approx(target["cancel_us"], rel=0.02)
    assert math.log(printed[f"b0_per_cycle_{end}"]) == pytest.approx(0, abs=0.005 * rate)


@pytest.mark.parametrize("end", ENDS)
def test_growing_runs_match_equation_4(printed, end):
    grow = predicted(end)
    rate = math.log(grow["growth_per_cycle"])
    assert printed[f"grow_loss_us_{end}"] == 0
    assert math.log(printed[f"grow_per_cycle_{end}"]) == pytest.approx(rate, rel=0.03)
    assert printed[f"grow_f_mhz_{end}"] == pytest.approx(grow["f_growing_mhz"], rel=0.01)
    assert printed[f"grow_phi_deg_{end}"] == pytest.approx(grow["phi_growing_deg"], abs=0.1)

    # trial loss: twice the growth rate on 1.2 pF
    sigma = rate * grow["f_growing_mhz"] * 1e6
    assert printed[f"trial_loss_us_{end}"] == pytest.approx(2 * sigma * TRIAL_FARADS * 1e6, rel=0.03)
    trial = predicted(end, printed[f"trial_loss_us_{end}"] * 1e-6)
    assert printed[f"trial_f_mhz_{end}"] == pytest.approx(trial["f_growing_mhz"], rel=0.01)
    assert printed[f"trial_phi_deg_{end}"] == pytest.approx(trial["phi_growing_deg"], abs=0.1)
    assert math.log(printed[f"trial_per_cycle_{end}"]) == pytest.approx(
        math.log(trial["growth_per_cycle"]), abs=0.01 * rate)

    # zero growth by linear interpolation of the two rates
    sigma0 = math.log(printed[f"grow_per_cycle_{end}"]) * printed[f"grow_f_mhz_{end}"]
    sigma1 = math.log(printed[f"trial_per_cycle_{end}"]) * printed[f"trial_f_mhz_{end}"]
    assert printed[f"b0_loss_us_{end}"] == pytest.approx(
        printed[f"trial_loss_us_{end}"] * sigma0 / (sigma0 - sigma1), rel=1e-3)


# The kick's own edge counts as the first rise, so the last window holds the tenth peak
# after the kick.
@pytest.mark.parametrize("end", ENDS)
def test_end_amplitudes_follow_the_kick(printed, end):
    for run in ("grow", "trial", "b0"):
        result = predicted(end, printed[f"{run}_loss_us_{end}"] * 1e-6)
        frequency = result["f_growing_mhz"] * 1e6
        spectrum = KICK_SECONDS * np.sinc(frequency * KICK_SECONDS) * np.sinc(frequency * KICK_RAMP)
        start = KICK_AMPS[run] * spectrum / eq4_terms(end)["c1"]
        assert printed[f"{run}_end_mv_{end}"] == pytest.approx(
            start * result["growth_per_cycle"] ** 10 * 1e3, rel=0.05), run


def test_study_agrees_with_the_bench(printed, monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT))
    sizing = importlib.import_module("analysis.sizing")
    rows = [{"corner": "tt", "end": end, **predicted(end)} for end in ENDS]
    checks = sizing.compare(rows, {"tt": printed})
    assert [check["agrees"] for check in checks] == [True, True]


# CLIPPED RUN

@pytest.mark.parametrize("end", ENDS)
def test_clipped_run_matches_describing_function(printed, end):
    target = clipped(end)
    assert printed[f"clip_f_mhz_{end}"] == pytest.approx(target["clip_f_mhz"], rel=0.10)
    for name in ("clip_amp1_mvpp", "clip_amp2_mvpp"):
        assert printed[f"{name}_{end}"] == pytest.approx(target[name], rel=0.10), name


# OTA2 DRIVEN FROM THE OTHER INPUT

# The loop then has real roots, so nothing oscillates.
def test_swapped_sense_reads_far_from_quadrature(swapped):
    if swapped.returncode == 0:
        printed = figures(swapped.stdout)
        for end in ENDS:
            phase = printed.get(f"b0_phi_deg_{end}")
            assert phase is None or abs(phase) > 45, end


def test_network_that_never_oscillates_prints_no_figures(swapped):
    assert swapped.returncode != 0 or re.search(r"^b0_\w+ = ", swapped.stdout, re.M) is None
