"""Known answers for the filter core's pole measurement (measure/poles.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import poles  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402

NAMES = ["time", "ia", "da", "ch1p", "ch1n", "crap", "cran", "v2p", "v2n"]
RUN = 93e-9


def gate(t, windows, high=1.2):
    return high if any(on <= t < off for on, off in windows) else 0.0


def bench_waves(path, a1, a2, offset=0.0, runs=2, cm=0.35, swing=0.1):
    """The bench's two runs, with ideal sharing: CH1 at cm +- swing shares with an empty CRa
    (a1), which then dumps into an empty CH2 (1 - a2). offset is a differential step added to
    CH1 and CH2 at each share and dump whatever the signal, as charge injection would be."""
    rows = []
    t = 0.0
    while t <= runs * RUN:
        k = min(int(t // RUN), runs - 1)
        local = t - k * RUN
        sign = 1 if k == 0 else -1
        ia = gate(local, [(3e-9, 21e-9), (66e-9, 76e-9)])
        da = gate(local, [(3e-9, 21e-9), (79e-9, 89e-9)])
        v1 = sign * 2 * swing if local >= 45e-9 else 0.0
        cr = 0.0
        v2 = 0.0
        if local >= 66e-9:
            v1 = a1 * sign * 2 * swing + offset
            cr = v1 - offset
        if local >= 79e-9:
            v2 = (1 - a2) * cr + offset
            cr = v2 - offset
        rows.append([t, ia, da, cm + v1 / 2, cm - v1 / 2, cm + cr / 2, cm - cr / 2, cm + v2 / 2, cm - v2 / 2])
        t += 0.1e-9 if (local % 1e-9) < 0.5e-9 else 0.15e-9
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def test_known_poles(tmp_path):
    found = poles.figures(read_wrdata(bench_waves(tmp_path / "p.dat", 0.87, 0.52)))
    assert found["a1"] == pytest.approx(0.87, rel=1e-6)
    assert found["a2"] == pytest.approx(0.52, rel=1e-6)
    assert found["pole_error_pct"] == pytest.approx(4.0, rel=1e-4)  # a2: 0.52 against 0.5


def test_exact_poles_read_as_no_error(tmp_path):
    found = poles.figures(read_wrdata(bench_waves(tmp_path / "p.dat", 0.889, 0.5)))
    assert found["pole_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_injected_charge_cancels_between_runs(tmp_path):
    found = poles.figures(read_wrdata(bench_waves(tmp_path / "p.dat", 0.88, 0.505, offset=3e-3)))
    assert found["a1"] == pytest.approx(0.88, rel=1e-6)
    assert found["a2"] == pytest.approx(0.505, rel=1e-6)


@pytest.mark.parametrize("a1, a2, worst", [(0.88, 0.502, 100 * (1 - 0.88 / 0.889)),
                                           (0.888, 0.49, 2.0)])
def test_the_larger_error_is_taken_in_either_order(tmp_path, a1, a2, worst):
    found = poles.figures(read_wrdata(bench_waves(tmp_path / "p.dat", a1, a2)))
    assert found["pole_error_pct"] == pytest.approx(worst, rel=1e-4)


def test_one_run_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        poles.figures(read_wrdata(bench_waves(tmp_path / "p.dat", 0.88, 0.5, runs=1)))


def test_missing_column_is_refused(tmp_path):
    path = bench_waves(tmp_path / "p.dat", 0.88, 0.5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        poles.figures(read_wrdata(path))


def test_garbled_or_missing_file_fails_the_script(tmp_path, capsys):
    path = bench_waves(tmp_path / "p.dat", 0.88, 0.5)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert poles.main(["poles.py", str(path)]) == 1
    assert poles.main(["poles.py", str(tmp_path / "none.dat")]) == 1
    assert "=" not in capsys.readouterr().out
