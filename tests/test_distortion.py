import numpy as np
import pytest

from analysis import distortion, waves

F = 80e6
W = 2 * np.pi * F
C = 1.2e-12


# Node waveforms and element currents. On OUTI a capacitance C turns the currents into exactly
# the waveform; OUTQ is left a pure sine, so only OTA2's shares are checked there. OTA1 passes OUTQ on linearly (gain g1 in quadrature)
# plus its own second harmonic, the limiter adds a second harmonic of its own, and OTA2 passes
# OUTI on with a third harmonic of its own.
def record(path, own_ota1=0.02, own_limiter=0.01, own_ota2=0.03):
    time = np.arange(0, 30 / F, 1 / F / 200)
    a1, a2 = 0.13, 0.14
    v2 = a2 * np.sin(W * time)
    g1 = C * W * a1 / a2
    ota1_own = own_ota1 * C * W * a1 * np.sin(2 * W * time)
    limiter = own_limiter * C * W * a1 * np.sin(2 * W * time + 0.3)
    # v1 from its capacitor: C dv1/dt = OTA1 (g1 on v2, 90 degrees ahead) + its own + limiter
    v1 = (a1 * np.sin(W * time + np.pi / 2)
          + (-own_ota1 * a1 / 2) * np.cos(2 * W * time)
          + (-own_limiter * a1 / 2) * np.cos(2 * W * time + 0.3))
    ota1 = g1 * a2 * np.cos(W * time) + ota1_own
    g2 = C * W * a2 / a1
    ota2_own = own_ota2 * C * W * a2 * np.sin(3 * W * time)
    # OTA2 passes v1 on, shifted back by 90 degrees at every order, as a capacitor's current lags
    shifted = (a1 * np.sin(W * time)
               + (-own_ota1 * a1 / 2) * np.sin(2 * W * time)
               + (-own_limiter * a1 / 2) * np.sin(2 * W * time + 0.3))
    ota2 = g2 * shifted + ota2_own
    columns = {"time": time, "v(outi)": 0.81 + v1, "v(outq)": 0.81 + v2, "v(vcm)": 0.81 + 0 * time,
               "i(vota1)": -ota1, "i(vota4)": 0 * time, "i(vlimiter)": -limiter,
               "i(vpark1)": 0 * time, "i(vota2)": -ota2, "i(vpark2)": 0 * time}
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="", fmt="%.12e")
    return path


def shares(result, node, label):
    return next(row[2] for row in result[node]["rows"] if row[0] == label)


def test_decompose(tmp_path):
    result = distortion.decompose(waves.read(record(tmp_path / "currents.dat"), distortion.COLUMNS))
    assert result["f_mhz"] == pytest.approx(80.0, rel=1e-4)
    outi = result["OUTI"]
    # each own second harmonic of current gives half of it on the node
    assert abs(shares(result, "OUTI", "OTA1 own")[0]) == pytest.approx(1.0, rel=0.01)
    assert abs(shares(result, "OUTI", "limiter")[0]) == pytest.approx(0.5, rel=0.01)
    assert abs(shares(result, "OUTI", "OTA1 passed on")[0]) == pytest.approx(0.0, abs=0.01)
    assert abs(outi["predicted"][0]) == pytest.approx(abs(outi["measured"][0]), rel=0.01)
    # OTA2: what OUTI carries is passed on, its own third harmonic gives a third on OUTQ
    assert abs(shares(result, "OUTQ", "OTA2 own")[1]) == pytest.approx(1.0, rel=0.01)
    assert abs(shares(result, "OUTQ", "OTA2 own")[0]) == pytest.approx(0.0, abs=0.01)
    assert result["ota2_current_pct"][1] == pytest.approx(3.0, rel=0.01)


# The larger own harmonic is OTA1's in one record and the limiter's in the other.
@pytest.mark.parametrize("ota1, limiter", [(0.02, 0.01), (0.01, 0.02)])
def test_decompose_both_orders(tmp_path, ota1, limiter):
    result = distortion.decompose(waves.read(record(tmp_path / "currents.dat", ota1, limiter),
                                             distortion.COLUMNS))
    assert abs(shares(result, "OUTI", "OTA1 own")[0]) == pytest.approx(ota1 * 50, rel=0.01)
    assert abs(shares(result, "OUTI", "limiter")[0]) == pytest.approx(limiter * 50, rel=0.01)


def test_report_runs(tmp_path):
    assert distortion.main([str(record(tmp_path / "currents.dat"))]) == 0


def test_missing_and_garbled(tmp_path, capsys):
    assert distortion.main([str(tmp_path / "none.dat")]) == 2
    path = record(tmp_path / "currents.dat")
    lines = path.read_text().splitlines()
    lines[1] = lines[1].split(" ", 1)[1]
    path.write_text("\n".join(lines) + "\n")
    assert distortion.main([str(path)]) == 2
    assert "values for" in capsys.readouterr().err


# Sources of the record's fundamentals: OUTI leads OUTQ by 90 degrees in the record.
def test_sines(tmp_path):
    data = waves.read(record(tmp_path / "currents.dat"), ("time", "v(outi)", "v(outq)"))
    lines = distortion.sines(data).splitlines()
    fields = [line.split("sin(")[1].rstrip(")").split() for line in lines]
    assert [line.split()[0] for line in lines] == ["Vouti", "Voutq"]
    assert [float(value) for value in fields[0]] == pytest.approx([0.81, 0.13, F, 0, 0, 90], abs=1e-3 * F)
    assert float(fields[0][5]) == pytest.approx(90, abs=0.01)
    assert float(fields[1][5]) == pytest.approx(0, abs=0.01)
    assert float(fields[0][1]) == pytest.approx(0.13, rel=1e-4)
    assert float(fields[1][1]) == pytest.approx(0.14, rel=1e-4)
    assert float(fields[1][0]) == pytest.approx(0.81, abs=1e-5)
