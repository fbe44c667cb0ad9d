"""Merge the parallel MOS fingers of an extracted netlist into one device each, for simulation."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
AREAS = ["ad", "as", "pd", "ps"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse_mos(fields, line_number):
    """Name, terminals, model and parameters of one X line whose model is a kit MOS, or None."""
    if len(fields) < 6 or not MOS.match(fields[5]):
        return None
    params = OrderedDict()
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"line {line_number}: {field!r} is no name=value")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"line {line_number}: {fields[0]} has no {name}")
    for name in ("w", "l", "m", *AREAS):
        if name in params:
            number(params[name])
    return fields[0], fields[1:5], fields[5], params


def merged(devices):
    """One line for fingers that share nets, model and size: m counts them, the junctions are their mean."""
    name, (drain, gate, source, bulk), model, params = devices[0]
    count = sum(number(device[3].get("m", "1")) for device in devices)
    out = OrderedDict((key, value) for key, value in params.items() if key not in AREAS and key != "m")
    for key in AREAS:
        values = [(number(device[3][key]), number(device[3].get("m", "1"))) for device in devices if key in device[3]]
        if len(values) == len(devices):
            out[key] = f"{sum(value * weight for value, weight in values) / count:.6g}"
    out["m"] = f"{count:g}"
    return " ".join([name, drain, gate, source, bulk, model, *(f"{key}={value}" for key, value in out.items())])


def oriented(terminals, params):
    """Drain and source in name order, the junction figures swapped with them."""
    drain, gate, source, bulk = terminals
    if drain <= source:
        return terminals, params
    return [source, gate, drain, bulk], OrderedDict((SWAPPED.get(key, key), value) for key, value in params.items())


def merge(text):
    """The netlist with shorted MOS dummies dropped and parallel fingers merged, and what was done."""
    lines = text.splitlines()
    continued = [number for number, line in enumerate(lines, start=1) if line.startswith("+")]
    if continued:
        raise NetlistError(f"line {continued[0]}: continuation lines are not read")
    groups = OrderedDict()
    first_line = {}
    kept = []
    dropped = fingers = 0
    subcircuits = [number for number, line in enumerate(lines, start=1) if line.lower().startswith(".subckt")]
    if len(subcircuits) > 1:
        raise NetlistError(f"line {subcircuits[1]}: a second .subckt; the netlist must be one flat cell")
    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        device = parse_mos(fields, line_number) if fields and fields[0][0] in "Xx" else None
        if device is None:
            kept.append(line)
            continue
        name, terminals, model, params = device
        if len(set(terminals)) == 1:
            dropped += 1
            continue
        terminals, params = oriented(terminals, params)
        size = tuple((key, value) for key, value in params.items() if key not in AREAS and key != "m")
        key = (model, *terminals, size)
        if key not in groups:
            groups[key] = []
            first_line[key] = len(kept)
            kept.append(None)
        groups[key].append((name, terminals, model, params))
        fingers += 1
    for key, devices in groups.items():
        kept[first_line[key]] = merged(devices)
    if not fingers:
        raise NetlistError("no MOS device found")
    note = f"{fingers} fingers merged into {len(groups)} devices, {dropped} shorted dummies dropped"
    return "\n".join(kept) + "\n", note


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text, note = merge(handle.read())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    header = f"* merged by layout/merge_fingers.py from {args.source}: {note}\n"
    with open(args.target, "w") as handle:
        handle.write(header + text)
    print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
