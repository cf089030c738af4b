"""Known answers for rx_quiet's settled value and departure (measure/rx.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import rx  # noqa: E402
from test_waves import clocked_waves, drift_waves  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402


def step_waves(path, valid_from=28):
    """outp - outn stepped to +30 mV over -12 mV at time 0, decaying with a 60 ns time constant."""
    def outs(t, n):
        diff = -0.012 + 0.030 * math.exp(-t / 60e-9)
        return [0.7 + diff / 2, 0.7 - diff / 2, 0.0]

    return clocked_waves(path, 100, set(), valid_from, extra=outs)


def test_step_and_decay_known_answer(tmp_path, capsys):
    print("a 30 mV step decaying onto -12 mV: settled near -11.97 mV, departure 3.61 mV at the first valid sample")
    path = step_waves(tmp_path / "w.dat")
    figures = rx.quiet(read_wrdata(path))[0]
    # the last eight mid-slot samples, 411 to 442 ns, still hold 0.03 mV of the decay
    assert figures["settled_mv"] == pytest.approx(-11.97, abs=0.01)
    # the first mid-slot sample after valid rises (124.4 ns) is at 126.6 ns: 30 exp(-2.11) less 0.03
    assert figures["departure_mv"] == pytest.approx(3.61, abs=0.02)
    assert rx.main(["rx.py", "quiet", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "settled_mv = -11.97" in printed and "departure_mv = 3.61" in printed


def test_swapped_outputs_flip_the_settled_sign_only(tmp_path):
    print("outn - outp instead of outp - outn: settled changes sign, departure stays")
    waves = read_wrdata(step_waves(tmp_path / "w.dat"))
    waves["outp"], waves["outn"] = waves["outn"], waves["outp"]
    figures = rx.quiet(waves)[0]
    assert figures["settled_mv"] == pytest.approx(11.97, abs=0.01)
    assert figures["departure_mv"] == pytest.approx(3.61, abs=0.02)


def test_departure_picks_the_largest_in_both_orders(tmp_path):
    print("the larger excursion first and positive, then last and negative; one before valid does not count")
    early_positive = drift_waves(tmp_path / "a.dat", {35: 0.009, 60: -0.004})
    assert rx.quiet(early_positive)[0]["departure_mv"] == pytest.approx(8.0, rel=1e-6)
    late_negative = drift_waves(tmp_path / "b.dat", {35: 0.004, 60: -0.009})
    assert rx.quiet(late_negative)[0]["departure_mv"] == pytest.approx(10.0, rel=1e-6)
    before_valid = drift_waves(tmp_path / "c.dat", {10: 0.05, 60: 0.003})
    assert rx.quiet(before_valid)[0]["departure_mv"] == pytest.approx(2.0, rel=1e-6)


def test_settled_is_the_mean_of_the_last_eight_decisions(tmp_path):
    print("9 mV in one of the last eight slots on a 1 mV floor: settled 2 mV, departure 7 mV")
    figures = rx.quiet(drift_waves(tmp_path / "w.dat", {95: 0.009}))[0]
    assert figures["settled_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["departure_mv"] == pytest.approx(7.0, rel=1e-6)
    earlier = rx.quiet(drift_waves(tmp_path / "e.dat", {91: 0.009}))[0]
    assert earlier["settled_mv"] == pytest.approx(1.0, rel=1e-6)
    assert earlier["departure_mv"] == pytest.approx(8.0, rel=1e-6)


def test_too_few_samples_a_missing_output_and_a_garbled_file_fail(tmp_path):
    print("fewer than eight samples after valid, no outn, and a garbled number all fail")
    with pytest.raises(MeasureError):
        rx.release([1e-9, 2e-9, 3e-9], [0.001, 0.002, 0.003], 0.0)
    with pytest.raises(MeasureError):
        rx.release([k * 1e-9 for k in range(20)], [0.001] * 20, 13.5e-9)
    waves = read_wrdata(step_waves(tmp_path / "w.dat"))
    del waves["outn"]
    with pytest.raises(MeasureError):
        rx.quiet(waves)
    garbled = tmp_path / "g.dat"
    lines = (tmp_path / "w.dat").read_text().splitlines()
    lines[-3] = lines[-3].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert rx.main(["rx.py", "quiet", str(garbled)]) == 1
