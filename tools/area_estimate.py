"""Area estimate of the wurx macro from its netlists and its one drawn block"""

import argparse
import re
import sys
from pathlib import Path

# footprint a device, in um2: the drawn gate or plate plus what a layout adds around it
# (a contacted diffusion strip beside each finger, the MIM enclosure, rhigh's contact heads)
STRIP_UM = 0.62
MIM_ENCLOSURE_UM = 0.6
RESISTOR_HEADS_UM = 1.6

# placement density of the kit-cell sequencer and the share added for wiring between blocks
CELL_DENSITY = 0.7
WIRING_SHARE = 0.2

# (file, subcircuit): the bias reference gmref lives in bbamp's file
BLOCKS = [("lnta", "lnta"), ("csf", "csf"), ("clkgen", "clkgen"), ("bbamp", "bbamp"), ("bbamp", "gmref"), ("cmp", "cmp")]


class AreaError(Exception):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text, params):
    """A SPICE number (0.3u) or a brace expression of the subcircuit's parameters, in SI units."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(params)))
        except Exception as error:
            raise AreaError(f"cannot evaluate {text} with {sorted(params)}") from error
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnumk]?)", text)
    if not match:
        raise AreaError(f"unreadable number {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """{name: (default parameters, body lines)}, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found.setdefault(words[1], (defaults, []))
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def netlist_area(text, top):
    """Device footprint of subcircuit top in um2, its child subcircuits expanded with their parameters."""
    found = subcircuits(text)
    if top not in found:
        raise AreaError(f"no subcircuit {top}")

    def area(name, overrides, depth):
        if depth > 10:
            raise AreaError(f"subcircuit {name} nests too deep")
        defaults, body = found[name]
        params = {key: number(value, {}) for key, value in defaults.items()}
        params.update(overrides)
        total = 0.0
        for words in body:
            if not words[0].upper().startswith("X"):
                continue
            assigns = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            values = {key: number(value, params) for key, value in assigns.items()}
            if model in found:
                total += area(model, values, depth + 1)
            else:
                total += device_footprint(model, values, " ".join(words))
        return total

    return area(top, {}, 0)


def device_footprint(model, values, line):
    """Footprint in um2 of one kit device with sizes in metres; 0 for a kit logic cell."""
    if model.startswith("sg13g2_"):
        return 0.0
    if "w" not in values or "l" not in values:
        raise AreaError(f"no w or l in: {line}")
    width, length = values["w"] * 1e6, values["l"] * 1e6
    if model.startswith("sg13_lv_"):
        fingers = values.get("ng", 1.0)
        return width / fingers * (fingers * length + (fingers + 1) * STRIP_UM)
    if model == "cap_cmim":
        return (width + MIM_ENCLOSURE_UM) * (length + MIM_ENCLOSURE_UM)
    if model == "rhigh":
        return width * (length + RESISTOR_HEADS_UM)
    raise AreaError(f"unknown device {model} in: {line}")


def cell_area(log_text):
    match = re.search(r"Chip area for module '\\?seq':\s*([0-9.]+)", log_text)
    if not match:
        raise AreaError("no 'Chip area for module' line for seq in the Yosys log")
    return float(match.group(1))


def estimate(device_areas, core_area, seq_cells):
    """Per-block estimates in um2 and the macro's, scaling device area by the drawn core's ratio."""
    if core_area <= 0 or device_areas.get("csf", 0) <= 0:
        raise AreaError("the drawn core's area and its device area must be positive")
    ratio = core_area / device_areas["csf"]
    blocks = {name: (core_area if name == "csf" else area * ratio) for name, area in device_areas.items()}
    blocks["seq"] = seq_cells / CELL_DENSITY
    total = sum(blocks.values()) * (1 + WIRING_SHARE)
    return ratio, blocks, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--yosys-log", default="build/seq/yosys.log")
    parser.add_argument("--core-area", type=float, required=True, help="signoff's csf.area_um2")
    args = parser.parse_args(argv)
    try:
        areas = {}
        for file, name in BLOCKS:
            path = Path(args.spice) / f"{file}.spice"
            if not path.is_file():
                raise AreaError(f"{path}: no such file")
            areas[name] = netlist_area(path.read_text(), name)
            print(f"{name}: device footprint {areas[name]:.0f} um2")
        log = Path(args.yosys_log)
        if not log.is_file():
            raise AreaError(f"{log}: no such file (run make seq)")
        seq_cells = cell_area(log.read_text())
        ratio, blocks, total = estimate(areas, args.core_area, seq_cells)
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        return 2
    print(f"drawn core: {args.core_area:.0f} um2, {ratio:.2f} times its device footprint")
    for name, area in blocks.items():
        print(f"{name:8s} {area:8.0f} um2")
    print(f"macro    {total:8.0f} um2 (blocks plus {WIRING_SHARE:.0%} for wiring between them)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
