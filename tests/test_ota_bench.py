import importlib
import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import STUDY_CORNER, by_bias, figures, run_deck, study_cells

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ota.sp"
CORNER = STUDY_CORNER
POINTS = ("lo", "p2", "p3", "p4", "hi")
POLE_OHMS = 1e3
MIM = (960e-15, 1130e-15)           # TA, TB

# Every term differs between the three OTAs, and gm, G and Idd differ between the ends.
# Equation (4) on these gives b/W0 = 0.073 at ICTRL_min and 0.42 at ICTRL_max.
OTAS = {
    "cuarel_ota1": {"gm": (210e-6, 1300e-6), "g": (0.6e-6, 13e-6), "tau": 0.30e-9,
                    "cinp": 31e-15, "cinn": 37e-15, "cout": 61e-15, "offset": 0.9e-6,
                    "idd": (25e-6, 195e-6)},
    "cuarel_ota2": {"gm": (190e-6, 1150e-6), "g": (0.45e-6, 11e-6), "tau": 0.25e-9,
                    "cinp": 43e-15, "cinn": 29e-15, "cout": 53e-15, "offset": -1.3e-6,
                    "idd": (27e-6, 205e-6)},
    "cuarel_ota4": {"gm": (2.0e-6, 80e-6), "g": (0.52e-6, 25e-6), "tau": 0.40e-9,
                    "cinp": 23e-15, "cinn": 19e-15, "cout": 47e-15, "offset": 0.05e-6,
                    "idd": (3.1e-6, 21e-6)},
}


# The bench's points: log-spaced in ICTRL and in the probe frequency, ends included.
def ictrl(point):
    step = POINTS.index(point) / (len(POINTS) - 1)
    return CORNER["ictrl_min"] * (CORNER["ictrl_max"] / CORNER["ictrl_min"]) ** step


def probe(point):
    step = POINTS.index(point) / (len(POINTS) - 1)
    return CORNER["f_min"] * (CORNER["f_max"] / CORNER["f_min"]) ** step


# A stand-in term is affine in ICTRL (by_bias), pair[0] at ICTRL_min and pair[1] at ICTRL_max.
def at(pair, point):
    low, high = pair
    share = (ictrl(point) - CORNER["ictrl_min"]) / (CORNER["ictrl_max"] - CORNER["ictrl_min"])
    return low + (high - low) * share


# STAND-IN CELLS

def ota(name, terms, offset_sign):
    return [f".subckt {name} INP INN OUT NB VDD VSS",
            f"BX VSS X i={by_bias(terms['gm'])}*v(INP,INN)",
            f"RX X VSS {POLE_OHMS:g}",
            f"CX X VSS {terms['tau'] / POLE_OHMS:.12g}",
            f"GX VSS OUT X VSS {1 / POLE_OHMS:g}",
            f"BG OUT VSS i={by_bias(terms['g'])}*(v(OUT)-{CORNER['vcm']:g})",
            f"IOS VSS OUT {offset_sign * terms['offset']:.12g}",
            f"COUT OUT VSS {terms['cout']:.12g}",
            f"CINP INP VSS {terms['cinp']:.12g}",
            f"CINN INN VSS {terms['cinn']:.12g}",
            f"BDD VDD VSS i={by_bias(terms['idd'])}",
            ".ends"]


def stand_in(offset_sign=1, otas=OTAS):
    lines = study_cells(MIM)
    for name, terms in otas.items():
        lines += ota(name, terms, offset_sign)
    return "\n".join(lines) + "\n"


# CLOSED FORM

# The bench reads w from the imaginary part of gm/(1 + j w tau) at the probe, which is
# gm w/W with W = (1 + (w tau)^2)/tau.
def stand_in_terms(point):
    omega = 2 * math.pi * probe(point)
    one, two, four = (OTAS[f"cuarel_ota{number}"] for number in (1, 2, 4))
    cload = CORNER["cload"]
    return {
        "gm1": at(one["gm"], point), "gm2": at(two["gm"], point), "gm4": at(four["gm"], point),
        "g1": at(one["g"], point), "g2": at(two["g"], point), "g4": at(four["g"], point),
        "c1": MIM[0] + cload + one["cout"] + four["cout"] + four["cinn"] + two["cinp"],
        "c2": MIM[1] + cload + two["cout"] + one["cinn"],
        "w1": (1 + (omega * one["tau"]) ** 2) / one["tau"],
        "w2": (1 + (omega * two["tau"]) ** 2) / two["tau"],
        "w4": (1 + (omega * four["tau"]) ** 2) / four["tau"],
    }


def expected(offset_sign):
    result = {}
    for end in POINTS:
        terms = stand_in_terms(end)
        offsets = {number: offset_sign * OTAS[f"cuarel_ota{number}"]["offset"] for number in (1, 2, 4)}
        loss1 = terms["g1"] + terms["g4"] + terms["gm4"]

        # free network operating point, about VCM
        matrix = np.array([[loss1, terms["gm1"]], [-terms["gm2"], terms["g2"]]])
        shift = np.linalg.solve(matrix, [offsets[1] + offsets[4], offsets[2]])

        values = {
            "net_gm1_us": terms["gm1"] * 1e6,
            "net_gm2_us": terms["gm2"] * 1e6,
            "net_w1_mhz": terms["w1"] / (2 * math.pi) / 1e6,
            "net_w2_mhz": terms["w2"] / (2 * math.pi) / 1e6,
            "net_loss1_us": loss1 * 1e6,
            "net_c1eff_ff": (terms["c1"] - terms["gm4"] / terms["w4"]) * 1e15,
            "net_g2_us": terms["g2"] * 1e6,
            "net_c2_ff": terms["c2"] * 1e15,
            "probe_mhz": probe(end) / 1e6,
            "node1_v": CORNER["vcm"] + shift[0],
            "node2_v": CORNER["vcm"] + shift[1],
        }

        # OTA1 and OTA4 swing at INN and OTA2 at INP. Vos is the swing that nulls the output.
        for number, pin, sense in [(1, "cinn", -1), (2, "cinp", 1), (4, "cinn", -1)]:
            cell = OTAS[f"cuarel_ota{number}"]
            gm = terms[f"gm{number}"]
            values[f"ota{number}_gm_us"] = gm * 1e6
            values[f"ota{number}_w_mhz"] = terms[f"w{number}"] / (2 * math.pi) / 1e6
            values[f"ota{number}_vos_mv"] = -sense * offsets[number] / gm * 1e3
            values[f"ota{number}_g_us"] = terms[f"g{number}"] * 1e6
            values[f"ota{number}_cout_ff"] = cell["cout"] * 1e15
            values[f"ota{number}_cin_ff"] = cell[pin] * 1e15
            values[f"ota{number}_idd_ua"] = at(cell["idd"], end) * 1e6
        result.update({f"{name}_{end}": value for name, value in values.items()})
    return result


# BENCH AGAINST THE CLOSED FORM

@pytest.mark.parametrize("offset_sign", [1, -1], ids=["offsets", "offsets_reversed"])
def test_bench_reads_every_figure(tmp_path, offset_sign):
    run = run_deck(BENCH, tmp_path, stand_in(offset_sign))
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    target = expected(offset_sign)
    assert sorted(printed) == sorted(target)
    for name, value in target.items():
        assert printed[name] == pytest.approx(value, rel=2e-5, abs=1e-9), name


def test_terms_are_distinct_enough_to_show_a_swap():
    target = expected(1)
    for end in POINTS:
        for figure in ("gm_us", "w_mhz", "vos_mv", "g_us", "cout_ff", "cin_ff", "idd_ua"):
            values = [target[f"ota{number}_{figure}_{end}"] for number in (1, 2, 4)]
            spread = min(abs(a - b) for a, b in [values[:2], values[1:], values[::2]])
            assert spread > 1e-3 * max(abs(value) for value in values), (figure, end)
        assert target[f"net_c1eff_ff_{end}"] < 0.95 * target[f"net_c2_ff_{end}"]


# FAILURES ON MISSING INPUT

def no_figures(stdout):
    return re.search(r"^(net|ota\d)_\w+ = ", stdout, re.M) is None


def test_missing_cell_fails(tmp_path):
    otas = {name: terms for name, terms in OTAS.items() if name != "cuarel_ota4"}
    run = run_deck(BENCH, tmp_path, stand_in(otas=otas))
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr
    assert no_figures(run.stdout)


def test_truncated_stand_in_fails(tmp_path):
    text = stand_in()
    middle = text.index(".subckt cuarel_ota2 ")
    run = run_deck(BENCH, tmp_path, text[:text.index("\nCOUT ", middle)])
    assert run.returncode != 0
    assert "Mismatch of .subckt ... .ends" in run.stderr
    assert no_figures(run.stdout)


# THE STUDY ON THE BENCH'S FIGURES

@pytest.fixture
def sizing(monkeypatch):
    monkeypatch.syspath_prepend(str(ROOT))
    return importlib.import_module("analysis.sizing")


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    run = run_deck(BENCH, tmp_path_factory.mktemp("ota_ac"), stand_in())
    assert run.returncode == 0, run.stderr
    return figures(run.stdout)


def test_study_reads_the_stand_in_terms(printed, sizing):
    for end in POINTS:
        terms = sizing.eq4_inputs(printed, end)
        target = stand_in_terms(end)
        assert sorted(terms) == sorted(target)
        for name, value in target.items():
            assert terms[name] == pytest.approx(value, rel=1e-4), (name, end)

    rows = sizing.predict({corner: printed for corner in sizing.CORNERS})
    damping = {row["end"]: row["b_over_w0"] for row in rows}
    assert 0.05 <= damping["lo"] <= 0.10
    assert damping["hi"] > 0.3


# The ceiling holds the worst point only: 0.073 at ICTRL_min meets it although ICTRL_max reads 0.42.
def test_upper_damping_aim_holds_at_the_worst_point(printed, sizing):
    rows = sizing.predict({corner: printed for corner in sizing.CORNERS})
    upper = [(met, row["end"]) for text, met, row in sizing.aims(rows) if text.startswith("b/W0 <=")]
    assert upper == [(True, "lo")]
