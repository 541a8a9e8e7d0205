"""Merge the parallel fingers of Magic's extraction into one device each.

Magic writes every gate finger of the drawn core as a transistor of its own, about ten times the
schematic's count (558 in kasrx_tia against 54), and the receiver's transient runs about ten
times slower on it. Fingers of one model and length whose drain, gate, source and bulk are the
same nets (drain and source either way round) are one device: this writes them as a single
instance with the widths, junction areas and perimeters summed and ng the number of fingers, as
the schematic gives them, so each device keeps its mismatch of the whole gate area. Fingers of
different widths stay apart. Every other line (capacitors, resistors, MIM) is copied unchanged.

    python3 layout/fingers.py build/extracted/kasrx_tia.spice build/merged/kasrx_tia.spice
"""

import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"unreadable number {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def merge(lines):
    out = []
    devices = {}
    order = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MOS:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            key, sep, text = word.partition("=")
            if not sep:
                raise ValueError(f"unreadable parameter {word!r} in {name}")
            params[key.lower()] = text
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{name} has no {key}")
        fingers = int(params.get("ng", "1"))
        numbers = {key: value(params.get(key, "0")) for key in SUMMED}
        if source < drain:
            drain, source = source, drain
            numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
            numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
        width = numbers["w"] / fingers
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in SUMMED and k not in ("l", "ng", "m")))
        if params.get("m", "1") != "1":
            raise ValueError(f"{name} has m={params['m']}, which this merge does not expect")
        key = (model, drain, gate, source, bulk, value(params["l"]), round(width * 1e9), rest)
        if key not in devices:
            devices[key] = {"name": name, "fingers": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(("device", key))
        device = devices[key]
        device["fingers"] += fingers
        for k in SUMMED:
            device[k] += numbers[k]
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        model, drain, gate, source, bulk, length, _, rest = item
        device = devices[item]
        fields = [device["name"], drain, gate, source, bulk, model,
                  f"w={device['w'] * 1e6:.6g}u", f"l={length * 1e6:.6g}u", f"ng={device['fingers']}",
                  f"as={device['as'] * 1e12:.6g}p", f"ad={device['ad'] * 1e12:.6g}p",
                  f"ps={device['ps'] * 1e6:.6g}u", f"pd={device['pd'] * 1e6:.6g}u"]
        fields += [f"{k}={v}" for k, v in rest]
        text.append(" ".join(fields) + "\n")
    return text, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{sys.argv[1]}: continuation lines are not expected")
    before = sum(1 for line in lines if line.split()[:1] and line.split()[0].upper().startswith("X")
                 and len(line.split()) > 5 and line.split()[5] in MOS)
    text, after = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by layout/fingers.py from {sys.argv[1]}: "
                     f"{before} transistor fingers merged into {after} devices\n")
        handle.writelines(text)
    print(f"{sys.argv[2]}: {before} fingers, {after} devices")


if __name__ == "__main__":
    main()
