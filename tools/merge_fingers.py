#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk])?$", re.I)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
# the diffusion of each MOS kind, as named in the kit's extract style
DIFFUSION = {"nfet": "ndiff", "pfet": "pdiff"}
# the node of the input device's body when it is drawn apart
BODY_NODE = "bm1"
# printed junctions carry about six digits
AREA_TOL, PERIM_TOL = 2e-3, 2e-2


def number(text):
    m = NUMBER.match(text)
    if not m:
        raise ValueError(f"{text!r} is not a number")
    return float(m.group(1)) * SCALE[m.group(2).lower() if m.group(2) else None]


def resist_classes(tech, values):
    # the kit's resist lines, in their order, for the style variant whose values the .ext lists
    blocks, block = [], None
    for line in open(tech):
        fields = line.split()
        if fields[:1] == ["variants"]:
            block = []
            blocks.append(block)
        elif fields[:1] == ["resist"] and block is not None and len(fields) >= 3:
            try:
                block.append((fields[1], int(fields[2])))
            except ValueError:
                pass
    for block in blocks:
        if [v for _, v in block] == values:
            return [types for types, _ in block]
    raise ValueError(f"{tech}: no extract style has the resist classes {values}")


def drawn_diffusion(ext, tech):
    # each net's drawn diffusion by kind, area in um^2 and perimeter in um, from Magic's node
    # records (and the substrate's), which carry an area and perimeter a resist class
    nodes, classes, unit = {}, None, None
    for line in open(ext):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "merge":
            raise ValueError(f"{ext}: merge records; extract the flattened cell")
        if fields[0] == "scale":
            # lscale is in 1e-6 centimicron (500000 for Magic's 5 nm unit on sky130)
            unit = float(fields[3]) * 1e-8
        elif fields[0] == "resistclasses":
            classes = resist_classes(tech, [int(v) for v in fields[1:]])
        elif fields[0] in ("node", "substrate"):
            if classes is None or unit is None:
                raise ValueError(f"{ext}: a node record before scale and resistclasses")
            pairs = [int(v) for v in fields[7:]]
            if len(pairs) != 2 * len(classes):
                raise ValueError(f"{ext}: node {fields[1]} has {len(pairs)} values for {len(classes)} classes")
            nodes[fields[1].strip('"')] = {
                kind: (pairs[2 * i] * unit ** 2, pairs[2 * i + 1] * unit)
                for kind, diff in DIFFUSION.items()
                for i, types in enumerate(classes) if re.search(rf"\b\*?{diff}\b", types)}
    if not nodes:
        raise ValueError(f"{ext}: no node records")
    return nodes


def kind_of(model):
    kind = next((k for k in DIFFUSION if k in model), None)
    if kind is None:
        raise ValueError(f"no diffusion kind for {model}")
    return kind


def reconcile(devices, drawn):
    # a device with source and drain on one net (a dummy) gets, from Magic, that net's whole
    # diffusion on top of every finger's share; hold each net's sum to the drawn diffusion, the
    # dummies sharing what the other devices leave
    fingers, dummies = {}, {}
    for dev in devices:
        kind = kind_of(dev["model"])
        if dev["d"] == dev["s"]:
            dummies.setdefault((dev["d"], kind), []).append(dev)
            continue
        for net, a, p in ((dev["d"], "ad", "pd"), (dev["s"], "as", "ps")):
            area, perim = fingers.get((net, kind), (0.0, 0.0))
            fingers[(net, kind)] = (area + dev["j"][a], perim + dev["j"][p])
    nets = set(fingers) | set(dummies)
    for net, kind in nets:
        if net not in drawn:
            raise ValueError(f"net {net} has no node record in the extraction")
    kinds = {kind for _, kind in nets}
    for net, rec in drawn.items():
        for kind, (area, perim) in rec.items():
            if kind in kinds and area > AREA_TOL and (net, kind) not in nets:
                raise ValueError(f"net {net}: {area:.4g} um^2 of drawn {DIFFUSION[kind]} on no device")
    for net, kind in sorted(nets):
        area, perim = drawn[net][kind]
        have_a, have_p = fingers.get((net, kind), (0.0, 0.0))
        group = dummies.get((net, kind), [])
        left_a, left_p = area - have_a, perim - have_p
        if not group:
            if abs(left_a) > AREA_TOL or abs(left_p) > PERIM_TOL:
                raise ValueError(f"net {net}: junctions {have_a:.4g} um^2, {have_p:.4g} um against "
                                 f"{area:.4g} um^2, {perim:.4g} um drawn")
            continue
        if left_a <= AREA_TOL or left_p <= PERIM_TOL:
            raise ValueError(f"net {net}: the other devices' junctions ({have_a:.4g} um^2, {have_p:.4g} um) "
                             f"leave nothing of the drawn {area:.4g} um^2, {perim:.4g} um for its dummies")
        if len({(d["w"], d["l"]) for d in group}) != 1:
            raise ValueError(f"net {net}: dummies of different sizes share {left_a:.4g} um^2; can't split it")
        # each dummy's own strips, half on either terminal of the one net
        for dev in group:
            share_a, share_p = left_a / len(group) / 2, left_p / len(group) / 2
            dev["j"].update(ad=share_a, **{"as": share_a}, pd=share_p, ps=share_p)


def merge(lines, drawn=None):
    # fingers join when model, gate, bulk, w and l match and drain and source are the same
    # pair of nets in either order; every other line passes unchanged
    out, devices = [], []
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
        dev = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params,
               "w": params["w"], "l": params["l"], "j": {k: number(params[k]) for k in JUNCTIONS}}
        devices.append(dev)
        out.append(("mos", dev))

    if drawn is not None:
        reconcile(devices, drawn)
    else:
        lone = [dev["name"] for dev in devices if dev["d"] == dev["s"]]
        if lone:
            raise ValueError(f"{', '.join(lone)}: source and drain on one net; "
                             "its junctions need the drawn diffusion (--drawn)")

    groups, text = OrderedDict(), []
    for kind, item in out:
        if kind == "line":
            text.append(("line", item))
            continue
        dev = item
        key = (dev["model"], dev["g"], dev["b"], tuple(sorted((dev["d"], dev["s"]))), dev["w"], dev["l"])
        if key not in groups:
            groups[key] = {"first": dev, "sums": dict.fromkeys(JUNCTIONS, 0.0), "n": 0}
            text.append(("mos", key))
        group = groups[key]
        # a finger drawn the other way round adds its drain to the first finger's drain side
        first = group["first"]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if (dev["d"], dev["s"]) != (first["d"], first["s"]) else {}
        for k in JUNCTIONS:
            group["sums"][swap.get(k, k)] += dev["j"][k]
        group["n"] += 1

    lines_out = []
    for kind, item in text:
        if kind == "line":
            lines_out.append(item)
            continue
        group = groups[item]
        first, n = group["first"], group["n"]
        params = OrderedDict(first["params"])
        # junctions are the group's means, so that m times them is the drawn total; mult = m
        # because the kit's mismatch term divides by sqrt(l w mult) and m alone keeps one finger's
        for k in JUNCTIONS:
            params[k] = f"{group['sums'][k] / n:.6g}"
        tail = " ".join(f"{k}={v}" for k, v in params.items())
        mult = f" m={n} mult={n}" if n > 1 else ""
        lines_out.append(f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} {tail}{mult}\n")
    return lines_out, sum(g["n"] for g in groups.values()), len(groups)


def body_arithmetic(kit, detail, ohm):
    # comment lines that let a reader check the solved figure by hand
    x1, y1, x2, y2 = detail["row"]
    length, width = x2 - x1, y2 - y1
    gaps = {side: (t[1] - y2) if side == "top" else (y1 - t[3]) for side, t in detail["ties"].items()}
    sheet = kit["substrate"]
    sides = {side: sheet * (gap + width / 6) / length for side, gap in gaps.items()}
    contacts = {side: kit["tapcon"] / n for side, n in detail["contacts"].items()}
    return [
        f"M1's body to vss as drawn (tools/drawn_resistance.py on the GDS, {ohm:.4g} ohm solved): the row",
        f"{length:.2f} x {width:.2f} um, ties {gaps['top']:.2f} um above and {gaps['bottom']:.2f} um below it, p-substrate",
        f"{sheet:g} ohm/sq: above {sheet:g}*({gaps['top']:.2f} + {width:.2f}/6)/{length:.2f} = {sides['top']:.1f} ohm and "
        f"{detail['contacts']['top']} tap contacts",
        f"of {kit['tapcon']:g} ohm ({contacts['top']:.1f}), below {sides['bottom']:.1f} and {detail['contacts']['bottom']} contacts "
        f"({contacts['bottom']:.1f}), in parallel",
        f"{1 / (1 / (sides['top'] + contacts['top']) + 1 / (sides['bottom'] + contacts['bottom'])):.1f} ohm; the rest is the ties' li, "
        "metal1 and via1 to the vss straps",
    ]


def body_network(lines, gate, node, tie, ohm, arithmetic):
    # the bulk of every MOS with its gate on `gate` moves to `node`, reached from `tie` through the
    # drawn body resistance; the resistor follows the last of them, with its arithmetic above it
    out, moved = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and MOS.match(fields[5]) and fields[2] == gate:
            if fields[4] != tie:
                raise ValueError(f"{fields[0]}: bulk on {fields[4]}, not {tie}")
            fields[4] = node
            line = " ".join(fields) + "\n"
            out.append(line)
            moved = len(out)
            continue
        out.append(line)
    if not moved:
        raise ValueError(f"no MOS with its gate on {gate} for the body network")
    if any(l.split()[1:2] == [node] or f" {node} " in l for l in lines):
        raise ValueError(f"net {node} is already in the netlist")
    note = [f"* {text}\n" for text in arithmetic]
    out[moved:moved] = note + [f"Rbody {node} {tie} {ohm:.4g}\n"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join each extracted device's fingers into one line with m.")
    parser.add_argument("netlist", help="Magic's flat extraction (ext2spice)")
    parser.add_argument("out")
    parser.add_argument("--drawn", help="the .ext of the same extraction: each net's junctions are held to its drawn diffusion")
    parser.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.tech"),
                        help="the kit's Magic technology file, for the order of the resist classes")
    parser.add_argument("--body", metavar="GDS",
                        help="the drawn layout: the input device's bulk (gate on --gate) goes on its own node, "
                             "reached from vss through the body resistance worked out from the drawing")
    parser.add_argument("--gate", default="g", help="the gate net of the device whose body is drawn apart")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        with open(args.netlist) as fh:
            lines = fh.readlines()
        drawn = drawn_diffusion(args.drawn, args.tech) if args.drawn else None
        text, fingers, devices = merge(lines, drawn)
        if args.body:
            import drawn_resistance
            kit = drawn_resistance.kit_values(args.tech)
            detail = {}
            ohm = drawn_resistance.body_resistance(drawn_resistance.Drawing(args.body), kit, args.gate, "vss", detail=detail)
            text = body_network(text, args.gate, BODY_NODE, "vss", ohm, body_arithmetic(kit, detail, ohm))
    except (OSError, ValueError, RuntimeError) as exc:
        sys.exit(f"merge_fingers: {args.netlist}: {exc}")
    if devices == 0:
        sys.exit(f"merge_fingers: {args.netlist}: no MOS line to merge")
    with open(args.out, "w") as fh:
        fh.writelines(text)
    held = ", junctions held to the drawn diffusion" if drawn else ""
    if args.body:
        held += f", body of the devices on {args.gate} through {ohm:.4g} ohm"
    print(f"merge_fingers: {fingers} fingers into {devices} devices{held} -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
