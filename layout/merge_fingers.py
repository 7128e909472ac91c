#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every gate finger as its own transistor, which multiplies the
PSP instances of the drawn core by about ten and the run time of every bench
by about three. Fingers with the same model, gate, bulk, length and pair of
diffusion nets are one device in the schematic, so they are written as one
instance with the summed width, finger count and junction geometry. Every
capacitor and other element is copied unchanged.

usage: merge_fingers.py EXTRACTED MERGED
"""
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"device without {key}: {line!r}")
    drain, gate, source, bulk = words[1:5]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": words[5], "params": params}


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    output = []
    for index, line in enumerate(lines):
        device = parse_mos(line) if line[:1].lower() == "x" else None
        if device is None:
            output.append(line)
            continue
        other = {key: item for key, item in device["params"].items() if key not in SUMMED + ("ng",)}
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])), tuple(sorted(other.items())))
        if key not in groups:
            groups[key] = {"first": device, "ng": 0, **{name: 0.0 for name in SUMMED}, "slot": len(output)}
            order.append(key)
            output.append(None)
        group = groups[key]
        flipped = device["drain"] != group["first"]["drain"]
        params = device["params"]
        group["ng"] += int(value(params.get("ng", "1")))
        group["w"] += value(params["w"])
        drain_area, source_area = ("as", "ad") if flipped else ("ad", "as")
        drain_perimeter, source_perimeter = ("ps", "pd") if flipped else ("pd", "ps")
        group["ad"] += value(params.get(drain_area, "0"))
        group["as"] += value(params.get(source_area, "0"))
        group["pd"] += value(params.get(drain_perimeter, "0"))
        group["ps"] += value(params.get(source_perimeter, "0"))
    for key in order:
        group = groups[key]
        first = group["first"]
        words = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
        words += [f"{name}={group[name]:.6g}" for name in SUMMED]
        words.append(f"ng={group['ng']}")
        words += [f"{name}={item}" for name, item in first["params"].items() if name not in SUMMED + ("ng",)]
        output[group["slot"]] = " ".join(words)
    return "\n".join(output) + "\n", len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        with open(argv[1]) as netlist:
            text = netlist.read()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged, devices = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(argv[2], "w") as netlist:
        netlist.write(merged)
    print(f"merge_fingers: {devices} transistors in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
