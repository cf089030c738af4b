"""The offset bench's threshold search against a known answer (DR-4).

A source of +5 mV or -5 mV is planted in series with the amplifier's positive output, in front
of the comparator, in copies of benches/offset.sp. Without mismatch the bench's vos_mv must move
by that amount, in that direction: a swapped sign, a factor of 2 or a search that stops at the
wrong decision fails. Each run is one ngspice transient of bbamp and cmp at tt (about a minute).
"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/offset_plant.toml"


def planted(volts):
    deck = (ROOT / "benches/offset.sp").read_text()
    line = "Xc outp outn vthp vthn ckc dout vdd 0 cmp"
    if line not in deck:
        raise AssertionError(f"benches/offset.sp no longer has the line {line!r} that the test plants in front of")
    return deck.replace(line, f"Vplant outq outp {volts}\nXc outq outn vthp vthn ckc dout vdd 0 cmp")


def start(name):
    out = ROOT / "build/tests" / f"sim_{name}"
    return subprocess.Popen(["signoff", "sim", CONFIG, name, "--corner", "tt", "--out", str(out)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def vos(name, process):
    stdout, stderr = process.communicate(timeout=1800)
    found = re.search(r"vos_mv=(-?[\d.eE+-]+)", stdout)
    if process.returncode or not found:
        raise AssertionError(f"signoff sim {name} gave no vos_mv:\n{stdout}\n{stderr}")
    return float(found[1])


@pytest.fixture(scope="module")
def runs():
    """The four planted runs, started together (one ngspice thread each)."""
    folder = ROOT / "build/tests"
    folder.mkdir(parents=True, exist_ok=True)
    for name, volts in (("zero", "0"), ("plus", "5m"), ("minus", "-5m"), ("never", "-200m")):
        (folder / f"offset_plant_{name}.sp").write_text(planted(volts))
    return {name: start(f"plant_{name}") for name in ("zero", "plus", "minus", "never")}


@pytest.fixture(scope="module")
def offsets(runs):
    return {name: vos(name, runs[name]) for name in ("zero", "plus", "minus")}


# Listed miss (signoff/pending, cmp_threshold_weight): at tt without mismatch a planted 5 mV moves
# vos_mv by 6.8 mV in both signs, so the threshold pair weighs about 0.74 of the signal pair in
# the comparator and the 40 mV bench threshold acts as about 29 mV at the signal input. The case
# stays in, failing, until the comparator is mended; it does not fail CI.
@pytest.mark.xfail(reason="listed miss cmp_threshold_weight: 6.8 mV per planted 5 mV at tt", strict=False)
def test_planted_offsets_move_vos_by_their_value_and_sign(offsets):
    assert offsets["plus"] - offsets["zero"] == pytest.approx(5.0, abs=1.0)
    assert offsets["minus"] - offsets["zero"] == pytest.approx(-5.0, abs=1.0)


def test_planted_signs_are_not_swapped(offsets):
    assert offsets["plus"] > offsets["zero"] + 2.5 > offsets["minus"] + 5


def test_a_comparator_that_never_fires_gives_no_figure(runs):
    # -200 mV in front of the comparator: it never fires on the ramp (+80 down to -20 mV), so the
    # bench's search finds nothing, and no vos_mv may be printed or taken as a pass
    with pytest.raises(AssertionError, match="gave no vos_mv"):
        vos("never", runs["never"])
