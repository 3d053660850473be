# -----------------------------------------------------------------------------
# merge.py : extracted core with parallel MOS fingers merged
# -----------------------------------------------------------------------------
# Magic extracts each finger as its own transistor, and the PSP evaluation of
# about 1100 of them makes the core some 20 times slower than the schematic.
# Fingers on the same four nets with the same width and length are written as
# one device with their count as ng and their summed junction areas, which is
# how the kit's model takes an extracted multi-finger device. Capacitors and
# every other line are kept as they are.

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "extracted", "busnip_core.spice")
TARGET = os.path.join(ROOT, "build", "extracted", "busnip_core_merged.spice")

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    """Merged lines of a flat netlist. Raises ValueError on a device it cannot read."""
    groups, order, out = {}, [], []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(re.findall(r"(\w+)=(\S+)", rest))
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise ValueError(f"{name} has no {key}")
        if int(float(params.get("ng", "1"))) != 1:
            raise ValueError(f"{name} is already a multi-finger device")
        w, l = value(params["w"]), value(params["l"])
        key = (model.lower(), gate, body, frozenset((drain, source)), round(w * 1e9), round(l * 1e9))
        if key not in groups:
            groups[key] = {"name": name, "model": model, "d": drain, "g": gate, "s": source, "b": body,
                           "w": w, "l": l, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "extra": {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            order.append(key)
            out.append(key)
        group = groups[key]
        same = drain == group["d"]
        group["ng"] += 1
        group["ad"] += value(params["ad"] if same else params["as"])
        group["as"] += value(params["as"] if same else params["ad"])
        group["pd"] += value(params["pd"] if same else params["ps"])
        group["ps"] += value(params["ps"] if same else params["pd"])
    written = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in g["extra"].items())
            written.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} "
                           f"w={g['w'] * g['ng'] * 1e6:.6g}u l={g['l'] * 1e6:.6g}u ng={g['ng']} "
                           f"ad={g['ad'] * 1e12:.6g}p as={g['as'] * 1e12:.6g}p "
                           f"pd={g['pd'] * 1e6:.6g}u ps={g['ps'] * 1e6:.6g}u {extra}".rstrip())
        else:
            written.append(item)
    return written


def main(argv):
    source = argv[1] if len(argv) > 1 else SOURCE
    target = argv[2] if len(argv) > 2 else TARGET
    try:
        with open(source) as handle:
            lines = handle.read().replace("\n+", " ").splitlines()
        merged = merge(lines)
    except (OSError, ValueError) as problem:
        print(f"merge: {problem}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if MOS.match(line.strip()))
    after = sum(1 for line in merged if MOS.match(line.strip()))
    if before == 0:
        print(f"merge: {source} holds no transistor", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"wrote {target}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
