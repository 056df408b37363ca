import re
from pathlib import Path

import numpy as np
import pytest

from decks import STUDY_CORNER, by_bias, figures, run_deck, study_cells

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota_large.sp"
CORNER = STUDY_CORNER
ENDS = ("lo", "hi")
REFERENCE_PEAK = 0.001
PEAKS = {150: 0.075, 200: 0.1, 300: 0.15, 400: 0.2}         # mVpp label, peak volts

# Terms as (ICTRL_min, ICTRL_max). At 400 mVpp gm x peak / Imax is 1.8 at the low end and 1.3
# at the high end.
GM = (216e-6, 1240e-6)
IMAX = (24e-6, 190e-6)
SQUARE = (0.9e-3, 2.5e-3)               # A/V^2, for the asymmetric case
POLE_HZ = 300e6                         # after the tanh, so a probe at the wrong frequency shows
POLE_OHMS = 1e3


# STAND-IN CELLS

def stand_in(shape):
    gm, imax, square = by_bias(GM), by_bias(IMAX), by_bias(SQUARE)
    current = {"tanh": f"{imax}*tanh({gm}*v(INP,INN)/{imax})",
               "linear": f"{gm}*v(INP,INN)",
               "square": f"{imax}*tanh({gm}*v(INP,INN)/{imax})+{square}*v(INP,INN)*v(INP,INN)"}
    lines = study_cells() + [".subckt cuarel_ota2 INP INN OUT NB VDD VSS"]
    if shape == "pole":
        lines += [f"BX VSS X i={current['tanh']}",
                  f"RX X VSS {POLE_OHMS:g}",
                  f"CX X VSS {1 / (2 * np.pi * POLE_HZ * POLE_OHMS):.12g}",
                  f"GX VSS OUT X VSS {1 / POLE_OHMS:g}"]
    else:
        lines.append(f"BO VSS OUT i={current[shape]}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# HARMONICS BY NUMPY

def harmonics(shape, end, peak):
    index = ENDS.index(end)
    gm, imax, square = GM[index], IMAX[index], SQUARE[index]
    drive = peak * np.sin(np.linspace(0, 2 * np.pi, 1024, endpoint=False))
    current = {"tanh": imax * np.tanh(gm * drive / imax),
               "pole": imax * np.tanh(gm * drive / imax),
               "linear": gm * drive,
               "square": imax * np.tanh(gm * drive / imax) + square * drive ** 2}[shape]
    result = np.abs(np.fft.rfft(current))[1:4]
    if shape == "pole":
        frequency = CORNER[("f_min", "f_max")[index]]
        result /= np.abs(1 + 1j * np.arange(1, 4) * frequency / POLE_HZ)
    return result


def expected(shape):
    result = {}
    for end in ENDS:
        reference = harmonics(shape, end, REFERENCE_PEAK)[0] / REFERENCE_PEAK
        for level, peak in PEAKS.items():
            first, second, third = harmonics(shape, end, peak)
            result[f"df_{level}mvpp_{end}"] = first / peak / reference
            result[f"hd2_pct_{level}mvpp_{end}"] = second / first * 100
            result[f"hd3_pct_{level}mvpp_{end}"] = third / first * 100
    return result


@pytest.fixture(scope="module", params=["tanh", "pole", "linear", "square"])
def bench(request, tmp_path_factory):
    run = run_deck(BENCH, tmp_path_factory.mktemp(request.param), stand_in(request.param))
    assert run.returncode == 0, run.stderr
    return request.param, figures(run.stdout)


# BENCH AGAINST NUMPY

def test_bench_reads_describing_function_and_harmonics(bench):
    shape, printed = bench
    target = expected(shape)
    assert sorted(printed) == sorted(target)
    for name, value in target.items():
        assert printed[name] == pytest.approx(value, rel=5e-3, abs=1e-3), name


def test_cases_are_far_apart(bench):
    shape, printed = bench
    for end in ENDS:
        if shape == "linear":
            for level in PEAKS:
                assert printed[f"df_{level}mvpp_{end}"] == pytest.approx(1, abs=1e-4)
                assert printed[f"hd2_pct_{level}mvpp_{end}"] < 0.01
                assert printed[f"hd3_pct_{level}mvpp_{end}"] < 0.01
        else:
            assert printed[f"df_400mvpp_{end}"] < 0.8
            assert printed[f"hd3_pct_400mvpp_{end}"] > 3
        if shape == "square":
            assert printed[f"hd2_pct_150mvpp_{end}"] > 5
        elif shape == "tanh":
            assert printed[f"hd2_pct_400mvpp_{end}"] < 0.01
    if shape == "tanh":
        assert printed["df_400mvpp_lo"] < printed["df_400mvpp_hi"] - 0.05
