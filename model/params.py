"""Model parameters from block simulations."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

FS_HZ = 1.8e9
LO_HZ = FS_HZ / 2
IF_HZ = 5e6
RF_HZ = LO_HZ + IF_HZ
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23

# gmref's copy starts at 1 ns and settles within 1 % by 20 ns at every corner (ref_loop);
# its currents are averaged over the ten LO periods before the transient ends
T_REF = 40e-9
T_AVG = T_REF - 10 / LO_HZ

# The largest departure of outp - outn from its settled value after valid, over the whole
# circuit's 10 mismatch seeds at tt (make mismatch, doc/mismatch.md: seed 4). It covers the
# quiet drift without mismatch too (2.34 mV at tt in the same run).
STEP_V = 7.14e-3

# comparator trip-point copies: (signal input x, threshold t) in volts, both about vcm
THRESHOLD_V = 40e-3
CMP_COPIES = [(THRESHOLD_V - 1e-3, THRESHOLD_V), (THRESHOLD_V + 1e-3, THRESHOLD_V), (1e-3, 0.0), (-1e-3, 0.0)]
# fa and fb are read when their mean has fallen this far from the precharge
CMP_READ_DROP_V = 0.3
# the integrating pairs' excess noise factor, a round upper figure for short channels
CMP_GAMMA = 1.0

# sane ranges: a figure outside its range stops the script
RANGES = {
    "gm_s": (0.2e-3, 5e-3),
    "cin_f": (20e-15, 300e-15),
    "gin_s": (0.0, 2e-3),
    "rout_ohm": (2e3, 10e6),
    "cp_f": (5e-15, 150e-15),
    "ch1_f": (400e-15, 1.6e-12),
    "cr_f": (50e-15, 200e-15),
    "ch2_f": (50e-15, 200e-15),
    "ron_ohm": (50.0, 50e3),
    "amp_gain": (2.0, 30.0),
    "amp_hp_hz": (1e3, 3e6),
    "amp_bw_hz": (2e6, 500e6),
    "thr_weight": (0.5, 1.5),
    "cmp_vos_v": (-20e-3, 20e-3),
    "in_noise_a2hz": (1e-26, 1e-20),
    "amp_noise_v2hz": (1e-18, 1e-12),
    "cmp_noise_v": (1e-5, 5e-3),
    "temp_k": (200.0, 400.0),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SI_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ParamsError(Exception):
    """A figure that could not be made or that is out of its sane range."""


def say(text):
    print(f"params: {text}", flush=True)


def spice_number(text):
    """A SPICE number such as 8.11u, 95f, 1.5E-15 or 2meg; ParamsError when it is none."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ParamsError(f"{text!r} is not a number")
    return float(found[1]) * SI_SUFFIX.get(found[2], 1.0)


def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """(ports, body lines) of one .subckt in a netlist."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise ParamsError(f"subckt {name} has no .ends")
    raise ParamsError(f"no subckt {name} in the netlist")


def instance_params(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def kit_capacitor(header):
    """(area F/um2, perimeter F/um) of cap_cmim at the header's capacitor corner."""
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header, re.M | re.I)
    if not found:
        raise ParamsError("the header names no cornerCAP.lib section")
    corner_file, section = Path(found[1]), found[2].lower()
    text = corner_file.read_text()
    block = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.M | re.I | re.S)
    if not block:
        raise ParamsError(f"{corner_file}: no section {section}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", block[1], re.M | re.I)
    if not area:
        raise ParamsError(f"{corner_file}: section {section} sets no cap_carea")
    factors = area[1].split("*")
    carea = 1.0
    for factor in factors:
        carea *= spice_number(factor)
    models = (corner_file.parent / "capacitors_mod.lib").read_text()
    sidewall = re.search(r"^\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*(\S+?)[\s)]", models, re.M | re.I)
    if not sidewall:
        raise ParamsError("capacitors_mod.lib: no CJSW on cmim_core")
    return carea, spice_number(sidewall[1])


def node_capacitances(body, carea, cjsw):
    """{net: farads}: cap_cmim instances at the kit's corner plus every extracted capacitor on the net."""
    totals = {}
    for line in body:
        words = line.split()
        if "cap_cmim" in [word.lower() for word in words]:
            params = instance_params(words)
            w, l = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
            value = carea * w * l + cjsw * 2 * (w + l)
            nets = words[1:3]
        elif words[0][0] in "cC" and len(words) >= 4:
            value, nets = spice_number(words[3]), words[1:3]
        else:
            continue
        if nets[0] == nets[1]:
            continue
        for net in nets:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def filter_capacitors(body, carea, cjsw):
    """CH1, one CR and CH2 per side, averaged over the sides, from the extracted core."""
    totals = node_capacitances(body, carea, cjsw)
    groups = {"ch1_f": ["ch1p", "ch1n"], "cr_f": ["crap", "cran", "crbp", "crbn"], "ch2_f": ["v2p", "v2n"]}
    values = {}
    for name, nets in groups.items():
        missing = [net for net in nets if net not in totals]
        if missing:
            raise ParamsError(f"csf in the netlist has no capacitor on {', '.join(missing)}")
        each = [totals[net] for net in nets]
        if max(each) > 1.05 * min(each):
            raise ParamsError(f"{name}: the nets {nets} differ by more than 5 % ({each})")
        values[name] = sum(each) / len(each)
    return values


def lo_switch(body):
    """(total width, length, fingers) of the MOS devices between csf's in and ch1p gated by lo."""
    width, lengths, count = 0.0, set(), 0
    for line in body:
        words = line.split()
        if len(words) < 6 or not any(word.lower().startswith("sg13_lv_nmos") for word in words):
            continue
        drain, gate, source = words[1:4]
        if gate == "lo" and {drain, source} == {"in", "ch1p"}:
            params = instance_params(words)
            fingers = int(params.get("ng", "1"))
            width += spice_number(params["w"])
            lengths.add(spice_number(params["l"]))
            count += fingers
    if count == 0 or len(lengths) != 1:
        raise ParamsError("csf in the netlist has no single-length lo switch between in and ch1p")
    return width, lengths.pop(), count


def lmatch(path):
    """The L-match's inductor, its loss and the shunt capacitor."""
    values = {}
    for line in joined_lines(path.read_text()):
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() in "LRC" and not words[0].startswith("."):
            values[words[0][0].upper()] = spice_number(words[3])
    if set(values) != {"L", "R", "C"}:
        raise ParamsError(f"{path}: expected one L, one R and one C, found {sorted(values)}")
    return {"lm_h": values["L"], "lm_ohm": values["R"], "lm_c_f": values["C"]}


def internal_nets(body, ports):
    """Nets of a subckt's devices that are not its ports."""
    nets = set()
    for line in body:
        words = line.split()
        if words[0][0] not in "xXcCrRmM":
            continue
        node_words = [word for word in words[1:] if "=" not in word][:-1]
        nets.update(node_words)
    return sorted(nets - set(ports) - {"0", "vss", "vdd"})


def hints(instances):
    """.param, .nodeset and tracking lines for every internal net of the given instances."""
    params, nodesets, track = [], [], []
    for prefix, nets in instances:
        for net in nets:
            key = "hint_" + re.sub(r"\W", "_", f"{prefix}_{net}")
            node = f"{prefix}.{net}" if prefix else net
            params.append(f".param {key}=0.6")
            nodesets.append(f".nodeset v({node})={{{key}}}")
            track.append(f"let h = v({node})[last]\nalterparam {key} = $&h")
    return "\n".join(params), "\n".join(nodesets), "\n".join(track)


def cmp_copies():
    """Comparator copies on their own bias and clock resistor, and their latches' start states."""
    lines, ics = [], []
    for number, (signal, threshold) in enumerate(CMP_COPIES, 1):
        k = f"k{number}"
        lines += [
            f"V{k}sp {k}ip vcm {signal / 2:.6g}",
            f"V{k}sn vcm {k}in {signal / 2:.6g}",
            f"V{k}tp {k}tps vcm {threshold / 2:.6g}",
            f"V{k}tn vcm {k}tns {threshold / 2:.6g}",
            f"R{k}tp {k}tps {k}tp 10k",
            f"R{k}tn {k}tns {k}tn 10k",
            f"R{k}ck cks {k}ck 50",
            f"I{k}b 0 {k}b dc {{ibc_bench}}",
            f"X{k} {k}ip {k}in {k}tp {k}tn {k}ck {k}b {k}d vdd 0 cmp",
            f"C{k}d {k}d 0 5f",
        ]
        ics.append(f"v(x{k}.q)=0 v(x{k}.qb)={{vddd}}")
    return "\n".join(lines), " ".join(ics)


def cmp_measures():
    """fb - fa of each copy when the mean of fa and fb in copy 3 has fallen CMP_READ_DROP_V."""
    lines = [f"let vd{number} = v(xk{number}.fb) - v(xk{number}.fa)" for number in range(1, len(CMP_COPIES) + 1)]
    lines += [
        "let fcm = (v(xk3.fa) + v(xk3.fb))/2",
        f"let fread = v(vdd)[0] - {CMP_READ_DROP_V}",
        "let half_ck = vecmax(v(k3ck))/2",
        "meas tran t_ck when v(k3ck)=$&half_ck rise=1",
        "meas tran t_read when fcm=$&fread fall=1",
    ]
    lines += [f"meas tran cmp_d{number} find vd{number} at=t_read" for number in range(1, len(CMP_COPIES) + 1)]
    lines += ["let cmp_t_int = t_read - t_ck", "print cmp_t_int"]
    return "\n".join(lines)


def fill(template_path, tokens):
    """A deck from its template, every @TOKEN@ filled."""
    text = template_path.read_text()
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", value)
    leftover = re.search(r"@[A-Z_]+@", text)
    if leftover:
        raise ParamsError(f"{template_path.name}: {leftover[0]} is not filled")
    return text


def bias_deck(files):
    return fill(BENCHES / "model_bias.sp", dict(files, T_REF=f"{T_REF:.6g}", T_AVG=f"{T_AVG:.6g}"))


def params_deck(files, netlist, currents):
    _, csf_body = subckt(netlist, "csf")
    width, length, fingers = lo_switch(csf_body)
    core_ports, core_body = subckt(netlist, "bbcore")
    cmp_ports, cmp_body = subckt(netlist, "cmp")
    lnta_ports, lnta_body = subckt(netlist, "lnta")
    hint_params, hint_nodesets, hint_track = hints([
        ("", ["iba", "vcm", "sump", "sumn", "outp", "outn", "ibc", "doutl", "ibla", "outa", "ama", "iblb", "inc"]),
        ("xa", internal_nets(lnta_body, lnta_ports)),
        ("xb", internal_nets(lnta_body, lnta_ports)),
        ("xd.xcore", internal_nets(core_body, core_ports)),
        ("xl", internal_nets(cmp_body, cmp_ports)),
    ])
    return fill(BENCHES / "model_params.sp", dict(
        files, IBL=f"{currents['ibl']:.6g}", IBA=f"{currents['iba']:.6g}", IBC=f"{currents['ibc']:.6g}",
        LO_W=f"{width * 1e6:.4g}u", LO_L=f"{length * 1e6:.4g}u", LO_NG=str(fingers),
        HINT_PARAMS=hint_params, HINT_NODESETS=hint_nodesets, HINT_TRACK=hint_track,
        F_RF=f"{RF_HZ:.6g}", F_NOISE=f"{RF_HZ:.6g}", F_LO=f"{LO_HZ:.6g}", F_IF=f"{IF_HZ:.6g}"))


def cmp_deck(files, vcm, ibc):
    copies, ics = cmp_copies()
    return fill(BENCHES / "model_cmp.sp", dict(files, VCM=f"{vcm:.6g}", IBC=f"{ibc:.6g}", CMP_COPIES=copies,
                                                CMP_IC=ics, CMP_MEAS=cmp_measures()))


def read_figures(log):
    """{name: value} of the 'name = number' lines that ngspice printed."""
    figures = {}
    for line in log.splitlines():
        found = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*(?:$|at\s*=\s*({NUMBER})|from=|targ=)", line)
        if found:
            figures[found[1].lower()] = float(found[2])
            if found[3]:
                figures[found[1].lower() + "_at"] = float(found[3])
    return figures


def figure(figures, name):
    if name not in figures:
        raise ParamsError(f"the simulation printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ParamsError(f"{name} = {value} is not a finite number")
    return value


def comparator(figures, ibc_a, gate_f, temp_k):
    """Trip points, threshold weight and an input-referred noise estimate from the copies."""
    d = [figure(figures, f"cmp_d{number}") for number in range(1, len(CMP_COPIES) + 1)]
    trips = []
    for first, second in ((0, 1), (2, 3)):
        (x1, t1), (x2, t2) = CMP_COPIES[first], CMP_COPIES[second]
        d1, d2 = d[first], d[second]
        if t1 != t2 or x1 == x2:
            raise ParamsError("a trip-point pair needs one threshold and two inputs")
        if x1 > x2:
            (x1, d1), (x2, d2) = (x2, d2), (x1, d1)
        if not d1 < 0 < d2:
            raise ParamsError(f"copies at {x1 * 1e3:g} and {x2 * 1e3:g} mV do not bracket the trip point "
                              f"(fb - fa = {d1:.4g}, {d2:.4g} V)")
        trips.append(x1 + (x2 - x1) * (-d1) / (d2 - d1))
    # an offset in series with the signal input: the comparator fires when x + vos > weight t
    vos = -trips[1]
    weight = (trips[0] - trips[1]) / CMP_COPIES[0][1]

    # The integrating pairs: variance 4 kT gamma / (gm T) for each pair, referred to the signal
    # input, with gm T = G C T read from the copies: G = d(fb - fa)/dx and C = I T / drop.
    t_int = figure(figures, "cmp_t_int")
    gain = (d[1] - d[0]) / (CMP_COPIES[1][0] - CMP_COPIES[0][0])
    if gain <= 0:
        raise ParamsError(f"the comparator's integrating gain {gain:.4g} is not positive")
    gm_t = gain * ibc_a * t_int / CMP_READ_DROP_V
    pairs = 2 * 4 * BOLTZMANN * temp_k * CMP_GAMMA / gm_t
    # the four gates' 10 kohm and 100 fF networks, kT/C each, sampled once a decision
    gates = 4 * BOLTZMANN * temp_k / gate_f
    return vos, weight, math.sqrt(pairs + gates), {"cmp_gm_t": gm_t, "cmp_gain": gain}


def run_spice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    say(f"ngspice {path.name} in {folder}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{path.name}: done, children's CPU so far {used.ru_utime + used.ru_stime:.1f} s")
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise ParamsError(f"ngspice stopped with code {done.returncode}:\n{tail}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I) and "error_" not in line.lower():
            raise ParamsError(f"ngspice reported: {line.strip()}")
    return log


def check_ranges(params):
    for name, (low, high) in RANGES.items():
        value = params[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise ParamsError(f"{name} = {value:.4g} is outside its sane range {low:.3g} to {high:.3g}")


def rfin_gain(params, freq):
    """|V(rfin)| over the source's EMF through the L-match, with lnta's input as cin_f and gin_s."""
    omega = 2 * math.pi * freq
    shunt = 1 / complex(params["gin_s"], omega * (params["lm_c_f"] + params["cin_f"]))
    series = complex(params["src_ohm"] + params["lm_ohm"], omega * params["lm_h"])
    return abs(shunt / (shunt + series))


def check_input_network(params, simulated):
    """The parameters must give back the simulated voltage at rfin within 0.1 dB."""
    modelled = rfin_gain(params, RF_HZ)
    error_db = 20 * math.log10(modelled / simulated)
    say(f"rfin over the EMF at the carrier: {simulated:.4f} simulated, {modelled:.4f} from the parameters")
    if abs(error_db) > 0.1:
        raise ParamsError(f"the input network's parameters miss the simulated rfin by {error_db:.2f} dB")


def write_params(path, params, notes):
    lines = [f"# wurx model parameters, corner {params.pop('corner')}"]
    for name, value in params.items():
        if name in notes:
            lines.append(f"# {notes[name]}")
        lines.append(f"{name} = {value + 0.0:.6g}")
    path.write_text("\n".join(lines) + "\n")


def environment():
    needed = ["SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ParamsError(f"not run inside a command bench: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed}


def make(env):
    folder = Path(env["SIGNOFF_DIR"])
    header_path, netlist_path = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
    header, netlist = header_path.read_text(), netlist_path.read_text()
    temp_k = spice_number(env["SIGNOFF_TEMP"]) + 273.15

    carea, cjsw = kit_capacitor(header)
    _, csf_body = subckt(netlist, "csf")
    caps = filter_capacitors(csf_body, carea, cjsw)
    _, cmp_body = subckt(netlist, "cmp")
    gate_caps = [value for net, value in node_capacitances(cmp_body, carea, cjsw).items() if net in ("gp", "gn")]
    if len(gate_caps) != 2:
        raise ParamsError("cmp in the netlist has no capacitors on gp and gn")
    gate_f = sum(gate_caps) / 2
    for name, value in caps.items():
        say(f"{name} = {value:.6g}")
    say(f"a1 = {caps['ch1_f'] / (caps['ch1_f'] + caps['cr_f']):.4f}, a2 = {caps['ch2_f'] / (caps['ch2_f'] + caps['cr_f']):.4f}")

    files = {"HEADER": str(header_path), "NETLIST": str(netlist_path), "BENCHES": str(BENCHES)}
    figures = read_figures(run_spice(bias_deck(files), folder, "model_bias"))
    currents = {name: figure(figures, f"{name}_ua") * 1e-6 for name in ("ibl", "iba", "ibc")}
    for name, value in currents.items():
        if value < 1e-6:
            raise ParamsError(f"gmref's copy gave {value * 1e6:.3g} uA on {name}")
        say(f"{name} = {value * 1e6:.4g} uA from gmref's copy")
    figures.update(read_figures(run_spice(params_deck(files, netlist, currents), folder, "model_params")))
    figures.update(read_figures(run_spice(cmp_deck(files, figure(figures, "vcm_v"), currents["ibc"]), folder,
                                          "model_cmp")))
    vos, weight, cmp_noise, cmp_extra = comparator(figures, currents["ibc"], gate_f, temp_k)

    # bbamp's mid-band gain: the gain at the IF with the skirts of its two poles taken out, so
    # that a one-pole high-pass and a one-pole low-pass give back the simulated IF gain
    at_if = 10 ** (figure(figures, "amp_if_db") / 20)
    hp, bw = figure(figures, "amp_hp_hz"), figure(figures, "amp_bw_hz")
    amp_gain = at_if * math.sqrt(1 + (hp / IF_HZ) ** 2) * math.sqrt(1 + (IF_HZ / bw) ** 2)

    params = {"corner": env["SIGNOFF_CORNER"], "fs_hz": FS_HZ, "if_ref_hz": IF_HZ, "src_ohm": SOURCE_OHM}
    params.update(lmatch(BENCHES / "lmatch.inc"))
    params.update({
        "cin_f": figure(figures, "cin_f"), "gin_s": figure(figures, "gin_s"), "gm_s": figure(figures, "gm_s"),
        "rout_ohm": figure(figures, "rout_ohm"), "cp_f": figure(figures, "cp_f"),
    })
    params.update(caps)
    params.update({
        "ron_ohm": figure(figures, "ron_ohm"), "lo_overlap_s": 0.0,
        "amp_gain": amp_gain, "amp_hp_hz": hp, "amp_bw_hz": bw,
        "thr_weight": weight, "cmp_vos_v": vos, "step_v": STEP_V,
        "in_noise_a2hz": figure(figures, "in_noise_a2hz"), "amp_noise_v2hz": figure(figures, "amp_noise_v2hz"),
        "cmp_noise_v": cmp_noise, "temp_k": temp_k,
    })
    check_ranges(params)
    check_input_network(params, figure(figures, "rfin_v"))
    for name, value in params.items():
        if name != "corner":
            print(f"{name} = {value + 0.0:.6g}", flush=True)
    for name, value in cmp_extra.items():
        print(f"{name} = {value:.6g}", flush=True)
    notes = {
        "lm_h": "off-macro L-match, benches/lmatch.inc",
        "cin_f": "lnta from .ac at the carrier, behind the port and the L-match, out into an AC short",
        "rout_ohm": "lnta on csf's commutated node at the LO, the source at rest; cp_f is the whole node",
        "ch1_f": "extracted core: cap_cmim at this corner plus the extracted capacitors on each net, mean of the sides",
        "ron_ohm": "a lo switch's size from the extracted core, at lnta's output bias",
        "lo_overlap_s": "clkgen breaks before make at every corner (clkgen_phases: no overlap)",
        "amp_gain": "bbamp .ac from csf's CH2 top plates, cmp as its load; the peak less its two poles' skirts",
        "thr_weight": "cmp copies with no mismatch, one decision each, trip points interpolated; cmp fires when "
                      "outp - outn + cmp_vos_v > thr_weight (vthp - vthn)",
        "step_v": "the largest departure after valid over the whole circuit's 10 mismatch seeds at tt (make mismatch)",
        "in_noise_a2hz": ".noise estimate at the carrier, source and match included",
        "amp_noise_v2hz": ".noise estimate at the IF, CH2's top plates held",
        "cmp_noise_v": f"estimate: integrating pairs (gamma {CMP_GAMMA:g}, gm T from the copies) and kT/C of four "
                       "gate networks",
    }
    write_params(folder / "params.txt", params, notes)
    say(f"wrote {folder / 'params.txt'}")
    return folder / "params.txt", figures, currents


def main():
    try:
        make(environment())
    except (ParamsError, OSError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
