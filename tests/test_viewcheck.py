import pytest

from analysis import viewcheck

TUNING = [("amp_mvpp", 200.0), ("amp_mvpp", 210.0), ("phase_err_deg", 0.40),
          ("point_f_mhz", 130.0), ("f_low_mhz", 130.0), ("f_high_mhz", 130.0),
          ("idd_top_ma", 0.650), ("dead_points", 0.0)]
STARTUP = [("startup_amp_mvpp", 220.0), ("startup_amp_mvpp", 230.0), ("settle_us", 0.210)]
THD = [("amp_mvpp", 270.0), ("hd2_pct", 4.1), ("hd3_pct", 2.3), ("thd_pct", 4.7),
       ("amp_mvpp", 280.0), ("hd2_pct", 2.4), ("hd3_pct", 2.5), ("thd_pct", 3.5),
       ("thd_f_mhz", 80.03), ("thd_ictrl_ua", 26.7), ("thd_search_steps", 0.0)]


def folder(tmp_path, name, lines, log="post.log"):
    path = tmp_path / name
    path.mkdir()
    (path / log).write_text("".join(f"{key} = {value:.12g}\n" for key, value in lines))
    return path


def changed(lines, index, value):
    return [(name, value if number == index else old) for number, (name, old) in enumerate(lines)]


def run(tmp_path, view, full):
    return viewcheck.main([str(folder(tmp_path, "view", view)), str(folder(tmp_path, "full", full))])


def test_same_figures_pass(tmp_path):
    assert run(tmp_path, TUNING, TUNING) == 0


def test_startup_figures_pass(tmp_path):
    assert run(tmp_path, STARTUP, changed(STARTUP, 2, 0.250)) == 0


# Each kind just inside and just past its tolerance, the view above and below the full run.
# (index into TUNING or STARTUP, the full figure, just inside, just past)
EDGES = [
    ("tuning", 3, 130.0, 130.0 * 1.0009, 130.0 * 1.0011),        # frequency, 0.1 %
    ("tuning", 5, 130.0, 130.0 * 1.0009, 130.0 * 1.0011),
    ("tuning", 0, 200.0, 200.0 * 1.0049, 200.0 * 1.0051),        # amplitude, 0.5 %
    ("tuning", 2, 0.40, 0.40 + 0.049, 0.40 + 0.051),             # phase, 0.05 degree
    ("tuning", 6, 0.650, 0.650 * 1.0099, 0.650 * 1.0101),        # current, 1 %
    ("startup", 0, 220.0, 220.0 * 1.0049, 220.0 * 1.0051),
    ("startup", 2, 0.210, 0.210 + 0.049, 0.210 + 0.051),         # one cycle at 20 MHz
    ("thd", 1, 4.1, 4.1 * 1.0199, 4.1 * 1.0201),                 # harmonics, 2 %
    ("thd", 6, 2.5, 2.5 * 1.0199, 2.5 * 1.0201),
    ("thd", 7, 3.5, 3.5 * 1.0199, 3.5 * 1.0201),
    ("thd", 8, 80.03, 80.03 * 1.0009, 80.03 * 1.0011),           # trimmed frequency, 0.1 %
    ("thd", 9, 26.7, 26.7 * 1.0009, 26.7 * 1.0011),
]


@pytest.mark.parametrize("bench,index,full,inside,past", EDGES)
@pytest.mark.parametrize("sense", [1, -1])
def test_tolerance_edges(tmp_path, bench, index, full, inside, past, sense):
    lines = {"tuning": TUNING, "startup": STARTUP, "thd": THD}[bench]
    lines = changed(lines, index, full)
    near = full + sense * (inside - full)
    far = full + sense * (past - full)
    (tmp_path / "in").mkdir()
    (tmp_path / "out").mkdir()
    assert run(tmp_path / "in", changed(lines, index, near), lines) == 0
    assert run(tmp_path / "out", changed(lines, index, far), lines) == 1


# A command bench's figures are in command.log; a folder with both logs is refused.
def test_command_log(tmp_path):
    view = folder(tmp_path, "view", THD, "command.log")
    full = folder(tmp_path, "full", changed(THD, 10, 1.0), "command.log")
    assert viewcheck.main([str(view), str(view)]) == 0
    assert viewcheck.main([str(view), str(full)]) == 1
    (full / "post.log").write_text("thd_pct = 4.7\n")
    assert viewcheck.main([str(view), str(full)]) == 2


def test_dead_point_differs(tmp_path):
    assert run(tmp_path, changed(TUNING, 7, 1.0), TUNING) == 1


# The tolerance is a share of the full run's figure, not of the view's: 0.5 % of 200 mVpp.
def test_share_of_full_run(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    assert run(tmp_path / "a", changed(TUNING, 0, 201.0), TUNING) == 0
    assert run(tmp_path / "b", TUNING, changed(TUNING, 0, 201.02)) == 1


# GARBLED OR MISSING INPUT
def test_missing_post_log(tmp_path):
    view = folder(tmp_path, "view", TUNING)
    (tmp_path / "full").mkdir()
    assert viewcheck.main([str(view), str(tmp_path / "full")]) == 2


def test_empty_post_log(tmp_path):
    assert run(tmp_path, TUNING, []) == 2


def test_different_figures(tmp_path):
    assert run(tmp_path, TUNING, TUNING[:-1]) == 2
    (tmp_path / "swapped").mkdir()
    assert run(tmp_path / "swapped", TUNING, TUNING[:2] + [TUNING[3], TUNING[2]] + TUNING[4:]) == 2


# The figures pair by their place: OUTI's amplitude against OUTI's, so swapped outputs fail.
def test_pairs_by_place(tmp_path):
    assert run(tmp_path, TUNING, [TUNING[1], TUNING[0]] + TUNING[2:]) == 1


def test_unknown_figure(tmp_path):
    assert run(tmp_path, [("gain_db", 1.0)], [("gain_db", 1.0)]) == 2


@pytest.mark.parametrize("text", ["amp_mvpp = abc\n", "amp_mvpp: 200\n", "tuning: no data\n"])
def test_garbled_line(tmp_path, text):
    view = folder(tmp_path, "view", TUNING)
    full = tmp_path / "full"
    full.mkdir()
    (full / "post.log").write_text(text)
    assert viewcheck.main([str(view), str(full)]) == 2
