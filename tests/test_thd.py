import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from analysis import thd, waves
from decks import ROOT, run_deck

F = 80e6
STEP = 1 / F / 200


def sine(time, amplitude, hd2, hd3, frequency=F, phase=0.0):
    angle = 2 * np.pi * frequency * time + phase
    return 0.81 + amplitude * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))


# A THD of total % split between HD2 and HD3 in the ratio 2 : 2.1
def split(total):
    hd2 = total / 100 * 2 / math.hypot(2, 2.1)
    return hd2, math.sqrt((total / 100) ** 2 - hd2 ** 2)


def write_run(folder, outi, outq, cycles=30, frequency=F, ictrl_ua=26.7, runs=1):
    time = np.arange(round(cycles / frequency / STEP) + 1) * STEP
    rows = np.column_stack([time, outi(time), outq(time)])
    np.savetxt(folder / f"thd_{runs}.dat", rows, header="time v(outi) v(outq)", comments="", fmt="%.12e")
    log = "".join(f"thd_run {run}: ICTRL {ictrl_ua:g} uA at {frequency / 1e6:g} MHz\n"
                  for run in range(1, runs + 1))
    (folder / "run.log").write_text(log + f"thd_runs = {runs}\n")


def post(folder):
    return subprocess.run([sys.executable, "-m", "analysis.thd", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result, name):
    return [float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
            if key == name]


# THD ON EACH OUTPUT, BOTH ORDERS
@pytest.mark.parametrize("outi_pct, outq_pct", [(2.9, 3.1), (3.1, 2.9)])
def test_thd_each_output(tmp_path, outi_pct, outq_pct):
    write_run(tmp_path, lambda t: sine(t, 0.13, *split(outi_pct)),
              lambda t: sine(t, 0.14, *split(outq_pct), phase=-np.pi / 2))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "thd_pct") == pytest.approx([outi_pct, outq_pct], abs=0.005)
    assert printed(result, "hd2_pct") == pytest.approx([split(outi_pct)[0] * 100, split(outq_pct)[0] * 100],
                                                       abs=0.005)
    assert printed(result, "thd_f_mhz") == pytest.approx([80.0], rel=1e-5)
    assert printed(result, "thd_ictrl_ua") == [26.7]
    assert printed(result, "thd_search_steps") == [0]


# The record holds 30.37 cycles; the windows run from crossing to crossing.
def test_thd_record_of_part_cycles(tmp_path):
    write_run(tmp_path, lambda t: sine(t, 0.13, *split(2.9)), lambda t: sine(t, 0.13, 0.0, 0.04),
              cycles=30.37)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "thd_pct") == pytest.approx([2.9, 4.0], abs=0.005)


def test_thd_window_not_whole_cycles():
    time = np.arange(0, 12 / F, STEP)
    values = sine(time, 0.13, 0.02, 0.0)
    assert thd.harmonics(time, values, (0.0, 10 / F), F)[1] / 0.13 == pytest.approx(0.02, rel=1e-3)
    with pytest.raises(waves.InputError, match="not a whole number"):
        thd.harmonics(time, values, (0.0, 10.3 / F), F)


# TARGET, DRIFT AND A DEAD OSCILLATOR: each just inside and just past its limit
@pytest.mark.parametrize("share, judged", [(0.0045, True), (0.0055, False), (-0.0045, True), (-0.0055, False)])
def test_thd_off_target(tmp_path, share, judged):
    frequency = F * (1 + share)
    write_run(tmp_path, lambda t: sine(t, 0.13, 0.01, 0.0, frequency),
              lambda t: sine(t, 0.13, 0.01, 0.0, frequency, -np.pi / 2), frequency=frequency)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "thd_pct") == pytest.approx([1.0, 1.0] if judged else [100.0, 100.0], abs=0.005)
    assert printed(result, "thd_f_mhz") == pytest.approx([frequency / 1e6], rel=1e-5)


# The amplitude grows by the given share over each window of 10 cycles.
@pytest.mark.parametrize("growth, judged", [(0.019, True), (0.021, False)])
def test_thd_drift(tmp_path, growth, judged):
    def growing(t):
        return 0.81 + 0.13 * (1 + growth) ** (t * F / 10) * np.sin(2 * np.pi * F * t)
    write_run(tmp_path, growing, lambda t: sine(t, 0.13, 0.0, 0.0))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (printed(result, "thd_pct")[0] < 3) == judged


def test_thd_dead(tmp_path):
    write_run(tmp_path, lambda t: 0.81 + 0.005 * np.sin(2 * np.pi * F * t), lambda t: sine(t, 0.13, 0.0, 0.0))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result, "thd_pct") == [100.0, 100.0]


# MISSING OR GARBLED INPUT
def test_thd_missing_data(tmp_path):
    (tmp_path / "run.log").write_text("thd_run 1: ICTRL 26.7 uA at 80 MHz\nthd_runs = 1\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_thd_garbled_data(tmp_path):
    write_run(tmp_path, lambda t: sine(t, 0.13, 0.01, 0.0), lambda t: sine(t, 0.13, 0.01, 0.0))
    path = tmp_path / "thd_1.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("log", ["thd_runs = 1\n", "thd_run 1: ICTRL 26.7 uA at 80 MHz\n",
                                 "thd_run 1: ICTRL nan uA at 80 MHz\nthd_runs = 1\n"])
def test_thd_garbled_log(tmp_path, log):
    write_run(tmp_path, lambda t: sine(t, 0.13, 0.01, 0.0), lambda t: sine(t, 0.13, 0.01, 0.0))
    (tmp_path / "run.log").write_text(log)
    assert post(tmp_path).returncode != 0


# AGAINST NGSPICE'S FOURIER
# A clipped, offset sine on its own: ngspice's fourier takes the last period of the run and
# its harmonics 2 to 9, the post script's spectrum ten whole cycles.
def test_thd_against_fourier(tmp_path):
    deck = "\n".join([
        "* fourier against analysis/thd.py",
        "B1 x 0 V = 0.81 + 0.1*tanh(2.5*sin(2*pi*80meg*time) + 0.4)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 62.5p 375n 0 62.5p",
        "fourier 80meg v(x)",
        "wrdata wave.dat v(x)",
        ".endc",
        ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    found = re.findall(r"THD:\s*(\S+)\s*%", run.stdout)
    assert len(found) == 1, run.stdout[-3000:]
    data = waves.read(tmp_path / "wave.dat", ["time", "v(x)"])
    amplitudes = thd.harmonics(data["time"], data["v(x)"], (365e-9 - 10 / F, 365e-9), F)
    assert thd.thd_pct(amplitudes) == pytest.approx(float(found[0]), rel=0.01)
    assert thd.thd_pct(amplitudes) > 10


# THE DECK'S SEARCH on a stand-in whose frequency follows ICTRL with a slope of one
HZ_PER_AMP = 80e6 / 25e-6


def standin(frequency, outi="0.13", outq="0.14", start=None):
    return "\n".join([
        f".include {ROOT / 'benches' / 'taco_range.sp'}",
        f".lib {ROOT / 'benches' / 'thd_start.lib'} tt",
        f".param thd_ictrl_start={start:g}" if start else "",
        ".subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ",
        "RI ICTRL VSS 10k",
        "RS VDD VSS 14k",
        f"BI OUTI VSS V = 0.81 + {outi}*(sin(2*pi*({frequency})*time) + 0.02*cos(4*pi*({frequency})*time))",
        f"BQ OUTQ VSS V = 0.81 + {outq}*sin(2*pi*({frequency})*time - pi/2)",
        ".ends", ""])


def deck_run(tmp_path, frequency, **options):
    run = run_deck(ROOT / "benches" / "thd.sp", tmp_path, standin(frequency, **options))
    assert run.returncode == 0, run.stderr[-2000:]
    assert not re.search(r"^Error", run.stdout + run.stderr, re.M)
    (tmp_path / "run.log").write_text(run.stdout)
    searched = [(float(current), float(f)) for current, f in
                re.findall(r"^thd_run \d+: ICTRL (\S+) uA at (\S+) MHz", run.stdout, re.M)]
    return searched, post(tmp_path)


# From 26.7 uA, above the stand-in's 25 uA, and from 23 uA below it (the .lib's start moved
# by a .param after it)
@pytest.mark.parametrize("start", [None, 23e-6])
def test_thd_deck_search(tmp_path, start):
    searched, result = deck_run(tmp_path, f"{HZ_PER_AMP:g}*v(ICTRL)/10k", start=start)
    assert searched[0][0] == pytest.approx(start * 1e6 if start else 26.7)
    assert result.returncode == 0, result.stderr
    assert 2 <= len(searched) <= 4
    current, frequency = searched[-1]
    assert abs(frequency / 80 - 1) <= 0.005
    assert printed(result, "thd_pct") == pytest.approx([2.0, 0.0], abs=0.01)
    assert printed(result, "thd_ictrl_ua") == pytest.approx([current], rel=1e-5)
    assert printed(result, "thd_search_steps") == [len(searched) - 1]


# A frequency that ICTRL does not move: just inside the tolerance the first run is judged, just
# outside it the search spends its three steps and the row reads a failing figure.
@pytest.mark.parametrize("share, runs, judged", [(0.0045, 1, True), (0.0055, 4, False)])
def test_thd_deck_stuck(tmp_path, share, runs, judged):
    searched, result = deck_run(tmp_path, f"{80e6 * (1 + share):.10g}")
    assert result.returncode == 0, result.stderr
    assert len(searched) == runs
    assert printed(result, "thd_pct") == ([pytest.approx(2.0, abs=0.01), pytest.approx(0.0, abs=0.01)]
                                          if judged else [100.0, 100.0])


def test_thd_deck_dead(tmp_path):
    searched, result = deck_run(tmp_path, f"{HZ_PER_AMP:g}*v(ICTRL)/10k", outi="0", outq="0")
    assert result.returncode == 0, result.stderr
    assert len(searched) == 1 and searched[0][1] == 0
    assert printed(result, "thd_pct") == [100.0, 100.0]
    assert printed(result, "thd_f_mhz") == [0.0]


# THE CORNER'S DECK, as signoff runs the command: a header and netlist of its own, the corner's
# section of the table
def corner_run(tmp_path, corner, standin_text):
    (tmp_path / "header.spice").write_text(".param vdd=1.4\n")
    (tmp_path / "cells.spice").write_text(standin_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER=corner)
    return subprocess.run(["tclsh", "benches/corner_run.tcl", "benches/thd.sp", "benches/thd_start.lib",
                           "analysis.thd"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_corner_run(tmp_path):
    text = standin(f"{HZ_PER_AMP:g}*v(ICTRL)/10k").replace(f".lib {ROOT / 'benches' / 'thd_start.lib'} tt", "")
    result = corner_run(tmp_path, "ss", text)
    assert result.returncode == 0, result.stderr
    assert "(at ss)" in (tmp_path / "run.sp").read_text().splitlines()[0]
    assert re.search(r"^thd_run 1: ICTRL 32.25 uA", (tmp_path / "run.log").read_text(), re.M)
    assert printed(result, "thd_pct") == pytest.approx([2.0, 0.0], abs=0.01)


def test_corner_run_unknown_corner(tmp_path):
    result = corner_run(tmp_path, "ss_cold", standin("80meg"))
    assert result.returncode != 0
    assert "no section for corner ss_cold" in result.stderr


def test_corner_run_ngspice_error(tmp_path):
    result = corner_run(tmp_path, "tt", ".subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ\n"
                        "X1 OUTI VSS nokit_resistor\n.ends\n")
    assert result.returncode != 0
    assert "ngspice" in result.stderr
