"""Known answers for the real-number model (model/wurx_model.sv) and its runs."""

import cmath
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIM = ROOT / "build" / "model" / "wurx_sim"
SIM_ICARUS = ROOT / "build" / "model" / "wurx_sim.vvp"
TYPICAL = ROOT / "tests" / "cases" / "model_params_tt.txt"

# every leak and every noise source off
IDEAL = {
    "cp_f": "0",
    "rout_ohm": "1e30",
    "lo_overlap_s": "0",
    "in_noise_a2hz": "0",
    "amp_noise_v2hz": "0",
    "cmp_noise_v": "0",
    "temp_k": "0",
}


def report(text):
    print(f"[test_model] {text}", flush=True)


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name] = value
    return values


def write_params(path, changes=None, drop=()):
    values = read_params(TYPICAL)
    values.update(changes or {})
    lines = [f"{name} = {value}" for name, value in values.items() if name not in drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(params, *args, simulator=None, check=True):
    command = [str(simulator or SIM), f"+params={params}", *args]
    if simulator == SIM_ICARUS:
        command = ["vvp", "-n", str(SIM_ICARUS), f"+params={params}", *args]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if check and result.returncode != 0:
        raise AssertionError(f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}")
    return result


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("step "):
            name, value = line.split(" = ", 1)
            values[name.strip()] = float(value)
    return values


@pytest.fixture(scope="module", autouse=True)
def built():
    for path in (SIM, SIM_ICARUS):
        if not path.exists():
            pytest.fail(f"{path} is missing: run `make model` first")


def closed_form(params, if_hz):
    """Gain from the port's incident voltage to V2 and to outp - outn: input network, windowed
    integration of eight packets with their commutation sign and leak, IIR 1 and IIR 2 once a
    slot, then bbamp. With the leaks off the packets reduce to Ts sinc(f Ts) times the FIR
    sin(8 pi f Ts) / sin(pi f Ts)."""
    p = {name: float(value) for name, value in params.items()}
    fs = p["fs_hz"]
    ts = 1 / fs
    f_rf = fs / 2 + if_hz
    w = 2 * math.pi * f_rf

    z_series = p["src_ohm"] + p["lm_ohm"] + 1j * w * p["lm_h"]
    y_shunt = p["gin_s"] + 1j * w * (p["lm_c_f"] + p["cin_f"])
    h_in = 2 / (1 + z_series * y_shunt)

    c_node = p["ch1_f"] + p["cr_f"]
    a1 = p["ch1_f"] / c_node
    a2 = p["ch2_f"] / (p["ch2_f"] + p["cr_f"])
    rate = (1 / (2 * p["rout_ohm"]) + p["lo_overlap_s"] * fs / p["ron_ohm"]) / c_node
    decay = (1 - p["cp_f"] / (c_node + p["cp_f"])) * math.exp(-rate * ts)
    if decay == 1.0:
        packet = ts * math.sin(math.pi * f_rf * ts) / (math.pi * f_rf * ts)
        fir = math.sin(8 * math.pi * if_hz * ts) / math.sin(math.pi * if_hz * ts)
        kernel = packet * fir / c_node
    else:
        kernel = sum((-1) ** n * decay ** (7 - n) * cmath.exp(1j * w * n * ts)
                     * (cmath.exp(1j * w * ts) - math.exp(-rate * ts)) / (rate + 1j * w)
                     for n in range(8)) / c_node

    t_slot = 8 * ts
    z1 = cmath.exp(-2j * math.pi * if_hz * t_slot)
    iir1 = 1 / (1 - a1 * decay**8 * z1)
    iir2 = (1 - a2) * z1 / (1 - a2 * z1)
    v2 = abs(h_in) * p["gm_s"] * abs(kernel) * abs(iir1 * iir2)

    a_hp = math.exp(-2 * math.pi * p["amp_hp_hz"] * t_slot)
    b_half = math.exp(-math.pi * p["amp_bw_hz"] * t_slot)
    b_slot = b_half**2
    high_pass = (1 - z1) / (1 - a_hp * z1)
    at_end = high_pass * (1 - b_slot) / (1 - b_slot * z1)
    at_decision = high_pass * (1 - b_half) + b_half * z1 * at_end
    out = v2 * p["amp_gain"] * abs(at_decision)
    return 20 * math.log10(v2), 20 * math.log10(out)


QUIET = {name: IDEAL[name] for name in ("in_noise_a2hz", "amp_noise_v2hz", "cmp_noise_v", "temp_k")}


@pytest.mark.parametrize("leaks", ["leaks off", "typical leaks"])
@pytest.mark.parametrize("if_hz", [1e6, 5e6, 20e6, 60e6])
def test_response_against_closed_form(tmp_path, if_hz, leaks):
    params = write_params(tmp_path / "case.txt", IDEAL if leaks == "leaks off" else QUIET)
    got = figures(run(params, "+mode=gain", f"+if_hz={if_hz}"))
    want_v2, want_out = closed_form(read_params(params), if_hz)
    report(f"{leaks}, IF {if_hz / 1e6:g} MHz: V2 {got['gain_v2_db']:.3f} dB (closed form {want_v2:.3f}), "
           f"comparator input {got['gain_db']:.3f} dB (closed form {want_out:.3f})")
    assert got["gain_v2_db"] == pytest.approx(want_v2, abs=0.02)
    assert got["gain_db"] == pytest.approx(want_out, abs=0.02)


def test_leak_free_gain_is_the_conductance_formula(tmp_path):
    """At low IF and with no leak, V1 = V2 = (2/pi) gm v_gate / GR with GR = CR fs/8."""
    params = write_params(tmp_path / "ideal.txt", IDEAL)
    got = figures(run(params, "+mode=gain", "+if_hz=0.2e6"))
    p = {name: float(value) for name, value in read_params(params).items()}
    w = 2 * math.pi * (p["fs_hz"] / 2 + 0.2e6)
    h_in = abs(2 / (1 + (p["src_ohm"] + p["lm_ohm"] + 1j * w * p["lm_h"])
                    * (p["gin_s"] + 1j * w * (p["lm_c_f"] + p["cin_f"]))))
    want = 20 * math.log10(h_in * (2 / math.pi) * p["gm_s"] / (p["cr_f"] * p["fs_hz"] / 8))
    report(f"V2 at 0.2 MHz with no leak {got['gain_v2_db']:.3f} dB, (2/pi) gm / GR gives {want:.3f}")
    assert got["gain_v2_db"] == pytest.approx(want, abs=0.05)


def test_closed_form_tells_the_poles_apart():
    """A pole of 0.8 in place of 0.889 moves the closed form far beyond the tolerance above."""
    values = read_params(TYPICAL)
    values.update(IDEAL)
    wrong = dict(values, ch1_f=str(4 * float(values["cr_f"])))
    moves = [abs(closed_form(wrong, f)[0] - closed_form(values, f)[0]) for f in (5e6, 20e6)]
    report(f"a1 0.8 for 0.889 moves V2 by {moves[0]:.2f} dB at 5 MHz, {moves[1]:.2f} dB at 20 MHz")
    assert min(moves) > 0.5


def test_doubled_gm_gives_six_db(tmp_path):
    base = figures(run(TYPICAL, "+mode=gain"))
    gm = float(read_params(TYPICAL)["gm_s"])
    doubled = figures(run(write_params(tmp_path / "gm.txt", {"gm_s": str(2 * gm)}), "+mode=gain"))
    step = doubled["gain_db"] - base["gain_db"]
    report(f"typical gain {base['gain_db']:.3f} dB, with gm doubled +{step:.3f} dB")
    assert step == pytest.approx(20 * math.log10(2), abs=0.03)


def test_leaks_lower_the_gain(tmp_path):
    base = figures(run(TYPICAL, "+mode=gain"))
    more_cp = figures(run(write_params(tmp_path / "cp.txt", {"cp_f": "60e-15"}), "+mode=gain"))
    overlap = figures(run(write_params(tmp_path / "ov.txt", {"lo_overlap_s": "20e-12"}), "+mode=gain"))
    report(f"gain {base['gain_db']:.2f} dB; Cp 60 fF {more_cp['gain_db']:.2f}; "
           f"20 ps overlap {overlap['gain_db']:.2f}")
    assert more_cp["gain_db"] < base["gain_db"] - 1.0
    assert overlap["gain_db"] < base["gain_db"] - 1.0


def rice_upcrossings(params, threshold_v, slots):
    """Rice's rate for the comparator input's noise, from the filter's equations: V1 white a
    slot through a1, then a2 and the gain. The sampled process's mean-square slope is
    2 sigma^2 (1 - rho1) / T^2."""
    p = {name: float(value) for name, value in params.items()}
    ts = 1 / p["fs_hz"]
    c_node = p["ch1_f"] + p["cr_f"]
    a1 = p["ch1_f"] / c_node
    a2 = p["ch2_f"] / (p["ch2_f"] + p["cr_f"])
    sigma_in = math.sqrt((2 / math.pi) ** 2 * p["in_noise_a2hz"] * ts * 8) / c_node
    response = []
    v1 = 1.0
    v2 = 0.0
    for _ in range(4000):
        v2 = a2 * v2 + (1 - a2) * v1
        v1 = a1 * v1
        response.append(p["amp_gain"] * v2)
    variance = sigma_in**2 * sum(h * h for h in response)
    rho1 = sum(a * b for a, b in zip(response, response[1:])) / sum(h * h for h in response)
    rate = math.sqrt(2 * (1 - rho1)) / (2 * math.pi) * math.exp(-threshold_v**2 / (2 * variance))
    return rate * slots, math.sqrt(variance)


def test_false_fires_against_rice(tmp_path):
    changes = dict(IDEAL)
    changes.update({"in_noise_a2hz": "2e-22", "amp_hp_hz": "0", "amp_bw_hz": "1e15",
                    "thr_weight": "1", "cmp_vos_v": "0"})
    params = write_params(tmp_path / "rice.txt", changes)
    slots = 1_000_000
    _, sigma = rice_upcrossings(read_params(params), 1.0, slots)
    threshold = 3.0 * sigma
    vos = 0.040 - threshold
    want, _ = rice_upcrossings(read_params(params), threshold, slots)
    got = figures(run(params, "+mode=trace", f"+slots={slots}", "+carrier=0", f"+vos={vos}"))
    report(f"sigma {1e3 * sigma:.3f} mV (model {1e3 * got['vdiff_rms_v']:.3f}), 3 sigma: "
           f"{got['upcrossings']:.0f} false fires against Rice's {want:.0f}")
    assert got["vdiff_rms_v"] == pytest.approx(sigma, rel=0.03)
    assert got["upcrossings"] == pytest.approx(want, rel=0.2)


def ktc_rms(params):
    """Steady rms of outp - outn from the kT/C terms alone, leaks off and bbamp ideal, by
    carrying the covariance of (V1, V2, V_CR) through one slot's steps until it settles."""
    p = {name: float(value) for name, value in params.items()}
    kt = 1.380649e-23 * p["temp_k"]
    ch1, cr, ch2 = p["ch1_f"], p["cr_f"], p["ch2_f"]
    a1 = ch1 / (ch1 + cr)
    a2 = ch2 / (ch2 + cr)
    reset_var = 2 * kt / cr
    leave_var = 2 * kt * ch1 / (cr * (ch1 + cr))
    dump_var = 2 * kt * cr / (ch2 * (cr + ch2))

    def step(cov, matrix, noise):
        rows = [[sum(matrix[i][k] * cov[k][l] for k in range(3)) for l in range(3)] for i in range(3)]
        new = [[sum(rows[i][l] * matrix[j][l] for l in range(3)) for j in range(3)] for i in range(3)]
        return [[new[i][j] + noise[i] * noise[j] for j in range(3)] for i in range(3)]

    cov = [[0.0] * 3 for _ in range(3)]
    for _ in range(2000):
        # reset CR joins CH1, then the other CR dumps into CH2, then CR leaves CH1
        cov = step(cov, [[a1, 0, 0], [0, 1, 0], [0, 0, 1]], [0, 0, 0])
        cov[0][0] += (1 - a1) ** 2 * reset_var
        cov = step(cov, [[1, 0, 0], [0, a2, 1 - a2], [0, 0, 1]], [0, 0, 0])
        cov[1][1] += dump_var
        cov = step(cov, [[1, 0, 0], [0, 1, 0], [1, 0, 0]], [-math.sqrt(leave_var) * cr / ch1, 0,
                                                             math.sqrt(leave_var)])
    return p["amp_gain"] * math.sqrt(cov[1][1])


def test_ktc_noise_against_its_equations(tmp_path):
    changes = dict(IDEAL)
    changes.update({"temp_k": "300", "amp_hp_hz": "0", "amp_bw_hz": "1e15"})
    params = write_params(tmp_path / "ktc.txt", changes)
    want = ktc_rms(read_params(params))
    got = figures(run(params, "+mode=trace", "+slots=400000", "+carrier=0"))
    report(f"kT/C alone at the comparator input: {1e3 * got['vdiff_rms_v']:.3f} mV rms, "
           f"equations {1e3 * want:.3f}")
    assert got["vdiff_rms_v"] == pytest.approx(want, rel=0.03)


def test_resets_and_power_down(tmp_path):
    trace = tmp_path / "trace.txt"
    run(TYPICAL, "+mode=trace", "+slots=200", "+dbm=-50", f"+file={trace}")
    rows = [line.split() for line in trace.read_text().splitlines() if not line.startswith("#")]
    report(f"trace of {len(rows)} slots: en, frst, arst and cen held as seq releases them")
    assert len(rows) == 200
    for slot, en, frst, arst, cen, amp, v1, v2, vdiff, dout in rows[1:]:
        if en == "0":
            assert float(v1) == float(v2) == float(vdiff) == 0.0 and dout == "0", slot
        if frst == "1":
            assert float(v1) == float(v2) == 0.0, slot
        if arst == "1":
            assert float(vdiff) == 0.0, slot
        if cen == "0":
            assert dout == "0", slot
    assert any(row[9] == "1" for row in rows), "the -50 dBm carrier never fired"


def test_offset_sign_moves_ber():
    low = figures(run(TYPICAL, "+mode=ber", "+bits=400", "+dbm=-70"))
    report(f"-70 dBm, 400 bits: ber_pos {low['ber_pos']:.3g}, ber_neg {low['ber_neg']:.3g}")
    assert low["ber_neg"] > low["ber_pos"]
    assert low["ber"] == low["ber_neg"]

    loud = figures(run(TYPICAL, "+mode=ber", "+bits=400", "+dbm=-50", "+vos=0.035"))
    report(f"-50 dBm, 35 mV, 400 bits: ber_pos {loud['ber_pos']:.3g}, ber_neg {loud['ber_neg']:.3g}")
    assert loud["ber_pos"] > loud["ber_neg"]
    assert loud["ber"] == loud["ber_pos"]

    quiet_up = figures(run(TYPICAL, "+mode=trace", "+slots=40000", "+carrier=0", "+vos=0.033"))
    quiet_down = figures(run(TYPICAL, "+mode=trace", "+slots=40000", "+carrier=0", "+vos=-0.033"))
    report(f"no carrier: {quiet_up['fires']:.0f} fires at +33 mV, {quiet_down['fires']:.0f} at -33 mV")
    assert quiet_up["fires"] > 100
    assert quiet_down["fires"] == 0


def test_systematic_offset_hurts_both_signs(tmp_path):
    """cmp_vos_v is added the way that hurts on each sign, whichever its own sign."""
    base = figures(run(TYPICAL, "+mode=ber", "+bits=300", "+dbm=-65"))
    for vos in ("0.004", "-0.004"):
        shifted = figures(run(write_params(tmp_path / "vos.txt", {"cmp_vos_v": vos}),
                              "+mode=ber", "+bits=300", "+dbm=-65"))
        report(f"cmp_vos_v {vos}: offset {shifted['offset_v']:.4f} V against {base['offset_v']:.4f}")
        assert shifted["offset_v"] == pytest.approx(base["offset_v"] + 0.004, abs=1e-6)


def test_ber_stops_early_above_the_limit():
    result = figures(run(TYPICAL, "+mode=ber", "+bits=2000", "+dbm=-80"))
    report(f"-80 dBm: ber_neg {result['ber_neg']:.3g} after {result['bits_neg']:.0f} bits")
    assert result["stopped_early_neg"] == 1
    assert result["bits_neg"] < 2000
    assert result["errors_neg"] == 3
    assert result["ber"] > 1e-3


def test_icarus_and_verilator_draw_alike(tmp_path):
    args = ["+mode=trace", "+slots=1500", "+carrier=1", "+dbm=-62"]
    fast = run(TYPICAL, *args, f"+file={tmp_path / 'fast.txt'}")
    slow = run(TYPICAL, *args, f"+file={tmp_path / 'slow.txt'}", simulator=SIM_ICARUS)
    report(f"trace of 1500 slots: Verilator {figures(fast)['fires']:.0f} fires, "
           f"Icarus {figures(slow)['fires']:.0f}")
    assert (tmp_path / "fast.txt").read_text() == (tmp_path / "slow.txt").read_text()


def test_bit_engine_alike_in_both_simulators():
    args = ["+mode=ber", "+bits=30", "+dbm=-67.6"]
    fast = figures(run(TYPICAL, *args))
    slow = figures(run(TYPICAL, *args, simulator=SIM_ICARUS))
    fast.pop("slots_per_s")
    report(f"ber of 30 bits a sign: Verilator {fast['ber']:.3g}, Icarus {slow['ber']:.3g}")
    assert fast == slow


def test_resp_figures():
    result = figures(run(TYPICAL, "+mode=resp"))
    gain = figures(run(TYPICAL, "+mode=gain"))
    report(f"resp: gain {result['gain_db']:.2f} dB, fs/8 rejection {result['fs8_rejection_db']:.1f} dB")
    assert result["gain_db"] == pytest.approx(gain["gain_db"], abs=0.02)
    assert result["fs8_rejection_db"] > 10


BAD_FILES = {
    "garbled value": ({"gm_s": "1.0x5e-3"}, (), "line", "gm_s"),
    "value with no digits": ({"cp_f": "e-15"}, (), "line", "cp_f"),
    "missing name": ({}, ("ch2_f",), "missing", "ch2_f"),
    "unknown name": ({"gain_knob": "3"}, (), "unknown name", "gain_knob"),
    "negative capacitor": ({"cr_f": "-1e-13"}, (), "cr_f", "must be positive"),
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_parameter_file_fails(tmp_path, case):
    changes, drop, *words = BAD_FILES[case]
    params = write_params(tmp_path / "bad.txt", changes, drop)
    result = run(params, "+mode=gain", check=False)
    message = result.stdout + result.stderr
    report(f"{case}: exit {result.returncode}, {message.strip().splitlines()[0]}")
    assert result.returncode != 0
    assert "bad.txt" in message
    for word in words:
        assert word in message
    assert "gain_db" not in result.stdout


def test_repeated_and_unreadable_files_fail(tmp_path):
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(TYPICAL.read_text() + "gm_s = 2e-3\n")
    for params, words in ((repeated, ["repeated", "gm_s", "line"]),
                          (tmp_path / "absent.txt", ["cannot open", "absent.txt"])):
        result = run(params, "+mode=gain", check=False)
        message = result.stdout + result.stderr
        report(f"{params.name}: exit {result.returncode}")
        assert result.returncode != 0
        for word in words:
            assert word in message

    bare = subprocess.run([str(SIM), "+mode=gain"], capture_output=True, text=True, timeout=60)
    assert bare.returncode != 0 and "+params" in bare.stdout + bare.stderr
    unknown = run(TYPICAL, "+mode=spectrum", check=False)
    assert unknown.returncode != 0 and "unknown +mode" in unknown.stdout + unknown.stderr
