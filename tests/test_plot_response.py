"""Tests of the datasheet plots' reading of signoff's values"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_response  # noqa: E402

VALUES = """row,where,value,unit,netlist
conversion_gain,tt,52.079,dB,schematic
conversion_gain,ss,49.389,dB,schematic
quiet_drift,tt,1.19,mV,schematic
conversion_gain,ff,49.708,dB,schematic
"""


def test_row_values_known_answer(tmp_path):
    print("a row's value at each corner, other rows left out")
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plot_response.row_values(path, "conversion_gain") == {"tt": 52.079, "ss": 49.389, "ff": 49.708}
    assert plot_response.row_values(path, "quiet_drift") == {"tt": 1.19}


@pytest.mark.parametrize("text", [
    VALUES.replace("52.079", "n/a"),
    "row;where;value\nconversion_gain;tt;52\n",
    VALUES.replace("conversion_gain", "other_row"),
])
def test_garbled_values_fail(tmp_path, text):
    print("a garbled or empty values file stops the plot")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plot_response.PlotError):
        plot_response.row_values(path, "conversion_gain")


def test_missing_values_fail(tmp_path):
    print("a missing values file stops the plot")
    with pytest.raises(plot_response.PlotError):
        plot_response.row_values(tmp_path / "nothing.csv", "conversion_gain")
