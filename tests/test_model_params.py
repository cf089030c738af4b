"""The model's parameter extraction and model_gain's tone fit, on known answers."""

import math
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_gain  # noqa: E402
import params  # noqa: E402

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
UNIT_F = 1.5e-15 * 8.11 * 8.11 + 40e-18 * 2 * (8.11 + 8.11)  # one 8.11 um cap_cmim at typical

CSF = """
.subckt csf in lo lob ia ib da db ra rb frst pd sump sumn vdd vss
X0 ch1p vss cap_cmim l=8.11u w=8.11u
X1 ch1n vss cap_cmim l=8.11u w=8.11u
X2 crap vss cap_cmim l=8.11u w=8.11u
X3 cran vss cap_cmim l=8.11u w=8.11u
X4 crbp vss cap_cmim l=8.11u w=8.11u
X5 crbn vss cap_cmim l=8.11u w=8.11u
X6 v2p sump cap_cmim l=8.11u w=8.11u
X7 v2n sumn cap_cmim l=8.11u w=8.11u
X8 vss vss cap_cmim l=8.11u w=8.11u
X9 ch1p lo in vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u
X10 in lo ch1p vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u
Cw0 ch1p vss 40f
Cw1 ch1n vss 40f
Cw2 ch1p crap 2f
Cw3 ch1n cran 2f
Cw4 crbp vss 2f
Cw5 crbn vss 2f
Cw6 v2p vss 10f
Cw7 v2n vss 10f
.ends csf
"""


def announce(text):
    print(f"test_model_params: {text}", flush=True)


# --- numbers and netlists ----------------------------------------------------------------------

def test_spice_numbers():
    announce("SPICE numbers")
    assert params.spice_number("8.11u") == pytest.approx(8.11e-6)
    assert params.spice_number("95f") == pytest.approx(95e-15)
    assert params.spice_number("2meg") == pytest.approx(2e6)
    assert params.spice_number("2m") == pytest.approx(2e-3)
    assert params.spice_number("1.5E-15") == pytest.approx(1.5e-15)
    for garbled in ("abc", "", "1.2.3u", "u5"):
        with pytest.raises(params.ParamsError):
            params.spice_number(garbled)


def test_filter_capacitors_known_answer():
    announce("filter capacitors from a netlist")
    _, body = params.subckt(CSF, "csf")
    caps = params.filter_capacitors(body, 1.5e-15, 40e-18)
    assert caps["ch1_f"] == pytest.approx(UNIT_F + 42e-15, rel=1e-9)
    assert caps["cr_f"] == pytest.approx(UNIT_F + 2e-15, rel=1e-9)
    assert caps["ch2_f"] == pytest.approx(UNIT_F + 10e-15, rel=1e-9)
    assert params.lo_switch(body) == (pytest.approx(3e-6), pytest.approx(0.13e-6), 2)


def test_filter_capacitors_scale_with_the_corner():
    announce("filter capacitors at wcs")
    _, body = params.subckt(CSF, "csf")
    typical = params.filter_capacitors(body, 1.5e-15, 40e-18)["ch2_f"] - 10e-15
    worst = params.filter_capacitors(body, 1.65e-15, 40e-18)["ch2_f"] - 10e-15
    assert worst / typical == pytest.approx(1 + 0.1 * 1.5e-15 * 8.11 ** 2 / UNIT_F, rel=1e-9)


def test_unbalanced_or_missing_filter_nets_fail():
    announce("a lopsided or missing filter net fails")
    _, body = params.subckt(CSF.replace("Cw7 v2n vss 10f", "Cw7 v2n vss 30f"), "csf")
    with pytest.raises(params.ParamsError, match="differ"):
        params.filter_capacitors(body, 1.5e-15, 40e-18)
    _, body = params.subckt(CSF.replace("X7 v2n sumn", "X7 v2x sumn").replace("Cw7 v2n", "Cw7 v2x"), "csf")
    with pytest.raises(params.ParamsError, match="v2n"):
        params.filter_capacitors(body, 1.5e-15, 40e-18)
    with pytest.raises(params.ParamsError, match="no subckt"):
        params.subckt(CSF, "lnta")
    with pytest.raises(params.ParamsError, match="no .ends"):
        params.subckt(CSF.replace(".ends csf", ""), "csf")


@pytest.mark.parametrize("section, area", [("cap_typ", 1.5e-15), ("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15)])
def test_kit_capacitor_corners(section, area):
    announce(f"cap_cmim at {section}")
    header = f".lib {KIT_MODELS}/cornerCAP.lib {section}\n"
    carea, cjsw = params.kit_capacitor(header)
    assert carea == pytest.approx(area, rel=1e-9)
    assert cjsw == pytest.approx(40e-18)


def test_kit_capacitor_needs_its_section(tmp_path):
    announce("a header without the capacitor corner fails")
    with pytest.raises(params.ParamsError, match="cornerCAP"):
        params.kit_capacitor(".lib /x/cornerMOSlv.lib mos_tt\n")
    corner = tmp_path / "cornerCAP.lib"
    corner.write_text(".LIB cap_typ\n.ENDL cap_typ\n")
    with pytest.raises(params.ParamsError, match="cap_carea"):
        params.kit_capacitor(f".lib {corner} cap_typ\n")
    with pytest.raises(params.ParamsError, match="no section"):
        params.kit_capacitor(f".lib {corner} cap_wcs\n")


def test_lmatch_values(tmp_path):
    announce("the L-match")
    assert params.lmatch(ROOT / "benches/lmatch.inc") == {
        "lm_h": pytest.approx(42e-9), "lm_ohm": pytest.approx(15.83), "lm_c_f": pytest.approx(0.61e-12)}
    broken = tmp_path / "lmatch.inc"
    broken.write_text(".subckt lmatch port rfin\nLm port nl 42n\nRm nl rfin 15.83\n.ends lmatch\n")
    with pytest.raises(params.ParamsError, match="one L, one R and one C"):
        params.lmatch(broken)


# --- what ngspice printed ----------------------------------------------------------------------

def test_read_figures():
    announce("figures from an ngspice log")
    log = "\n".join([
        "gin_s = 4.8901638359e-05",
        "gmax_db             =  1.782032e+01 at=  1.680843e+06",
        "gr_ibl              =  1.200253e-05 from=  2.888890e-08 to=  4.000000e-08",
        "Warning: something = else",
        "cin_f = 7.27e-14 fF and more",
        "yin = 4.8e-05, 4.6e-04",
    ])
    figures = params.read_figures(log)
    assert figures["gin_s"] == pytest.approx(4.8901638359e-05)
    assert figures["gmax_db"] == pytest.approx(17.82032)
    assert figures["gmax_db_at"] == pytest.approx(1.680843e6)
    assert figures["gr_ibl"] == pytest.approx(1.200253e-05)
    assert "cin_f" not in figures and "yin" not in figures and "something" not in figures
    with pytest.raises(params.ParamsError, match="no cin_f"):
        params.figure(figures, "cin_f")
    with pytest.raises(params.ParamsError, match="finite"):
        params.figure({"x": float("nan")}, "x")


def comparator_figures(trip_40, trip_0, gain=2.0):
    """fb - fa of the four copies for given trip points and a linear integrating gain."""
    return {f"cmp_d{number}": gain * (signal - (trip_40 if threshold else trip_0))
            for number, (signal, threshold) in enumerate(params.CMP_COPIES, 1)} | {"cmp_t_int": 1e-9}


def test_comparator_trip_points():
    announce("comparator offset and weight, both signs")
    # trip points 40.6 and 0.2 mV: an offset of -0.2 mV in series with the input, weight 1.01
    vos, weight, _, _ = params.comparator(comparator_figures(40.6e-3, 0.2e-3), 10e-6, 100e-15, 300.0)
    assert vos == pytest.approx(-0.2e-3, abs=1e-9)
    assert weight == pytest.approx(1.01, rel=1e-6)
    vos, weight, _, _ = params.comparator(comparator_figures(39.4e-3, -0.2e-3), 10e-6, 100e-15, 300.0)
    assert vos == pytest.approx(0.2e-3, abs=1e-9)
    assert weight == pytest.approx(0.99, rel=1e-6)


def test_comparator_noise_known_answer():
    announce("comparator noise estimate")
    kt = params.BOLTZMANN * 300.0
    _, _, noise, extra = params.comparator(comparator_figures(40e-3, 0.0, gain=3.0), 10e-6, 100e-15, 300.0)
    gm_t = 3.0 * 10e-6 * 1e-9 / params.CMP_READ_DROP_V
    assert extra["cmp_gm_t"] == pytest.approx(gm_t)
    assert noise == pytest.approx(math.sqrt(8 * kt * params.CMP_GAMMA / gm_t + 4 * kt / 100e-15))


def test_comparator_copies_that_do_not_bracket_fail():
    announce("copies that miss the trip point fail")
    with pytest.raises(params.ParamsError, match="bracket"):
        params.comparator(comparator_figures(45e-3, 0.0), 10e-6, 100e-15, 300.0)
    figures = comparator_figures(40e-3, 0.0)
    del figures["cmp_d3"]
    with pytest.raises(params.ParamsError, match="cmp_d3"):
        params.comparator(figures, 10e-6, 100e-15, 300.0)


# --- the parameter file ------------------------------------------------------------------------

def typical():
    return {
        "fs_hz": 1.8e9, "if_ref_hz": 5e6, "src_ohm": 50.0, "lm_h": 42e-9, "lm_ohm": 15.83, "lm_c_f": 0.61e-12,
        "cin_f": 72.8e-15, "gin_s": 48.9e-6, "gm_s": 0.978e-3, "rout_ohm": 37.9e3, "cp_f": 26.9e-15,
        "ch1_f": 856e-15, "cr_f": 113e-15, "ch2_f": 112e-15, "ron_ohm": 722.0, "lo_overlap_s": 0.0,
        "amp_gain": 7.71, "amp_hp_hz": 184e3, "amp_bw_hz": 24.1e6, "thr_weight": 1.0, "cmp_vos_v": 0.0,
        "step_v": 3e-3, "in_noise_a2hz": 3e-23, "amp_noise_v2hz": 4.5e-14, "cmp_noise_v": 0.67e-3,
        "temp_k": 300.15}


def test_ranges_catch_a_wild_figure():
    announce("sane ranges")
    values = typical()
    params.check_ranges(values)
    for name, wild in (("gm_s", 0.0978), ("cp_f", float("nan")), ("thr_weight", -1.0)):
        broken = dict(values, **{name: wild})
        with pytest.raises(params.ParamsError, match=name):
            params.check_ranges(broken)


def test_rfin_gain_known_answer():
    announce("the input network's transfer")
    flat = {"src_ohm": 50.0, "lm_ohm": 0.0, "lm_h": 0.0, "lm_c_f": 0.0, "cin_f": 0.0}
    assert params.rfin_gain(dict(flat, gin_s=1 / 50), 905e6) == pytest.approx(0.5)
    assert params.rfin_gain(dict(flat, gin_s=1 / 150), 905e6) == pytest.approx(0.75)
    resonant = dict(flat, lm_h=42e-9, lm_c_f=1 / ((2 * math.pi * 905e6) ** 2 * 42e-9), gin_s=0.0)
    assert params.rfin_gain(resonant, 905e6) == pytest.approx(2 * math.pi * 905e6 * 42e-9 / 50, rel=1e-3)
    with pytest.raises(params.ParamsError, match="miss"):
        params.check_input_network(typical(), 2 * params.rfin_gain(typical(), params.RF_HZ))


def test_parameter_file_holds_the_contract(tmp_path):
    announce("the parameter file")
    values = dict(typical(), corner="tt")
    path = tmp_path / "params.txt"
    params.write_params(path, values, {"gm_s": "a note"})
    names = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = (part.strip() for part in line.split("="))
        names.append(name)
        assert float(value) == pytest.approx(typical()[name], rel=1e-5)
    assert names == list(typical())
    assert "# a note\ngm_s = " in path.read_text()


def test_environment_must_be_a_command_bench(monkeypatch):
    announce("outside a command bench")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(params.ParamsError, match="SIGNOFF_NETLIST"):
        params.environment()


def test_deck_tokens_must_all_be_filled(tmp_path):
    announce("deck templates")
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.param x=@X@\n")
    assert params.fill(template, {"HEADER": "h.spice", "X": "1"}) == "title\n.include h.spice\n.param x=1\n"
    with pytest.raises(params.ParamsError, match="@X@"):
        params.fill(template, {"HEADER": "h.spice"})


# --- model_gain's tone fit ---------------------------------------------------------------------

def uneven_times(start, stop, count):
    """Times with steps from 1 to 3 units, as a simulator's are."""
    steps = [1 + 2 * ((7 * k) % 11) / 10 for k in range(count)]
    scale = (stop - start) / sum(steps[:-1])
    times, t = [], start
    for step in steps:
        times.append(t)
        t += step * scale
    return times


def test_fit_known_sine_with_offset_and_slope():
    announce("tone fit: a known sine on an offset and a slope")
    times = uneven_times(40e-9, 110e-9, 3000)
    for amplitude in (1e-3, 2e-3):
        values = [amplitude * math.sin(2 * math.pi * 5e6 * t + 0.7) + 0.5 + 2e4 * t for t in times]
        found, phase, offset, slope = model_gain.tone_fit(times, values, 5e6, 40e-9, 110e-9)
        assert found == pytest.approx(amplitude, rel=1e-4)
        assert slope == pytest.approx(2e4, rel=1e-3)
        assert offset == pytest.approx(0.5 + 2e4 * 75e-9, rel=1e-5)


def test_fit_ignores_the_ripple_and_reads_gain():
    announce("tone fit: slot-rate ripple and the gain in dB")
    times = uneven_times(0, 110e-9, 6000)
    amplitude = 316.2e-6 * 10 ** (50 / 20)
    for phase in (0.0, 1.0, 2.0):
        values = [amplitude * math.cos(2 * math.pi * 5e6 * t + phase) + 0.7 - 3e4 * t
                  + 2e-3 * math.sin(2 * math.pi * 225e6 * t + phase) + 1e-3 * math.sin(2 * math.pi * 900e6 * t)
                  for t in times]
        assert model_gain.gain_db(times, values, 110e-9, model_gain.WINDOW_S) == pytest.approx(50.0, abs=1e-3)
        doubled = [2 * value for value in values]
        assert model_gain.gain_db(times, doubled, 110e-9, model_gain.WINDOW_S) == pytest.approx(56.02, abs=0.01)


def test_slot_means_known_answer():
    announce("slot means")
    slot = model_gain.SLOT_S
    times = uneven_times(0, 20 * slot, 4000)
    ramp = [1.0 + 1e8 * t + 0.1 * math.sin(2 * math.pi * t / slot + 0.3) for t in times]
    centres, means = model_gain.slot_means(times, ramp, 2 * slot, 18 * slot, slot)
    assert len(centres) == 16
    for centre, mean in zip(centres, means):
        assert mean == pytest.approx(1.0 + 1e8 * centre, rel=1e-5)
    with pytest.raises(model_gain.FitError, match="whole spans"):
        model_gain.slot_means(times, ramp, 2 * slot, 6 * slot, slot)
    with pytest.raises(model_gain.FitError, match="do not cover"):
        model_gain.slot_means(times, ramp, 10 * slot, 30 * slot, slot)


def test_gain_garbled_input_fails():
    announce("gain: garbled waveforms fail")
    times = uneven_times(0, 110e-9, 3000)
    values = [1e-3 * math.sin(2 * math.pi * 5e6 * t) for t in times]
    with pytest.raises(model_gain.FitError, match="times for"):
        model_gain.gain_db(times, values[:-1], 110e-9, model_gain.WINDOW_S)
    with pytest.raises(model_gain.FitError, match="finite"):
        model_gain.gain_db(times, values[:9] + [float("inf")] + values[10:], 110e-9, model_gain.WINDOW_S)
    with pytest.raises(model_gain.FitError, match="increase"):
        model_gain.gain_db(times[:50] + times[49:2999], values[:50] + values[49:2999], 100e-9, model_gain.WINDOW_S)
    with pytest.raises(model_gain.FitError, match="do not cover"):
        model_gain.gain_db(times, values, 150e-9, model_gain.WINDOW_S)
    with pytest.raises(model_gain.FitError, match="no 5 MHz tone|singular"):
        model_gain.gain_db(times, [0.0] * len(times), 110e-9, model_gain.WINDOW_S)


def test_fit_garbled_input_fails():
    announce("tone fit: garbled input fails")
    times = uneven_times(0, 100e-9, 400)
    values = [math.sin(2 * math.pi * 5e6 * t) for t in times]
    with pytest.raises(model_gain.FitError, match="times for"):
        model_gain.tone_fit(times, values[:-1], 5e6, 10e-9, 90e-9)
    with pytest.raises(model_gain.FitError, match="finite"):
        model_gain.tone_fit(times, values[:200] + [float("nan")] + values[201:], 5e6, 10e-9, 90e-9)
    with pytest.raises(model_gain.FitError, match="samples between"):
        model_gain.tone_fit(times, values, 5e6, 200e-9, 300e-9)
    with pytest.raises(model_gain.FitError, match="cover"):
        model_gain.tone_fit(times, values, 5e6, 50e-9, 190e-9)
    with pytest.raises(model_gain.FitError, match="increase"):
        model_gain.tone_fit(times[:100] + times[99:399], values[:100] + values[99:399], 5e6, 0, 90e-9)
    with pytest.raises(model_gain.FitError, match="no tone"):
        model_gain.tone_fit(times, values, 5e6, 90e-9, 10e-9)


def test_wave_file(tmp_path):
    announce("waveform files")
    good = tmp_path / "good.dat"
    good.write_text("time diff v(clk8)\n0 1e-3 0\n1e-9 2e-3 1.2\n2e-9 3e-3 0\n")
    assert model_gain.read_waves(good) == ([0.0, 1e-9, 2e-9], [1e-3, 2e-3, 3e-3])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time diff\n0 1e-3\n1e-9 x\n2e-9 3e-3\n")
    with pytest.raises(model_gain.FitError, match="not two numbers"):
        model_gain.read_waves(garbled)
    with pytest.raises(model_gain.FitError, match="no such"):
        model_gain.read_waves(tmp_path / "missing.dat")


def test_agreement_in_both_orders():
    announce("error_db in both orders")
    assert model_gain.agreement(51.8, 50.3) == pytest.approx(1.5)
    assert model_gain.agreement(50.3, 51.8) == pytest.approx(1.5)
    with pytest.raises(model_gain.FitError):
        model_gain.agreement(float("nan"), 50.0)


def fake_model(tmp_path, text, code=0):
    script = tmp_path / "wurx_sim"
    script.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_model_output_is_read(tmp_path, monkeypatch):
    announce("the model's gain_db")
    monkeypatch.setattr(model_gain, "SIM", fake_model(tmp_path, "if_hz = 5e+06\\ngain_db = 51.7717\\n"))
    assert model_gain.model_gain(tmp_path / "params.txt") == pytest.approx(51.7717)


@pytest.mark.parametrize("text, code", [("gain_db = fifty\\n", 0), ("gain_db = 51.7\\n", 1), ("", 0)])
def test_model_garbled_output_fails(tmp_path, monkeypatch, text, code):
    announce("a model that prints no gain fails")
    monkeypatch.setattr(model_gain, "SIM", fake_model(tmp_path, text, code))
    with pytest.raises(params.ParamsError, match="no gain_db"):
        model_gain.model_gain(tmp_path / "params.txt")


def test_missing_model_fails(tmp_path, monkeypatch):
    announce("an unbuilt model fails")
    monkeypatch.setattr(model_gain, "SIM", tmp_path / "wurx_sim")
    with pytest.raises(params.ParamsError, match="not built"):
        model_gain.model_gain(tmp_path / "params.txt")
