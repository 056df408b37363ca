import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from analysis import limiter_df
from decks import ROOT

LEVEL = 0.815
VCM = 0.81
PEAKS = (25, 50, 75, 100, 125, 150)
OWN_MHZ = (20.0, 150.0)


def plan(margin=False, cycles=3):
    """[(end, kind, f_mhz, a_mv, cycles)] in the deck's order."""
    tones = []
    for end, own in enumerate(OWN_MHZ, 1):
        kinds = [("slow", 1.0, 2), ("own", own, cycles)]
        if margin and end == 2:
            kinds.append(("margin", 1.25 * own, cycles))
        tones += [(end, kind, f_mhz, a_mv, count) for kind, f_mhz, count in kinds for a_mv in PEAKS]
    return tones


def write_run(folder, current, tones=None, drive=None):
    """current(t, u, f, tone) is the current into IN for u = v(in) - LEVEL; drive(tone) the
    drive's peak in V where it differs from the logged one."""
    tones = tones or plan()
    log = [f"df_end {end}: ICTRL {ictrl:g} uA, level {LEVEL:g} V, VCM {VCM:g} V\n"
           for end, ictrl in ((1, 6), (2, 60))]
    for index, tone in enumerate(tones, 1):
        end, kind, f_mhz, a_mv, cycles = tone
        frequency = f_mhz * 1e6
        time = np.arange(200 * cycles + 1) / (200 * frequency)
        peak = drive(tone) if drive else a_mv / 1e3
        u = peak * np.sin(2 * np.pi * frequency * time)
        rows = np.column_stack([time, LEVEL + u, -current(time, u, frequency, tone)])
        np.savetxt(folder / f"df_{index}.dat", rows, header="time v(in) i(vin)", comments="", fmt="%.12e")
        log.append(f"df_tone {index}: end {end}, {kind}, {f_mhz:g} MHz, {a_mv:g} mV, {cycles} cycles\n")
    (folder / "run.log").write_text("".join(log) + f"df_tones = {len(tones)}\n")
    return tones


def post(folder):
    return subprocess.run([sys.executable, "-m", "analysis.limiter_df", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result, name):
    return [float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
            if key == name]


def resistor(ohms):
    return lambda t, u, f, tone: (LEVEL - VCM + u) / ohms


# RESISTOR, CAPACITOR AND SQUARE LAW
def test_resistor(tmp_path):
    write_run(tmp_path, resistor(10e3))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "df_g_us") == pytest.approx([100.0] * 24, rel=1e-6)
    assert printed(result, "df_b_us") == pytest.approx([0.0] * 24, abs=1e-6)
    assert printed(result, "df_idc_ua") == pytest.approx([0.5] * 24, rel=1e-6)
    assert printed(result, "df_ih2_ua") == pytest.approx([0.0] * 24, abs=1e-6)
    assert printed(result, "df_vcm_v") == [VCM, VCM]
    assert printed(result, "df_offset_mv") == pytest.approx([5.0, 5.0])
    assert printed(result, "speed_ratio") == pytest.approx([1.0, 1.0])
    assert printed(result, "speed_ratio_ff_margin") == []
    assert printed(result, "df_unsteady") == [0]


def test_print_order(tmp_path):
    tones = write_run(tmp_path, resistor(10e3), plan(margin=True))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^(\w+) = ", result.stdout, re.M)
    each_tone = ["df_f_mhz", "df_a_mv", "df_g_us", "df_b_us", "df_idc_ua", "df_ih2_ua"]
    assert names == (["df_vcm_v", "df_offset_mv"] * 2 + each_tone * len(tones)
                     + ["speed_ratio", "speed_ratio", "speed_ratio_ff_margin", "df_unsteady"])
    assert printed(result, "df_f_mhz") == pytest.approx([tone[2] for tone in tones])
    assert printed(result, "df_a_mv") == pytest.approx([tone[3] for tone in tones])
    assert printed(result, "speed_ratio_ff_margin") == pytest.approx([1.0])


def test_capacitor(tmp_path):
    farads = 60e-15
    tones = write_run(tmp_path, lambda t, u, f, tone:
                      1e-4 * u + farads * 2 * np.pi * f * tone[3] / 1e3 * np.cos(2 * np.pi * f * t))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "df_b_us") == pytest.approx([2 * np.pi * tone[2] * 1e6 * farads * 1e6 for tone in tones],
                                                       rel=1e-4)
    assert printed(result, "df_g_us") == pytest.approx([100.0] * 24, rel=1e-4)


def test_square_law(tmp_path):
    k = 0.02                    # A/V2
    tones = write_run(tmp_path, lambda t, u, f, tone: 50e-6 * u + k * u ** 2)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    half = [k * (tone[3] / 1e3) ** 2 / 2 * 1e6 for tone in tones]
    assert printed(result, "df_idc_ua") == pytest.approx(half, rel=1e-4)
    assert printed(result, "df_ih2_ua") == pytest.approx(half, rel=1e-3)
    assert printed(result, "df_g_us") == pytest.approx([50.0] * 24, rel=1e-4)
    assert printed(result, "df_b_us") == pytest.approx([0.0] * 24, abs=1e-3)


# A limiter that conducts at 1 MHz only, at each end
def test_slow_limiter(tmp_path):
    write_run(tmp_path, lambda t, u, f, tone: (300e-6 if tone[1] == "slow" else 10e-6) * u)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "speed_ratio") == pytest.approx([1 / 30, 1 / 30])


# G AT 1 MHZ AGAINST THE FLOOR OF 1 uS: just above it the ratio is judged, just below it reads 0
@pytest.mark.parametrize("slow_us, ratio", [(1.01, 0.9 / 1.01), (0.99, 0.0)])
def test_floor(tmp_path, slow_us, ratio):
    write_run(tmp_path, lambda t, u, f, tone: (slow_us if tone[1] == "slow" else 0.9) * 1e-6 * u)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "speed_ratio") == pytest.approx([ratio, ratio], abs=1e-6)
    assert ("below the 1 uS floor" in result.stderr) == (ratio == 0)


# STEADINESS OF EACH TONE: G of end 1's own 50 mV tone steps between its last two cycles, against
# 1 % of |Y| plus 0.1 uS (1.1 uS at 100 uS); the speed ratios do not use it.
@pytest.mark.parametrize("step_us, steady", [(1.0, True), (1.2, False)])
def test_unsteady(tmp_path, step_us, steady):
    def current(t, u, f, tone):
        if tone[:2] != (1, "own") or tone[3] != 50:
            return 100e-6 * u
        return np.where(t < (tone[4] - 1) / f, 100e-6 - step_us * 1e-6, 100e-6) * u
    write_run(tmp_path, current)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "speed_ratio") == pytest.approx([1.0, 1.0])
    assert printed(result, "df_unsteady") == [0 if steady else 1]
    assert ("did not settle" in result.stderr) != steady


# STEADINESS OF A SPEED RATIO'S TONES: G of the 100 mV tone of the given kind at end 2 steps
# between its last two cycles, against 1 % of G at 1 MHz (0.3 uS at 30 uS), while the tone's
# admittance stays within its own 1 % plus 0.1 uS
@pytest.mark.parametrize("kind", ["own", "slow"])
@pytest.mark.parametrize("step_us, judged", [(0.28, True), (0.32, False)])
def test_ratio_unsteady(tmp_path, kind, step_us, judged):
    def current(t, u, f, tone):
        if tone[:2] != (2, kind) or tone[3] != 100:
            return 30e-6 * u
        return np.where(t < (tone[4] - 1) / f, 30e-6 - step_us * 1e-6, 30e-6) * u
    write_run(tmp_path, current)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "speed_ratio") == pytest.approx([1.0, 1.0 if judged else 0.0])
    assert printed(result, "df_unsteady") == [0]
    assert ("more than 1 % of G at 1 MHz" in result.stderr) != judged


# THE DRIVE against the logged peak, within 1 %
@pytest.mark.parametrize("share, judged", [(0.009, True), (0.011, False)])
def test_drive(tmp_path, share, judged):
    write_run(tmp_path, resistor(10e3),
              drive=lambda tone: tone[3] / 1e3 * (1 + share if tone[3] == 150 else 1))
    result = post(tmp_path)
    assert (result.returncode == 0) == judged, result.stderr
    assert judged or "the drive's peak" in result.stderr


# MISSING OR GARBLED INPUT
def test_missing_data(tmp_path):
    write_run(tmp_path, resistor(10e3))
    (tmp_path / "df_7.dat").unlink()
    result = post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr and result.stdout == ""


def test_missing_log(tmp_path):
    write_run(tmp_path, resistor(10e3))
    (tmp_path / "run.log").unlink()
    assert post(tmp_path).returncode != 0


def test_garbled_data(tmp_path):
    write_run(tmp_path, resistor(10e3))
    path = tmp_path / "df_3.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cut_record(tmp_path):
    write_run(tmp_path, resistor(10e3))
    path = tmp_path / "df_10.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "cycles" in result.stderr


# The record's end against the logged count of cycles, within 1 % of a cycle
@pytest.mark.parametrize("extra, judged", [(1, True), (3, False)])
def test_record_end(tmp_path, extra, judged):
    write_run(tmp_path, resistor(10e3))
    path = tmp_path / "df_10.dat"
    lines = path.read_text().splitlines()
    time = [float(line.split()[0]) for line in lines[-2:]]
    added = [f"{time[1] + (index + 1) * (time[1] - time[0]):.12e} {lines[-1].split(None, 1)[1]}" for index in range(extra)]
    path.write_text("\n".join(lines + added) + "\n")
    result = post(tmp_path)
    assert (result.returncode == 0) == judged, result.stderr
    assert judged or "cycles" in result.stderr


@pytest.mark.parametrize("change", [
    ("df_tones = 24", "df_tones = 23"),
    ("df_tones = 24\n", ""),
    ("df_tone 4: end 1, slow, 1 MHz, 100 mV, 2 cycles", "df_tone 4: end 1, slow, 1 MHz, 100 mV"),
    ("df_tone 4: end 1, slow, 1 MHz, 100 mV", "df_tone 4: end 1, slow, 1 MHz, 90 mV"),
    ("df_tone 4: end 1, slow", "df_tone 4: end 3, slow"),
    ("df_tone 4: end 1, slow", "df_tone 4: end 1, fast"),
    ("df_end 2: ICTRL 60 uA, level 0.815 V, VCM 0.81 V", "df_end 2: ICTRL 60 uA, level nan V, VCM 0.81 V"),
    ("df_end 1: ICTRL 6 uA, level 0.815 V, VCM 0.81 V\n", ""),
])
def test_garbled_log(tmp_path, change):
    write_run(tmp_path, resistor(10e3))
    path = tmp_path / "run.log"
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    assert post(tmp_path).returncode != 0


# THE DECK through benches/corner_run.tcl with stand-in cells: 10 kohm and 50 fF from IN to VCM,
# and a bias block that holds VCM at 0.8 V
STANDIN = """\
.subckt cuarel_bias ICTRL EN NB VCM VDD VSS
RI ICTRL VSS 10k
VNB NB VSS 0.5
VCM VCM VSS 0.8
.ends
.subckt cuarel_limiter IN VCM NB VDD VSS
R1 IN VCM 10k
C1 IN VSS 50f
.ends
"""


def corner_run(tmp_path, corner, deck=ROOT / "benches" / "limiter_df.sp"):
    (tmp_path / "header.spice").write_text(f".param vdd=1.4\n.include {ROOT / 'benches' / 'taco_range.sp'}\n")
    (tmp_path / "cells.spice").write_text(STANDIN)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER=corner)
    return subprocess.run(["tclsh", "benches/corner_run.tcl", str(deck), "benches/limiter_df.lib",
                           "analysis.limiter_df"], cwd=ROOT, env=environment, capture_output=True, text=True)


def table(corner):
    text = (ROOT / "benches" / "limiter_df.lib").read_text()
    section = re.search(rf"^\.lib {corner}\n(.*?)^\.endl {corner}$", text, re.M | re.S)[1]
    return {name: value for name, value in re.findall(r"(\w+)=(\S+)", section)}


def megahertz(value):
    return float(value.replace("meg", "")) if value.endswith("meg") else float(value) / 1e6


# As committed, the row's 100 mV alone; with df_peak_first=1 and df_peak_last=6, every peak
@pytest.mark.parametrize("corner, peaks", [("tt", (100,)), ("ff", (100,)), ("ss", PEAKS), ("ff", PEAKS)])
def test_corner_run(tmp_path, corner, peaks):
    deck = ROOT / "benches" / "limiter_df.sp"
    if len(peaks) > 1:
        text = deck.read_text()
        assert "df_peak_first=4 df_peak_last=4" in text
        deck = tmp_path / "every_peak.sp"
        deck.write_text(text.replace("df_peak_first=4 df_peak_last=4", "df_peak_first=1 df_peak_last=6"))
    result = corner_run(tmp_path, corner, deck)
    assert result.returncode == 0, result.stderr
    assert f"(at {corner})" in (tmp_path / "run.sp").read_text().splitlines()[0]
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^(Error|Warning)", log, re.M)
    params = table(corner)
    margin = float(params["df_margin"])
    kinds = [1.0, megahertz(params["df_f_lo"]), 1.0, megahertz(params["df_f_hi"])]
    kinds += [margin * megahertz(params["df_f_hi"])] * (margin > 0)
    frequencies = [f for f in kinds for _ in peaks]
    assert printed(result, "df_f_mhz") == pytest.approx(frequencies, rel=1e-5)
    assert printed(result, "df_a_mv") == pytest.approx(list(peaks) * len(kinds))
    assert printed(result, "df_g_us") == pytest.approx([100.0] * len(frequencies), rel=1e-3)
    # ngspice's own integration leaves B at 1 MHz off by up to 0.002 uS, 2e-5 of |Y|.
    assert printed(result, "df_b_us") == pytest.approx([2 * math.pi * f * 50e-3 for f in frequencies],
                                                       rel=1e-3, abs=0.005)
    levels = [float(params["df_level_lo"]), float(params["df_level_hi"])]
    assert printed(result, "df_offset_mv") == pytest.approx([(level - 0.8) * 1e3 for level in levels], abs=1e-3)
    assert printed(result, "speed_ratio") == pytest.approx([1.0, 1.0], rel=1e-3)
    assert len(printed(result, "speed_ratio_ff_margin")) == (margin > 0)
    cycles = re.findall(r"^df_tone \d+: end \d, \w+, \S+ MHz, \S+ mV, (\d) cycles", log, re.M)
    assert cycles == [str(2 if f == 1.0 else 3) for f in frequencies]


def test_corner_run_unknown_corner(tmp_path):
    result = corner_run(tmp_path, "ss_cold")
    assert result.returncode != 0
    assert "no section for corner ss_cold" in result.stderr
