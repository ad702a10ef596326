#!/usr/bin/env python3
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?$", re.I)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    m = NUMBER.match(text)
    if not m:
        raise ValueError(f"{text!r} is not a number")
    return float(m.group(1)) * SCALE[m.group(2).lower() if m.group(2) else None]


def merge(lines):
    # fingers join when model, gate, bulk, w and l match and drain and source are the same
    # pair of nets in either order; every other line passes unchanged
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        model_at = next((i for i, f in enumerate(fields) if MOS.match(f)), None)
        if not fields or not fields[0].upper().startswith("X") or model_at != 5:
            out.append(("line", line))
            continue
        name, d, g, s, b, model = fields[:6]
        params = OrderedDict()
        for f in fields[6:]:
            if "=" not in f:
                raise ValueError(f"unparsed field {f!r} in: {line.strip()}")
            k, v = f.split("=", 1)
            params[k.lower()] = v
        if "m" in params or "mult" in params:
            raise ValueError(f"already multiplied: {line.strip()}")
        for k in ("w", "l") + JUNCTIONS:
            if k not in params:
                raise ValueError(f"no {k} in: {line.strip()}")

        key = (model, g, b, tuple(sorted((d, s))), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "params": params, "sums": dict.fromkeys(JUNCTIONS, 0.0), "n": 0}
            out.append(("mos", key))
        group = groups[key]
        # a finger drawn the other way round adds its drain to the first finger's drain side
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if (d, s) != (group["d"], group["s"]) else {}
        for k in JUNCTIONS:
            group["sums"][swap.get(k, k)] += number(params[k])
        group["n"] += 1

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        group = groups[item]
        model, g, b = item[0], item[1], item[2]
        n = group["n"]
        params = OrderedDict(group["params"])
        # junctions are the group's means, so that m times them is the drawn total; mult = m
        # because the kit's mismatch term divides by sqrt(l w mult) and m alone keeps one finger's
        for k in JUNCTIONS:
            params[k] = f"{group['sums'][k] / n:.6g}"
        tail = " ".join(f"{k}={v}" for k, v in params.items())
        mult = f" m={n} mult={n}" if n > 1 else ""
        text.append(f"{group['name']} {group['d']} {g} {group['s']} {b} {model} {tail}{mult}\n")
    return text, sum(g["n"] for g in groups.values()), len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: merge_fingers.py IN OUT")
    with open(argv[0]) as fh:
        lines = fh.readlines()
    try:
        text, fingers, devices = merge(lines)
    except ValueError as exc:
        sys.exit(f"merge_fingers: {argv[0]}: {exc}")
    if devices == 0:
        sys.exit(f"merge_fingers: {argv[0]}: no MOS line to merge")
    with open(argv[1], "w") as fh:
        fh.writelines(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
