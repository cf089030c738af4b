"""The offset bench against planted offsets of +5 and -5 mV."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/offset_plant.toml"
CORNER = os.environ.get("WURX_CORNER", "tt")
# 0.04 mV a decision, so that the bench's 1 mV step cannot hide a 2 % weight error. The narrow
# window helps only a right answer: a wrong one fires before the ramp or never, with no figure.
FINE_RATE = 9e3

# planted volts, and the ramp's window (start, stop) in volts around the expected threshold
PLANTS = {
    "zero": ("0", 4e-3, -4e-3),
    "plus": ("5m", 9e-3, 1e-3),
    "minus": ("-5m", -1e-3, -9e-3),
    "never": ("-200m", 4e-3, -4e-3),
}


def planted(volts, start, stop):
    deck = (ROOT / "benches/offset.sp").read_text()
    line = "Xc outp outn vthp vthn ckc ibc dout vdd 0 cmp"
    ramp = re.search(r"^\.param tslot=\S+ t0=\S+ rstart=\S+ rstop=\S+ rate=\S+$", deck, re.M)
    if line not in deck or not ramp:
        raise AssertionError("benches/offset.sp no longer has the comparator line or the ramp's .param line "
                             "that the test edits")
    deck = deck.replace(line, f"Vplant outq outp {volts}\nXc outq outn vthp vthn ckc ibc dout vdd 0 cmp")
    return deck.replace(ramp[0], f".param tslot=4.4444n t0=100n rstart={start} rstop={stop} rate={FINE_RATE}")


def simulate(name):
    out = ROOT / "build/tests" / f"sim_{name}_{CORNER}"
    print(f"offset plant {name} at {CORNER}: running", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, f"plant_{name}", "--corner", CORNER, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(f"offset plant {name} at {CORNER}: done", flush=True)
    return done


def vos(name, done):
    found = re.search(r"vos_mv=(-?[\d.eE+-]+)", done.stdout)
    if done.returncode or not found:
        raise AssertionError(f"signoff sim {name} gave no vos_mv:\n{done.stdout}\n{done.stderr}")
    return float(found[1])


@pytest.fixture(scope="module")
def runs():
    """The four planted runs, two at a time (one ngspice thread each)."""
    folder = ROOT / "build/tests"
    folder.mkdir(parents=True, exist_ok=True)
    for name, (volts, start, stop) in PLANTS.items():
        (folder / f"offset_plant_{name}.sp").write_text(planted(volts, start, stop))
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(PLANTS, pool.map(simulate, PLANTS)))


@pytest.fixture(scope="module")
def offsets(runs):
    found = {name: vos(name, runs[name]) for name in ("zero", "plus", "minus")}
    print(f"vos_mv at {CORNER}: " + ", ".join(f"{name} {value:.3f}" for name, value in found.items()))
    return found


def test_planted_offsets_move_vos_by_their_value_and_sign(offsets):
    assert offsets["plus"] - offsets["zero"] == pytest.approx(5.0, abs=0.1)
    assert offsets["minus"] - offsets["zero"] == pytest.approx(-5.0, abs=0.1)


def test_planted_signs_are_not_swapped(offsets):
    assert offsets["plus"] > offsets["zero"] + 2.5 > offsets["minus"] + 5


def test_a_comparator_that_never_fires_gives_no_figure(runs):
    # -200 mV in front of the comparator: it never fires on the ramp, so the bench's search finds
    # nothing, and no vos_mv may be printed or taken as a pass
    with pytest.raises(AssertionError, match="gave no vos_mv"):
        vos("never", runs["never"])


def test_a_comparator_that_fires_before_the_ramp_gives_no_figure():
    # the plus plant's deck with its window moved 6 mV below the answer: the first decisions fire
    # while r is still held, which is no threshold
    folder = ROOT / "build/tests"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset_plant_early.sp").write_text(planted("5m", -1e-3, -2e-3))
    with pytest.raises(AssertionError, match="gave no vos_mv"):
        vos("early", simulate("early"))


def test_the_deck_edit_refuses_a_changed_bench(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/offset.sp").write_text("offset\n.param tslot=4.4444n\nXc a b c d e f g h 0 cmp\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="no longer has"):
        planted("5m", 9e-3, 1e-3)
