"""Known answers for the mismatch table (tools/mismatch.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402


def post_log(folder, false_fires=0, settled=1.0, departure=2.0, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(
        f"false_fires = {false_fires}\ndecisions = 64\nt_valid_ns = 112.8\nt_valid_rise_ns = 112.8\n"
        f"t_settle_ns = 55.5\ndrift_mv = 0.65\nsettled_mv = {settled}\ndeparture_mv = {departure}\n{extra}")


def sim_folder(tmp_path, seeds):
    runs = tmp_path / "sim" / "spec" / "rx_quiet"
    post_log(runs / "tt", 0, -0.4, 0.9)
    for seed, (fires, settled, departure) in seeds.items():
        post_log(runs / f"tt_sample_{seed}", fires, settled, departure)
    return tmp_path / "sim"


def test_known_answer_of_three_seeds(tmp_path):
    print("settled 2, 4 and 9 mV: mean 5, sigma 3.606; the largest departure is seed 2's")
    sim = sim_folder(tmp_path, {1: (0, 2.0, 1.5), 2: (0, 4.0, 12.25), 3: (1, 9.0, -3.0)})
    nominal, seeds = mismatch.read_runs(sim, 3)
    assert nominal["settled_mv"] == -0.4 and seeds[2]["departure_mv"] == 12.25
    totals = mismatch.summary(seeds)
    assert totals["settled_mean_mv"] == pytest.approx(5.0)
    assert totals["settled_sigma_mv"] == pytest.approx(3.6056, abs=1e-4)  # sample sigma, n - 1
    assert totals["departure_max_mv"] == 12.25 and totals["departure_seed"] == 2
    assert totals["false_fires"] == 1 and totals["fired_seeds"] == [3]


def test_largest_departure_in_both_orders(tmp_path):
    print("the larger departure first, then last")
    first = {1: {"settled_mv": 0.0, "departure_mv": 8.0, "false_fires": 0}, 2: {"settled_mv": 1.0, "departure_mv": 3.0, "false_fires": 0}}
    last = {1: {"settled_mv": 0.0, "departure_mv": 3.0, "false_fires": 0}, 2: {"settled_mv": 1.0, "departure_mv": 8.0, "false_fires": 0}}
    assert (mismatch.summary(first)["departure_max_mv"], mismatch.summary(first)["departure_seed"]) == (8.0, 1)
    assert (mismatch.summary(last)["departure_max_mv"], mismatch.summary(last)["departure_seed"]) == (8.0, 2)


def test_missing_or_garbled_runs_fail(tmp_path):
    print("a seed with no post log, a garbled figure, a missing figure, and one sample all fail")
    sim = sim_folder(tmp_path, {1: (0, 2.0, 1.5)})
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_runs(sim, 2)
    post_log(sim / "spec" / "rx_quiet" / "tt_sample_2", settled="nan")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_runs(sim, 2)
    post_log(sim / "spec" / "rx_quiet" / "tt_sample_2", departure="2.0x")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_runs(sim, 2)
    (sim / "spec" / "rx_quiet" / "tt_sample_2" / "post.log").write_text("false_fires = 0\nsettled_mv = 1\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_runs(sim, 2)
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary({1: {"settled_mv": 1.0, "departure_mv": 1.0, "false_fires": 0}})


def test_more_samples_than_asked_fail(tmp_path):
    sim = sim_folder(tmp_path, {1: (0, 2.0, 1.5), 2: (0, 3.0, 1.0), 3: (0, 4.0, 1.0)})
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_runs(sim, 2)


def test_reread_writes_the_document_and_flags_a_fire(tmp_path):
    print("a saved run is read again: the table is written, and a seed that fired fails the target")
    sim_folder(tmp_path, {1: (0, 2.0, 1.5), 2: (0, 4.0, 12.25)})
    doc = tmp_path / "mismatch.md"
    assert mismatch.main(["--samples", "2", "--out", str(tmp_path), "--doc", str(doc), "--reread"]) == 0
    text = doc.read_text()
    assert "| 2 | 0 | 4.00 | 12.25 | 0.65 | 112.8 |" in text
    assert "| none | 0 | -0.40 | 0.90 |" in text
    assert "| settled_mv, sigma | 1.41 |" in text
    assert "| departure_mv, largest (seed 2) | 12.25 |" in text
    post_log(tmp_path / "sim" / "spec" / "rx_quiet" / "tt_sample_2", 2, 4.0, 12.25)
    assert mismatch.main(["--samples", "2", "--out", str(tmp_path), "--doc", str(doc), "--reread"]) == 1
    assert "seeds that fired: 2" in doc.read_text()


def test_signoff_errors_fail(tmp_path, monkeypatch):
    print("signoff sim exiting 2 fails; exiting 1 (a row missed) still reads the runs")
    calls = []

    def fake_run(command, **kwargs):
        calls.append(command)
        return subprocess.CompletedProcess(command, fake_run.code, "rx_quiet tt: false_fires=0\n", "")

    monkeypatch.setattr(mismatch.subprocess, "run", fake_run)
    fake_run.code = 2
    with pytest.raises(mismatch.MismatchError):
        mismatch.run_signoff(tmp_path / "sim", 10, 8, tmp_path / "signoff_sim.log")
    assert calls[0] == ["signoff", "sim", "signoff/mismatch/wurx.toml", "rx_quiet", "--corner", "tt", "--samples", "10",
                        "-j", "8", "--out", str(tmp_path / "sim")]
    fake_run.code = 1
    mismatch.run_signoff(tmp_path / "sim", 10, 8, tmp_path / "signoff_sim.log")
    assert (tmp_path / "signoff_sim.log").read_text().startswith("rx_quiet tt")
