import re
import sys
from pathlib import Path

# Magic writes each finger of a kit transistor as a device of its own. The kit's subcircuits take the fingers of one
# device as ng, and one PSP evaluation then serves them all, so the fingers that share their gate, bulk, model,
# length and finger width and join the same two nets are written back as one device, with w and the junction areas
# and perimeters summed on each net. Every other line, the capacitances included, is kept as Magic wrote it.

MOS = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_(?:n|p)mos)\s+(.*)$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text):
    found = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text)
    if not found:
        raise NetlistError(f"{text!r} is not a plain number")
    return float(found.group(1)) * SUFFIX[found.group(2).lower()]


def parameters(text):
    values = {}
    for word in text.split():
        if "=" not in word:
            raise NetlistError(f"parameter {word!r} has no value")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def merge(lines):
    """The netlist lines with each transistor's fingers joined into one device, and the number of fingers."""
    devices = {}
    order = []
    kept = []
    fingers = 0
    for line in lines:
        found = MOS.match(line)
        if not found:
            kept.append(line)
            continue
        fingers += 1
        drain, gate, source, bulk, model, rest = found.groups()
        values = parameters(rest)
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in values:
                raise NetlistError(f"transistor without {name}: {line}")
        if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
            raise NetlistError(f"transistor with fingers or copies already: {line}")
        width = number(values["w"])
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], round(width * 1e9))
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0,
                            "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0},
                            "extra": {k: v for k, v in values.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            order.append(key)
        device = devices[key]
        device["w"] += width
        device["ng"] += 1
        # a finger whose drain and source are one net puts both areas there
        device["area"][drain] += number(values["ad"])
        device["area"][source] += number(values["as"])
        device["perimeter"][drain] += number(values["pd"])
        device["perimeter"][source] += number(values["ps"])
    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, _, length, _ = key
        device = devices[key]
        drain, source = device["drain"], device["source"]
        area, perimeter = device["area"], device["perimeter"]
        if drain == source:
            area_drain = area_source = area[drain] / 2
            perimeter_drain = perimeter_source = perimeter[drain] / 2
        else:
            area_drain, area_source = area[drain], area[source]
            perimeter_drain, perimeter_source = perimeter[drain], perimeter[source]
        extra = "".join(f" {k}={v}" for k, v in device["extra"].items())
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={device['w'] * 1e6:.6g}u l={length}"
                      f" ng={device['ng']} ad={area_drain * 1e12:.6g}p as={area_source * 1e12:.6g}p"
                      f" pd={perimeter_drain * 1e6:.6g}u ps={perimeter_source * 1e6:.6g}u{extra}")
    return kept, merged, fingers


def main(arguments):
    if len(arguments) != 2:
        print("usage: fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    if not source.is_file():
        print(f"fingers: no extracted netlist {source}", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    # continuation lines are joined first, so that a device is one line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    try:
        kept, merged, fingers = merge(joined)
    except NetlistError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    ends = [i for i, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or not merged:
        print(f"fingers: {source} is not one subcircuit with transistors", file=sys.stderr)
        return 1
    output = kept[:ends[0]] + merged + kept[ends[0]:]
    output[0:0] = [f"* written by layout/fingers.py from {source.name}: Magic's fingers joined into one device each"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(output) + "\n")
    print(f"fingers: {fingers} fingers in {len(merged)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
