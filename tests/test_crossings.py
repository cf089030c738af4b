"""Known answers for the crossings table (tools/crossings.py) and rx.py's shortened window."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import rx  # noqa: E402
from test_waves import clocked_waves  # noqa: E402
from waves import MeasureError, read_wrdata  # noqa: E402


def test_parse_figures_known_answer():
    print("a line as signoff sim prints it, with another bench's line before it")
    text = ("cmp_time x_sf: t_dec_ns=0.5\n"
            "cmp_time x_ss_hot: tc2=6.692e-09, t_dec_ns=1.089, p_cmp_uw=-43.13\n"
            "Not a sign-off.\n")
    figures = crossings.parse_figures(text, "cmp_time", "x_ss_hot")
    assert figures == {"tc2": 6.692e-09, "t_dec_ns": 1.089, "p_cmp_uw": -43.13}


def test_parse_figures_with_an_at_suffix():
    figures = crossings.parse_figures("rx_carrier tt_rf_phase_90.0: gain_db=50.5\n", "rx_carrier", "tt")
    assert figures == {"gain_db": 50.5}


def test_missing_and_garbled_lines_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("Not a sign-off.\n", "cmp_time", "x_sf")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("cmp_time x_sf: t_dec_ns=fast\n", "cmp_time", "x_sf")


def test_failed_run_is_written_as_failed(tmp_path):
    results = {"cmp_time-x_sf": ({}, "signoff sim exited 1"),
               "cmp_time-x_fs": ({"t_dec_ns": 1.2, "p_cmp_uw": 40.0}, None)}
    lines = crossings.table(results, "cmp_time", ["t_dec_ns", "p_cmp_uw"], ["x_sf", "x_fs", "x_ss_hot"])
    assert "failed: signoff sim exited 1" in lines[2]
    assert lines[3] == "| fs, 1.2 V, 27 C | 1.2 | 40 |"
    assert "failed: not run" in lines[4]


def test_rx_gain_before_a_stop_time(tmp_path):
    print("a tone of 52 dB until 300 ns, then 46 dB: the window before 300 ns reads 52 dB")

    def outs(t, n):
        gain = 10 ** ((52 if t < 300e-9 else 46) / 20)
        diff = rx.INCIDENT_V * gain * math.sin(2 * math.pi * 5e6 * t)
        return [0.7 + diff / 2, 0.7 - diff / 2, 0.0]

    path = clocked_waves(tmp_path / "w.dat", 136, set(), 28, extra=outs)
    waves = read_wrdata(path)
    assert rx.carrier(waves, 300e-9)[0]["gain_db"] == pytest.approx(52, abs=0.05)
    assert rx.carrier(waves)[0]["gain_db"] == pytest.approx(46, abs=0.05)
    with pytest.raises(MeasureError):
        rx.carrier(waves, 900e-9)  # past the run's end
    assert rx.main(["rx.py", "carrier", str(path), "--stop", "soon"]) == 2


def test_saved_results_round_trip(tmp_path):
    print("a run saved as json is read back, and a garbled one fails")
    (tmp_path / "cmp_time-x_sf.json").write_text('["cmp_time-x_sf", {"t_dec_ns": 1.2}, null]')
    (tmp_path / "cmp_time-x_fs.json").write_text('["cmp_time-x_fs", {}, "signoff sim exited 1"]')
    results = crossings.saved_results(tmp_path)
    assert results == {"cmp_time-x_sf": ({"t_dec_ns": 1.2}, None), "cmp_time-x_fs": ({}, "signoff sim exited 1")}
    (tmp_path / "bad.json").write_text('["cmp_time-x_sf", {"t_dec_ns": 1.2}')
    with pytest.raises(ValueError):
        crossings.saved_results(tmp_path)


def test_vector_figures_read_as_ranges():
    print("a vector figure prints as lowest..highest; three ends are garbled")
    figures = crossings.parse_figures("clkgen_phases x_sf: tlf=6.5e-08..8.6e-08, pd_ua=0.2\n", "clkgen_phases", "x_sf")
    assert figures == {"tlf": (6.5e-08, 8.6e-08), "pd_ua": 0.2}
    assert crossings.number((1.0, 2.5)) == "1 to 2.5"
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("clkgen_phases x_sf: tlf=1..2..3\n", "clkgen_phases", "x_sf")


def test_line_with_swept_parameters():
    text = "rx_carrier ss rf_phase=180.0 t_stop=4.25e-07: t_detect_ns=150.93, gain_db=47.718\n"
    assert crossings.parse_figures(text, "rx_carrier", "ss") == {"t_detect_ns": 150.93, "gain_db": 47.718}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text, "rx_carrier", "s")


def test_long_vectors_are_left_out():
    text = "clkgen_phases x_sf: tf=7.3352e-08 and 25 more, lo_duty_pct=49.9\n"
    assert crossings.parse_figures(text, "clkgen_phases", "x_sf") == {"lo_duty_pct": 49.9}
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("clkgen_phases x_sf: tf=7.3e-08 and some more\n", "clkgen_phases", "x_sf")


def test_log_figures_known_answer_and_failures(tmp_path):
    print("figures from a run's own log, and a missing or garbled log fails")
    run = tmp_path / "spec" / "clkgen_phases" / "x_sf"
    run.mkdir(parents=True)
    (run / "run.log").write_text("lo_duty_pct = 5.0511739303e+01\nNote: done\npd_ua = -2.5e-01\n")
    assert crossings.log_figures(tmp_path) == {"lo_duty_pct": 50.511739303, "pd_ua": -0.25}
    (run / "run.log").write_text("lo_duty_pct = fifty\n")
    with pytest.raises(crossings.CrossingError):
        crossings.log_figures(tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.log_figures(tmp_path / "absent")


def test_gain_crossings_are_run_and_written(tmp_path):
    print("rx_carrier runs at phase 0 at both passive crossings, and each gets its own row")
    runs = [job for job in crossings.jobs(["rx_carrier"]) if job[1] in crossings.GAIN_CROSSINGS]
    assert sorted(corner for _, corner, _ in runs) == ["x_ff_wcs", "x_ss_bcs"]
    assert all(at == ["rf_phase=0", "t_stop=4.25e-07"] for _, _, at in runs)
    results = {"rx_carrier-x_ff_wcs-0": ({"t_detect_ns": 232.9, "gain_db": 45.54}, None),
               "rx_carrier-x_ss_bcs-0": ({}, "signoff sim exited 1")}
    path = tmp_path / "crossings.md"
    crossings.write_document(results, path)
    text = path.read_text()
    assert "| ff, 1.26 V, 85 C, wcs passives | 232.9 | 45.54 |" in text
    assert "| ss, 1.14 V, -40 C, bcs passives | failed: signoff sim exited 1 |" in text


def test_first_decision_cases_have_their_own_runs_and_rows(tmp_path):
    print("cmp_first runs three cases at each crossing and rx_quiet once with the latch high")
    runs = list(crossings.jobs(["cmp_first", "rx_quiet"]))
    tags = [crossings.tag_of(job) for job in runs]
    assert len(tags) == len(set(tags)) == 3 * len(crossings.CROSSINGS) + 1
    assert ("rx_quiet", "x_ss_bcs", ["stale=1"]) in runs
    assert crossings.tag_of(("rx_carrier", "ss", ["rf_phase=90", "t_stop=4.25e-07"])) == "rx_carrier-ss-90"
    results = {"cmp_first-x_ss_bcs-1-0.02": ({"first_wrong": 1, "marked": 3, "marked_wrong": 0, "det_wrong": 0,
                                             "tsig_first_v": 0.98, "tthr_first_v": 0.6}, None),
               "cmp_first-x_ss_bcs-0-0.06": ({}, "signoff sim exited 1"),
               "rx_quiet-x_ss_bcs-1": ({"false_fires": 0, "det_fired": 0, "t_valid_ns": 115.2}, None)}
    path = tmp_path / "crossings.md"
    crossings.write_document(results, path)
    text = path.read_text()
    assert "| ss, 1.14 V, -40 C, bcs passives | 1 | 0.02 | 1 | 3 | 0 | 0 | 0.98 | 0.6 |" in text
    assert "| ss, 1.14 V, -40 C, bcs passives | 0 | 0.06 | failed: signoff sim exited 1 |" in text
    assert "| sf, 1.2 V, 27 C | 1 | 0 | failed: not run |" in text
    assert "| ss, 1.14 V, -40 C, bcs passives | 1 | 0 | 0 | 115.2 | not printed |" in text
