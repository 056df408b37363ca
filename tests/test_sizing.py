import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis import eq4, sizing  # noqa: E402

CORNERS = ("tt", "ss", "ff")
ENDS = ("lo", "hi")
TWO_PI = 2 * math.pi

POINTS = ("lo", "p2", "p3", "p4", "hi")
RANGE_MHZ = {"tt": (35.0, 135.0), "ss": (32.0, 126.0), "ff": (38.0, 145.0)}
TARGET_MHZ = {(corner, point): low * (high / low) ** (index / 4)
              for corner, (low, high) in RANGE_MHZ.items() for index, point in enumerate(POINTS)}
W1_MHZ = {"tt": 500.0, "ss": 470.0, "ff": 530.0}     # before tuning
W2_MHZ = {"tt": 1200.0, "ss": 1150.0, "ff": 1250.0}  # before tuning
TUNED = ("gm1", "gm2", "gm4", "g1", "g2", "g4", "w1", "w2", "w4")

CHATTER = ("\nNote: No compatibility mode selected!\n\n"
           "Circuit: * bench\n\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "t0 = 1.25e-08\n"
           "tstart_lo_window = 2e-07 at=3e-07\n")


# STUDY ON DISK

def terms(corner, end, f0_mhz=None, **fixed):
    params = {"gm1": 300e-6, "gm2": 321e-6, "gm4": 12e-6, "g1": 2.5e-6, "g2": 3.33e-6,
              "g4": 0.75e-6, "c1": 1.0e-12, "c2": 1.1e-12, "w1": TWO_PI * W1_MHZ[corner] * 1e6,
              "w2": TWO_PI * W2_MHZ[corner] * 1e6, "w4": TWO_PI * 700e6}
    params.update(fixed)

    # Scaling every gm, G and w by one factor moves f0 by that factor and leaves b/W0 and
    # phi alone, as tuning ICTRL would.
    scale = (f0_mhz or TARGET_MHZ[corner, end]) / eq4.solve(params)["f0_mhz"]
    for name in TUNED:
        params[name] *= scale
    return params


def ota_ac_figures(points):
    figures = {}
    for end, p in points.items():
        figures.update({
            f"net_gm1_us_{end}": p["gm1"] * 1e6,
            f"net_gm2_us_{end}": p["gm2"] * 1e6,
            f"net_loss1_us_{end}": (p["g1"] + p["gm4"] + p["g4"]) * 1e6,
            f"net_g2_us_{end}": p["g2"] * 1e6,
            f"net_c1eff_ff_{end}": (p["c1"] - p["gm4"] / p["w4"]) * 1e15,
            f"net_c2_ff_{end}": p["c2"] * 1e15,
            f"net_w1_mhz_{end}": p["w1"] / TWO_PI / 1e6,
            f"net_w2_mhz_{end}": p["w2"] / TWO_PI / 1e6,
        })
        for ota, gm, w in (("ota1", p["gm1"], p["w1"]), ("ota2", p["gm2"], p["w2"]),
                           ("ota4", p["gm4"], p["w4"])):
            figures.update({
                f"{ota}_gm_us_{end}": gm * 1e6,
                f"{ota}_g_us_{end}": gm / 70 * 1e6,
                f"{ota}_w_mhz_{end}": w / TWO_PI / 1e6,
                f"{ota}_cin_ff_{end}": 14.5,
                f"{ota}_cout_ff_{end}": 9.25,
                f"{ota}_vos_mv_{end}": 1.5,
                f"{ota}_idd_ua_{end}": gm * 1e6 / 8,
            })
        figures[f"ota4_g_us_{end}"] = p["g4"] * 1e6
    return figures


def osc_figures(points):
    figures = {}
    for end, p in points.items():
        result = eq4.solve(p)
        d, nb, n0 = eq4.coefficients(p)

        # Each siemens of extra loss at v1 lowers N_b by C2, so this loss holds zero growth.
        loss = nb / p["c2"]
        figures.update({
            f"b0_f_mhz_{end}": result["f0_mhz"],
            f"b0_phi_deg_{end}": result["phi_deg"],
            f"b0_loss_us_{end}": loss * 1e6,
            f"grow_per_cycle_{end}": result["growth_per_cycle"],
        })
    return figures


def headroom_figures():
    names = ("margin_mv", "pair_margin_mv", "tail_margin_mv", "out_margin_mv", "vsg_p_full_mv",
             "vgs_n_full_mv", "h1_old_form_mv", "h1_vcm_mv", "h1_sweep_mv")
    return {f"{name}_{end}": 40.0 + index for index, name in enumerate(names) for end in ENDS}


def large_figures():
    figures = {}
    for end in ENDS:
        for level in (150, 200, 300, 400):
            figures[f"df_{level}mvpp_{end}"] = 1 - level / 4000
            figures[f"hd2_pct_{level}mvpp_{end}"] = level / 400
            figures[f"hd3_pct_{level}mvpp_{end}"] = level / 200
    return figures


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CHATTER + "".join(f"{name} = {value!r}\n" for name, value in figures.items()))


def log(folder, bench, corner, run="nominal"):
    return folder / run / "spec" / bench / corner / "run.log"


def study(root, targets=None, **fixed):
    targets = {**TARGET_MHZ, **(targets or {})}
    for corner in CORNERS:
        points = {point: terms(corner, point, targets[corner, point], **fixed) for point in POINTS}
        halved = {point: dict(p, gm1=p["gm1"] / 2) for point, p in points.items()}
        write_log(log(root, "ota_ac", corner), ota_ac_figures(points))
        write_log(log(root, "osc", corner), osc_figures({end: points[end] for end in ENDS}))
        write_log(log(root, "headroom", corner), headroom_figures())
        write_log(log(root, "large", corner), large_figures())
        write_log(log(root, "ota_ac", corner, "halfw"), ota_ac_figures(halved))
    return root


def printed(path, name):
    return float(re.search(rf"^{name} = (\S+)$", path.read_text(), re.M)[1])


def reprint(path, name, text):
    contents, count = re.subn(rf"^{name} = \S+$", f"{name} = {text}", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(contents)


def run(folder):
    return subprocess.run([sys.executable, "-m", "analysis.sizing", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


# READ_LOG

def test_read_log_keeps_figures_and_skips_chatter(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CHATTER + "net_gm1_us_lo = 223.5\nB0_F_MHZ_HI=1.35e+02\n"
                    "  ota4_w_mhz_lo   =   -0.5  \nbinary raw file \"rawspice\"\n"
                    "tpd = 3e-11\nvdd_lo_supply = 1.4\n")
    assert sizing.read_log(path) == {"net_gm1_us_lo": 223.5, "b0_f_mhz_hi": 135.0,
                                     "ota4_w_mhz_lo": -0.5}


@pytest.mark.parametrize("text, message", [
    ("b0_f_mhz_hi = 135\nnet_gm1_us_lo = 2.2e-4x\n", "net_gm1_us_lo = '2.2e-4x' is not a number"),
    ("b0_f_mhz_hi = 135\nnet_gm1_us_lo = inf\n", "net_gm1_us_lo = 'inf' is not finite"),
    ("b0_f_mhz_hi = 135\nnet_gm1_us_lo = -inf\n", "is not finite"),
    ("b0_f_mhz_hi = 135\nnet_gm1_us_lo = nan\n", "is not finite"),
    ("net_gm1_us_lo = 223\nb0_f_mhz_hi = 135\nnet_gm1_us_lo = 223\n", "net_gm1_us_lo printed twice"),
    ("", "no figures"),
], ids=["not_a_number", "inf", "minus_inf", "nan", "twice", "no_figures"])
def test_read_log_refuses(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(CHATTER + text)
    with pytest.raises(sizing.InputError, match=message):
        sizing.read_log(path)


def test_read_log_refuses_a_binary_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: * bench\nb0_f_mhz_hi = 135\n\x00\x80\xff\xfe" + bytes(range(256)))
    with pytest.raises(sizing.InputError, match="is not text"):
        sizing.read_log(path)


def test_read_log_refuses_a_missing_file(tmp_path):
    with pytest.raises(sizing.InputError, match="cannot read"):
        sizing.read_log(tmp_path / "absent" / "run.log")


# EQ4_INPUTS

def test_eq4_inputs_maps_figures_to_si_terms():
    figures = {"net_gm1_us_hi": 250.0, "net_gm2_us_hi": 270.0, "ota4_gm_us_hi": 12.0,
               "ota4_g_us_hi": 0.8, "ota4_w_mhz_hi": 900.0, "net_loss1_us_hi": 17.5,
               "net_g2_us_hi": 3.2, "net_c1eff_ff_hi": 480.0, "net_c2_ff_hi": 520.0,
               "net_w1_mhz_hi": 700.0, "net_w2_mhz_hi": 1500.0}
    figures.update({name.replace("_hi", "_lo"): value / 3 for name, value in figures.items()})

    params = sizing.eq4_inputs(figures, "hi")
    w4 = 2 * math.pi * 900e6
    expected = {"gm1": 250e-6, "gm2": 270e-6, "gm4": 12e-6, "g1": 4.7e-6, "g2": 3.2e-6,
                "g4": 0.8e-6, "c1": 480e-15 + 12e-6 / w4, "c2": 520e-15,
                "w1": 2 * math.pi * 700e6, "w2": 2 * math.pi * 1500e6, "w4": w4}
    assert set(params) == set(expected)
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-12), name
    assert sizing.eq4_inputs(figures, "lo")["gm1"] == pytest.approx(250e-6 / 3, rel=1e-12)


def test_eq4_inputs_names_a_missing_figure():
    figures = {"net_gm1_us_lo": 250.0}
    with pytest.raises(sizing.InputError, match="ota_ac ss: ota4_gm_us_lo missing"):
        sizing.eq4_inputs(figures, "lo", "ota_ac ss")


# AIMS

def aim_rows(changes):
    rows = []
    for corner in CORNERS:
        for end in POINTS:
            row = {"corner": corner, "end": end, "f0_mhz": {"lo": 35.0, "hi": 130.0}.get(end, 70.0),
                   "b_over_w0": 0.07, "phi_deg": 2.0 if corner == "tt" else 3.5}
            row.update(changes.get((corner, end), {}))
            rows.append(row)
    return rows


def spread(key, where, values):
    return {place: {key: value} for place, value in zip(where, values)}


ORDERS = ["worst_first", "worst_last"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst, met", [(40.01, False), (39.99, True)])
def test_f0_at_ictrl_min(order, worst, met):
    where = [(corner, "lo") for corner in CORNERS]
    values = [worst, 39.5, 38.0] if order == "worst_first" else [38.0, 39.5, worst]
    text, result, row = sizing.aims(aim_rows(spread("f0_mhz", where, values)))[0]

    assert result is met
    assert (row["corner"], row["end"]) == (where[0] if order == "worst_first" else where[-1])
    assert f"greatest {worst:.1f} MHz" in text


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst, met", [(119.99, False), (120.01, True)])
def test_f0_at_ictrl_max(order, worst, met):
    where = [(corner, "hi") for corner in CORNERS]
    values = [worst, 125.0, 140.0] if order == "worst_first" else [140.0, 125.0, worst]
    text, result, row = sizing.aims(aim_rows(spread("f0_mhz", where, values)))[1]

    assert result is met
    assert (row["corner"], row["end"]) == (where[0] if order == "worst_first" else where[-1])
    assert f"least {worst:.1f} MHz" in text


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst, met", [(0.0499, False), (0.0501, True)])
def test_least_damping(order, worst, met):
    where = [(corner, end) for corner in CORNERS for end in ENDS]
    others = [0.06, 0.08, 0.065, 0.09, 0.075]
    values = [worst] + others if order == "worst_first" else others + [worst]
    text, result, row = sizing.aims(aim_rows(spread("b_over_w0", where, values)))[2]

    assert result is met
    assert (row["corner"], row["end"]) == (where[0] if order == "worst_first" else where[-1])


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst, met", [(3.01, False), (2.99, True)])
def test_phi_at_tt(order, worst, met):
    where = [("tt", "lo"), ("tt", "hi")]
    values = [worst, 2.5] if order == "worst_first" else [2.5, worst]
    text, result, row = sizing.aims(aim_rows(spread("phi_deg", where, values)))[4]

    assert result is met
    assert (row["corner"], row["end"]) == (where[0] if order == "worst_first" else where[-1])


# Case Q2: the skew can peak inside the range, away from both ends.
@pytest.mark.parametrize("phi, met", [(3.01, False), (2.99, True)])
def test_phi_at_tt_inside_the_range(phi, met):
    changes = spread("phi_deg", [("tt", "lo"), ("tt", "p3"), ("tt", "hi")], [2.9, phi, 2.8])
    text, result, row = sizing.aims(aim_rows(changes))[4]

    assert result is met
    assert (row["corner"], row["end"]) == ("tt", "p3")


# The ceiling holds the worst point, the least b/W0, so that start-up is not bought with far
# more damping than it needs; the greatest point is printed and judged by nothing.
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("least, met", [(0.1001, False), (0.0999, True)])
def test_ceiling_on_the_least_damping(order, least, met):
    where = [(corner, end) for corner in CORNERS for end in POINTS]
    others = [0.11 + 0.003 * index for index in range(len(where) - 1)]
    values = [least] + others if order == "worst_first" else others + [least]
    text, result, row = sizing.aims(aim_rows(spread("b_over_w0", where, values)))[3]

    assert result is met
    assert (row["corner"], row["end"]) == (where[0] if order == "worst_first" else where[-1])


def test_greatest_damping_is_printed_not_judged():
    where = [(corner, end) for corner in CORNERS for end in ENDS]
    values = [0.06, 0.08, 0.065, 0.3, 0.075, 0.07]
    text, result, row = sizing.aims(aim_rows(spread("b_over_w0", where, values)))[3]

    assert result is True
    assert (row["corner"], row["end"]) == ("tt", "lo")
    assert "greatest 0.300 at ss hi" in text


# COMPARE

def nominal():
    ota_ac, osc = {}, {}
    for corner in CORNERS:
        points = {point: terms(corner, point) for point in POINTS}
        ota_ac[corner] = ota_ac_figures(points)
        osc[corner] = osc_figures({end: points[end] for end in ENDS})
    return sizing.predict(ota_ac), osc


def test_consistent_figures_agree_everywhere():
    rows, osc = nominal()
    checks = sizing.compare(rows, osc)

    assert [(check["corner"], check["end"]) for check in checks] == \
        [(corner, end) for corner in CORNERS for end in ENDS]
    for check in checks:
        assert check["agrees"]
        assert check["f_error_pct"] == pytest.approx(0, abs=1e-9)
        assert check["phi_error_deg"] == pytest.approx(0, abs=1e-9)
        assert check["loss_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("figure, key, shift, agrees", [
    ("b0_f_mhz", "f_error_pct", 15.01, False),
    ("b0_f_mhz", "f_error_pct", -15.01, False),
    ("b0_f_mhz", "f_error_pct", 14.99, True),
    ("b0_f_mhz", "f_error_pct", -14.99, True),
    ("b0_loss_us", "loss_error_pct", 15.01, False),
    ("b0_loss_us", "loss_error_pct", -15.01, False),
    ("b0_loss_us", "loss_error_pct", 14.99, True),
    ("b0_loss_us", "loss_error_pct", -14.99, True),
    ("b0_phi_deg", "phi_error_deg", 0.501, False),
    ("b0_phi_deg", "phi_error_deg", -0.501, False),
    ("b0_phi_deg", "phi_error_deg", 0.499, True),
    ("b0_phi_deg", "phi_error_deg", -0.499, True),
])
def test_tolerance_edges(figure, key, shift, agrees):
    rows, osc = nominal()
    name = f"{figure}_hi"
    if figure == "b0_phi_deg":
        osc["ss"][name] -= shift
    else:
        osc["ss"][name] /= 1 + shift / 100

    checks = {(check["corner"], check["end"]): check for check in sizing.compare(rows, osc)}
    assert checks["ss", "hi"][key] == pytest.approx(shift, rel=1e-6)
    assert checks["ss", "hi"]["agrees"] is agrees
    assert all(check["agrees"] for place, check in checks.items() if place != ("ss", "hi"))


@pytest.mark.parametrize("figure", ["b0_f_mhz_lo", "b0_loss_us_lo"])
def test_transient_that_did_not_oscillate_is_refused(figure):
    rows, osc = nominal()
    osc["ff"][figure] = 0.0
    with pytest.raises(sizing.InputError, match="osc ff lo"):
        sizing.compare(rows, osc)


# MAIN

def test_consistent_study_exits_0(tmp_path):
    result = run(study(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sizing: 6 points compared, 0 failed" in result.stdout
    assert "FAIL" not in result.stdout
    assert "NOT MET" not in result.stdout
    assert result.stderr == ""


def test_missed_aim_exits_1(tmp_path):
    result = run(study(tmp_path, {("ss", "lo"): 45.0}))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "sizing: FAIL f0 at ICTRL_min <= 40 MHz: greatest 45.0 MHz" in result.stdout
    assert "- NOT MET: f0 at ICTRL_min <= 40 MHz: greatest 45.0 MHz (ss, lo)" in result.stdout
    assert "sizing: 6 points compared, 1 failed" in result.stdout


def test_disagreeing_transient_exits_1(tmp_path):
    folder = study(tmp_path)
    path = log(folder, "osc", "ff")
    reprint(path, "b0_f_mhz_hi", repr(printed(path, "b0_f_mhz_hi") * 0.8))

    result = run(folder)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "sizing: FAIL equation (4) and the transient disagree at ff hi" in result.stdout
    assert "sizing: 6 points compared, 1 failed" in result.stdout


def test_missing_folder_exits_2(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode == 2
    assert result.stderr.startswith("sizing: cannot read")
    assert "points compared" not in result.stdout


@pytest.mark.parametrize("bench, corner, run_name", [
    ("osc", "ss", "nominal"), ("large", "ff", "nominal"), ("ota_ac", "ff", "halfw")])
def test_missing_corner_log_exits_2(tmp_path, bench, corner, run_name):
    folder = study(tmp_path)
    path = log(folder, bench, corner, run_name)
    path.unlink()

    result = run(folder)
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("sizing: cannot read")
    assert str(path) in result.stderr
    assert "points compared" not in result.stdout


@pytest.mark.parametrize("bench, corner, name, text, message", [
    ("ota_ac", "tt", "net_c2_ff_hi", "1.2e3fF", "is not a number"),
    ("osc", "ss", "b0_phi_deg_lo", "inf", "is not finite"),
    ("headroom", "ff", "margin_mv_lo", "--", "is not a number"),
    ("ota_ac", "ss", "net_w1_mhz_lo", "0", "w1 must be positive"),
    ("ota_ac", "ff", "net_loss1_us_hi", "1.0", "g1 must be zero or positive"),
    ("ota_ac", "tt", "ota4_w_mhz_lo", "0", "ota4_w_mhz_lo must be positive"),
], ids=["not_a_number", "inf", "dashes", "zero_w1", "negative_g1", "zero_w4"])
def test_garbled_figure_exits_2(tmp_path, bench, corner, name, text, message):
    folder = study(tmp_path)
    reprint(log(folder, bench, corner), name, text)

    result = run(folder)
    assert "Traceback" not in result.stderr
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("sizing: ")
    assert message in result.stderr
    assert "points compared" not in result.stdout


def test_missing_figure_exits_2(tmp_path):
    folder = study(tmp_path)
    path = log(folder, "large", "tt")
    path.write_text(re.sub(r"^hd3_pct_300mvpp_hi = \S+\n", "", path.read_text(), flags=re.M))

    result = run(folder)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "large tt: hd3_pct_300mvpp_hi missing" in result.stderr


def test_zero_g2_study_is_reported(tmp_path):
    result = run(study(tmp_path, g2=0.0))
    assert "Traceback" not in result.stderr
    assert result.returncode == 0, result.stdout + result.stderr


def test_zero_ota_conductance_does_not_crash(tmp_path):
    folder = study(tmp_path)
    reprint(log(folder, "ota_ac", "tt"), "ota1_g_us_lo", "0")

    result = run(folder)
    assert "Traceback" not in result.stderr
    assert result.returncode == 0, result.stdout + result.stderr
    assert "| tt | lo | OTA1 | " in result.stdout and " | 0.00 | inf | " in result.stdout


# The crossings run the study's own range; only the extra cold run halves the amplitude.
def test_crossings_keep_the_study_range():
    study = tomllib.loads((ROOT / "analysis/sizing.toml").read_text())["corner"]
    crossings = tomllib.loads((ROOT / "analysis/crossings_sizing.toml").read_text())["corner"]
    params = study[0]["params"]
    assert all(corner["params"] == params for corner in study)
    assert len(crossings) == 5
    for corner in crossings:
        expected = dict(params, amplitude=params["amplitude"] / 2) \
            if corner["name"] == "ss_cold_200mvpp" else params
        assert corner["params"] == expected, corner["name"]

