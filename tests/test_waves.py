"""Known answers for the waveform measurements (measure/waves.py, measure/rx.py)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import rx  # noqa: E402
from waves import (MeasureError, crossings, decisions, first_rise, read_wrdata, settle_time,  # noqa: E402
                   slot_samples, tone_amplitude, value_at)


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def uneven_times(stop, step):
    """Time points with uneven steps, as a simulator gives them."""
    t, times = 0.0, []
    while t <= stop:
        times.append(t)
        t += step * (0.5 + (len(times) % 3) / 2)
    return times


def test_tone_amplitude_known_answer_and_dc_rejected():
    t = uneven_times(400e-9, 0.1e-9)
    v = [0.3 + 0.0126 * math.cos(2 * math.pi * 5e6 * x + 0.7) + 0.004 * math.cos(2 * math.pi * 15e6 * x) for x in t]
    amp = tone_amplitude(t, v, 5e6, 100e-9, 300e-9)
    assert amp == pytest.approx(0.0126, rel=2e-3)  # a factor of 2 or a DC leak would be far off


def test_tone_amplitude_refuses_a_broken_window():
    t = uneven_times(400e-9, 0.1e-9)
    v = [math.sin(2 * math.pi * 5e6 * x) for x in t]
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 5e6, 100e-9, 250e-9)  # not a whole period
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 5e6, 300e-9, 500e-9)  # past the run


def test_crossings_direction_and_interpolation():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert crossings(t, v, 0.5, True) == [0.5, 2.5]
    assert crossings(t, v, 0.5, False) == [1.5, 3.5]
    assert first_rise(t, v, 0.5, after=1) == 2.5
    assert first_rise(t, v, 2) is None
    assert value_at(t, v, 2.25) == pytest.approx(0.25)


def test_settle_time_picks_the_last_excursion_in_either_order():
    times = list(range(10))
    assert settle_time(times, [0, 9, 1, 0.1, 0, 0, 0, 0, 0, 0], 0.5) == 3
    assert settle_time(times, [9, 0, 0, 0, 0, 0, -9, 0.2, 0, 0], 0.5) == 7  # a late negative excursion counts
    with pytest.raises(MeasureError):
        settle_time(times, [0, 0, 0, 0, 0, 0, 0, 0, 0, 1], 0.1, final=0.0)  # ends unsettled


def clocked_waves(path, slots, fire_slots, valid_from, t_en=5e-9, vddd=1.2, extra=None):
    """A slot clock with valid and dout as seq and cmp give them; dout fires in the given slots."""
    slot, rows = 4.444e-9, []
    steps = 40
    for k in range(slots * steps):
        t = k * slot / steps
        n, phase = divmod(k, steps)
        clk8 = vddd if phase < steps // 2 else 0.0
        valid = vddd if n >= valid_from else 0.0
        dout = vddd if n in fire_slots else 0.0
        row = [t, clk8, valid, dout, vddd if t >= t_en else 0.0, vddd]
        if extra:
            row += extra(t, n)
        rows.append(row)
    names = ["time", "clk8", "valid", "dout", "en", "vddd"] + (["outp", "outn", "det"] if extra else [])
    return write(path, names, rows)


def test_decisions_count_only_valid_fires(tmp_path):
    waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 60, {10, 30, 31}, 26))
    made = decisions(waves, 1.2, 0, 1)
    # dout is sampled just before edge n, so the fire held in slot n-1 is judged at edge n
    assert sum(fired for _, fired in made) == 2
    assert len(made) == 60 - 26  # the valid edges 26..59


def test_quiet_figures(tmp_path):
    def outs(t, n):
        diff = 0.05 * math.exp(-t / 20e-9)  # settles within 4 mV after about 51 ns
        return [0.7 + diff / 2, 0.7 - diff / 2, 0.0]

    waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 100, {50}, 28, extra=outs))
    figures, _ = rx.quiet(waves)
    assert figures["false_fires"] == 1
    assert figures["t_valid_rise_ns"] == pytest.approx(28 * 4.444 - 5, abs=0.2)
    assert figures["t_settle_ns"] == pytest.approx(55.2 - 5, abs=5)
    assert figures["t_valid_ns"] == pytest.approx(max(figures["t_valid_rise_ns"], figures["t_settle_ns"]))


def test_quiet_det_counts_only_inside_the_window(tmp_path):
    def outs_with_det(rise_at):
        return lambda t, n: [0.7, 0.7, 1.2 if t >= rise_at else 0.0]

    # enable at 5 ns: det at 300 ns is inside the 400 ns window, at 420 ns outside, never is none
    for rise_at, expected in [(300e-9, 1), (420e-9, 0), (1.0, 0)]:
        waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 100, set(), 28, extra=outs_with_det(rise_at)))
        assert rx.quiet(waves)[0]["det_fired"] == expected
    waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 100, set(), 28, extra=outs_with_det(300e-9)))
    del waves["det"]
    with pytest.raises(MeasureError):
        rx.quiet(waves)


def test_quiet_window_bounds_fires_and_det(tmp_path, capsys):
    print("a fire held in slot 40 and det at 180 ns: inside a 400 ns window, outside a 150 ns one")

    def outs(t, n):
        return [0.7, 0.7, 1.2 if t >= 180e-9 else 0.0]

    path = clocked_waves(tmp_path / "w.dat", 100, {40}, 28, extra=outs)
    waves = read_wrdata(path)
    long_window, short_window = rx.quiet(waves)[0], rx.quiet(waves, 150e-9)[0]
    assert (long_window["false_fires"], long_window["det_fired"]) == (1, 1)
    assert (short_window["false_fires"], short_window["det_fired"]) == (0, 0)
    assert (short_window["decisions"], long_window["decisions"]) == (7, 64)  # clk8 edges 28..34 and 28..91
    assert rx.main(["rx.py", "quiet", str(path), "--window", "150e-9"]) == 0
    assert "false_fires = 0" in capsys.readouterr().out
    assert rx.main(["rx.py", "quiet", str(path), "--window", "soon"]) == 2
    assert rx.main(["rx.py", "quiet", str(path), "--window", "-1e-7"]) == 2
    assert rx.main(["rx.py", "quiet", str(path), "--stop", "150e-9"]) == 2
    assert rx.main(["rx.py", "quiet", str(path), "--window", "500e-9"]) == 1  # past the run's end


def drift_waves(path, excursions):
    """Quiet outputs at +1 mV differential, with the given (slot, volts) excursions."""
    def outs(t, n):
        diff = excursions.get(n, 1e-3)
        return [0.7 + diff / 2, 0.7 - diff / 2, 0.0]

    return read_wrdata(clocked_waves(path, 100, set(), 28, extra=outs))


def test_quiet_drift_known_answer_in_both_orders_and_signs(tmp_path):
    # before valid (slot 10) and after 400 ns from enable (slot 95) do not count
    early_negative = drift_waves(tmp_path / "a.dat", {10: 0.05, 35: -0.005, 60: 0.003, 95: 0.04})
    assert rx.quiet(early_negative)[0]["drift_mv"] == pytest.approx(5.0, rel=1e-6)
    late_positive = drift_waves(tmp_path / "b.dat", {10: -0.05, 35: 0.003, 60: 0.0062, 95: -0.04})
    assert rx.quiet(late_positive)[0]["drift_mv"] == pytest.approx(6.2, rel=1e-6)
    late_negative = drift_waves(tmp_path / "c.dat", {35: 0.0021, 60: -0.0033})
    assert rx.quiet(late_negative)[0]["drift_mv"] == pytest.approx(3.3, rel=1e-6)


def test_quiet_drift_refuses_an_empty_window_and_a_missing_output(tmp_path):
    with pytest.raises(MeasureError):
        rx.drift([1e-9, 2e-9], [0.001, 0.002], 5e-9, 9e-9)
    waves = drift_waves(tmp_path / "w.dat", {})
    del waves["outn"]
    with pytest.raises(MeasureError):
        rx.quiet(waves)
    garbled = tmp_path / "g.dat"
    lines = (tmp_path / "w.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert rx.main(["rx.py", "quiet", str(garbled)]) == 1


def test_carrier_gain_and_detection(tmp_path):
    gain = 10 ** (52 / 20)  # 52 dB on the port's 316.2 uV

    def outs(t, n):
        diff = rx.INCIDENT_V * gain * math.sin(2 * math.pi * 5e6 * t)
        return [0.7 + diff / 2, 0.7 - diff / 2, 1.2 if t > 150e-9 else 0.0]

    waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 136, set(), 28, extra=outs))
    figures, missed = rx.carrier(waves)
    assert not missed
    assert figures["gain_db"] == pytest.approx(52, abs=0.05)
    assert figures["t_detect_ns"] == pytest.approx(145, abs=0.2)


def test_inverted_outputs_give_the_same_gain(tmp_path):
    def outs(t, n):
        diff = 0.1 * math.sin(2 * math.pi * 5e6 * t)
        return [0.7 - diff / 2, 0.7 + diff / 2, 0.0]

    figures, missed = rx.carrier(read_wrdata(clocked_waves(tmp_path / "w.dat", 136, set(), 28, extra=outs)))
    assert missed and "t_detect_ns" not in figures
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.1 / rx.INCIDENT_V), abs=0.05)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("time clk8\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad)
    short = tmp_path / "short.dat"
    short.write_text("time clk8\n0 0\n1e-9 1 5\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(short)
    noclock = write(tmp_path / "noclock.dat", ["time", "clk8", "valid", "dout", "en", "vddd"],
                    [[k * 1e-9, 0, 0, 0, 1.2 * (k > 5), 1.2] for k in range(500)])
    with pytest.raises(MeasureError):
        rx.quiet(read_wrdata(noclock))
    assert rx.main(["rx.py", "quiet", str(tmp_path / "absent.dat")]) == 1
    assert rx.main(["rx.py", "nonsense", str(bad)]) == 2


def test_slot_samples_phase(tmp_path):
    waves = read_wrdata(clocked_waves(tmp_path / "w.dat", 20, set(), 0))
    times, _ = slot_samples(waves, "valid", 1.2)
    assert times[1] - times[0] == pytest.approx(4.444e-9, rel=1e-3)
    assert times[0] == pytest.approx(1.5 * 4.444e-9, abs=0.1e-9)  # the clock starts high: its first rise opens slot 1
