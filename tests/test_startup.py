"""Known answers for the startup bench's figures (measure/startup.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import startup  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402

NAMES = ["time", "en", "vddd", "gmo", "outp", "outn", "vcm"]
T_EN = 10e-9


def approach(t, final, tau, start=0.0):
    age = max(0.0, t - T_EN)
    return final + (start - final) * math.exp(-age / tau)


def ripple(t, size):
    return size * math.sin(2 * math.pi * 900e6 * t + 0.3)


def write(path, rows, names=NAMES):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def run(path, gmo_tau, cm_tau, vcm_tau, stop=150e-9):
    rows = []
    for k in range(int(stop / 0.02e-9) + 1):
        t = k * 0.02e-9
        en = 1.2 if t >= T_EN else 0.0
        gmo = approach(t, 0.4, gmo_tau, start=1.2) + ripple(t, 0.03)  # falls from vdd, as lnta's does
        cm = approach(t, 0.7, cm_tau) + ripple(t, 0.01)
        vcm = approach(t, 0.7, vcm_tau)
        rows.append([t, en, 1.2, gmo, cm + 0.01, cm - 0.01, vcm])
    return write(path, rows)


def test_known_answer_through_lo_ripple(tmp_path):
    # 1 % of an exponential, judged on LO-period averages: tau x ln(step / 1 %), within a period
    found = startup.figures(read_wrdata(run(tmp_path / "s.dat", 5e-9, 8e-9, 2e-9)))
    print("figures", found)
    assert found["t_lnta_ns"] == pytest.approx(5 * math.log(200), abs=1.2)
    assert found["t_amp_ns"] == pytest.approx(8 * math.log(100), abs=1.2)


def test_the_later_of_cm_and_vcm_in_both_orders(tmp_path):
    cm_late = startup.figures(read_wrdata(run(tmp_path / "a.dat", 5e-9, 12e-9, 3e-9)))
    vcm_late = startup.figures(read_wrdata(run(tmp_path / "b.dat", 5e-9, 3e-9, 12e-9)))
    print("cm late", cm_late, "vcm late", vcm_late)
    assert cm_late["t_amp_ns"] == pytest.approx(12 * math.log(100), abs=1.2)
    assert vcm_late["t_amp_ns"] == pytest.approx(12 * math.log(100), abs=1.2)


def test_unsettled_missing_and_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup.figures(read_wrdata(run(tmp_path / "slow.dat", 5e-9, 60e-9, 2e-9)))  # still moving at the end
    assert startup.main(["startup.py", str(tmp_path / "absent.dat")]) == 1
    short = write(tmp_path / "short.dat", [[0, 0, 1.2, 0, 0, 0, 0], [1e-9, 1.2, 1.2, 0, 0, 0, 0]])
    assert startup.main(["startup.py", str(short)]) == 1
    rows = [[k * 1e-10, 1.2 if k > 10 else 0.0, 1.2, 0.4, 0.7, 0.7] for k in range(2000)]
    assert startup.main(["startup.py", str(write(tmp_path / "novcm.dat", rows, NAMES[:-1]))]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" ".join(NAMES) + "\n" + "".join(f"{k}e-10 0 1.2 0.4 0.7 0.7 0.7\n" for k in range(5))
                       + "6e-10 0 1.2 0.4 0.7 0.7 x\n")
    assert startup.main(["startup.py", str(garbled)]) == 1


def test_an_unsettled_transconductor_leaves_the_amplifier_figure(tmp_path, capsys):
    print("lnta still moving at the end, the amplifier settled: only t_amp_ns is printed")
    path = run(tmp_path / "lnta_slow.dat", 60e-9, 5e-9, 5e-9)
    assert startup.main(["startup.py", str(path)]) == 0
    out = capsys.readouterr()
    assert "t_amp_ns = " in out.out and "t_lnta_ns" not in out.out
    assert "no t_lnta_ns" in out.err
