#!/usr/bin/env python3
# ============================================================================
#  junction_areas.py : junction areas from fin counts, column layout
# ============================================================================
"""Writes asej, adej, psej and pdej on every transistor of the leaf netlists.

The rule and the pitches it rests on are those of the junction-area note in doc/.
Every element line is also set in columns. With --check nothing is written and
the exit code is 1 when a file would change.
"""
import argparse
import re
import sys
from pathlib import Path

FIN_PITCH = 27e-9                     # m
GATE_PITCH = 54e-9                    # m, contacted poly pitch
GATE_LENGTH = 20e-9                   # m, drawn
SD_LENGTH = GATE_PITCH - GATE_LENGTH  # m, one source or drain region along the channel

JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")
DEVICE = re.compile(r"^[Nn]\S*\s")
ELEMENT = re.compile(r"^[NnRrCc]\S*\s")


class NetlistError(ValueError):
    pass


def region(nfin, shared):
    """Area (m2) and perimeter (m) of one source or drain region of an nfin device.

    An end region is bounded by the device's gate and a diffusion break: its perimeter is
    every edge but the gate's. A region shared by two devices of a series stack lies between
    two gates: each device takes half its area and one of its two side edges."""
    if nfin < 1:
        raise NetlistError(f"nfin must be at least 1, got {nfin}")
    width = nfin * FIN_PITCH
    area = width * SD_LENGTH
    if shared:
        return area / 2, SD_LENGTH
    return area, width + 2 * SD_LENGTH


def split_comment(line):
    body, sep, comment = line.partition("$")
    return body.split(), (comment.strip() if sep else None)


def parse_device(line, lineno):
    fields, comment = split_comment(line)
    if len(fields) < 7:
        raise NetlistError(f"line {lineno}: a transistor needs d g s b model and nfin: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    if model.startswith("nmos"):
        kind = "n"
    elif model.startswith("pmos"):
        kind = "p"
    else:
        raise NetlistError(f"line {lineno}: unknown transistor model {model}")
    params = []
    for token in fields[6:]:
        key, eq, value = token.partition("=")
        if not eq or not key or not value:
            raise NetlistError(f"line {lineno}: unreadable parameter {token!r}")
        params.append((key.lower(), value))
    keys = [k for k, _ in params]
    if keys.count("nfin") != 1:
        raise NetlistError(f"line {lineno}: {name} needs exactly one nfin")
    if "m" in keys:
        raise NetlistError(f"line {lineno}: {name} has m=, repeat the device instead")
    nfin_text = dict(params)["nfin"]
    if not re.fullmatch(r"[0-9]+", nfin_text):
        raise NetlistError(f"line {lineno}: {name} nfin={nfin_text} is not a whole number")
    return {"name": name, "nodes": [drain, gate, source, bulk], "model": model, "kind": kind,
            "nfin": int(nfin_text), "params": [p for p in params if p[0] not in JUNCTION_KEYS],
            "comment": comment}


def shared_nets(devices, ports):
    """Inner nets that join the source or drain of exactly two devices of one type, and
    nothing else's source or drain: one diffusion region between two gates of a stack.
    A port is never shared (it leaves the block)."""
    users = {}
    for index, device in enumerate(devices):
        drain, _, source, _ = device["nodes"]
        for net in (drain, source):
            users.setdefault(net, []).append(index)
    shared = set()
    for net, who in users.items():
        if net in ports:
            continue
        if len(who) == 2 and who[0] != who[1] and devices[who[0]]["kind"] == devices[who[1]]["kind"]:
            shared.add(net)
    return shared


def number(value):
    return f"{value:.4g}"


def device_fields(device, shared):
    drain, gate, source, bulk = device["nodes"]
    area_d, perim_d = region(device["nfin"], drain in shared)
    area_s, perim_s = region(device["nfin"], source in shared)
    params = [f"{k}={v}" for k, v in device["params"]]
    params += [f"asej={number(area_s)}", f"adej={number(area_d)}",
               f"psej={number(perim_s)}", f"pdej={number(perim_d)}"]
    return [device["name"], drain, gate, source, bulk, device["model"]] + params


def align(rows):
    """rows: (fields, comment or None). Pads every column to its widest entry."""
    widths = {}
    for fields, _ in rows:
        for i, f in enumerate(fields):
            widths[i] = max(widths.get(i, 0), len(f))
    width_all = max(sum(widths[i] + 2 for i in range(len(fields))) for fields, _ in rows)
    out = []
    for fields, comment in rows:
        text = "  ".join(f.ljust(widths[i]) for i, f in enumerate(fields))
        if comment:
            text = text.ljust(width_all) + "$ " + comment
        out.append(text.rstrip())
    return out


def rewrite(text):
    """Returns the netlist text with junction areas on every transistor, in columns."""
    lines = text.splitlines()
    devices, where, block = [], {}, []
    inside = False
    for lineno, line in enumerate(lines, 1):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {lineno}: nested .subckt")
            inside = True
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"line {lineno}: .subckt without a name")
            block.append({"ports": set(fields[2:]), "devices": []})
        elif low.startswith(".ends"):
            inside = False
        elif line.startswith("+"):
            raise NetlistError(f"line {lineno}: continuation lines are not supported")
        elif DEVICE.match(line):
            if not inside:
                raise NetlistError(f"line {lineno}: transistor outside a .subckt")
            where[lineno - 1] = len(devices)
            devices.append(parse_device(line, lineno))
            block[-1]["devices"].append(devices[-1])
    for sub in block:
        shared = shared_nets(sub["devices"], sub["ports"])
        for device in sub["devices"]:
            device["shared"] = shared

    out, run = [], []

    def flush():
        if run:
            out.extend(align(run))
            run.clear()

    kind_of_run = None
    for i, line in enumerate(lines):
        if i in where:
            kind = "N"
            device = devices[where[i]]
            row = (device_fields(device, device["shared"]), device["comment"])
        elif ELEMENT.match(line):
            kind = "RC"
            fields, comment = split_comment(line)
            row = (fields, comment)
        else:
            flush()
            kind_of_run = None
            out.append(line.rstrip())
            continue
        if kind != kind_of_run:
            flush()
            kind_of_run = kind
        run.append(row)
    flush()
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--check", action="store_true", help="write nothing, exit 1 if a file would change")
    args = parser.parse_args(argv)
    stale = []
    for path in args.netlists:
        old = path.read_text()
        try:
            new = rewrite(old)
        except NetlistError as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 2
        if new != old:
            stale.append(path)
            if not args.check:
                path.write_text(new)
    for path in stale:
        print(f"{path}: {'would change' if args.check else 'rewritten'}")
    return 1 if (args.check and stale) else 0


if __name__ == "__main__":
    sys.exit(main())
