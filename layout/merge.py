#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's extracted netlists into one device each, with a multiplier."""

import argparse
import pathlib
import re
import sys

SIZES = ("ad", "as", "pd", "ps")


def parse_device(line):
    fields = line.split()
    values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    return fields[0], fields[1:5], fields[5], values


def merge(lines):
    """Return the lines with each group of parallel transistors as one device."""
    groups, out = {}, []
    for line in lines:
        fields = line.split()
        if len(fields) > 6 and fields[0][0] in "Xx" and re.search(r"__[np]fet_", fields[5]):
            name, (drain, gate, source, body), model, values = parse_device(line)
            if set(values) != {"ad", "as", "pd", "ps", "w", "l"}:
                raise ValueError(f"unexpected parameters on {name}: {line}")
            key = (model, values["w"], values["l"], gate, body, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model,
                               "w": values["w"], "l": values["l"], "count": 0,
                               **{size: 0.0 for size in SIZES}}
                out.append(key)
            group = groups[key]
            flipped = drain != group["nodes"][0]
            group["count"] += 1
            group["ad"] += float(values["as" if flipped else "ad"])
            group["as"] += float(values["ad" if flipped else "as"])
            group["pd"] += float(values["ps" if flipped else "pd"])
            group["ps"] += float(values["pd" if flipped else "ps"])
        else:
            out.append(line)
    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            # one finger's model evaluated once and multiplied, so binning and the corner terms see
            # the drawn finger width; the junctions are the fingers' mean
            count = group["count"]
            merged.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} "
                          f"w={group['w']} l={group['l']} m={count} "
                          + " ".join(f"{size}={group[size] / count:.6g}" for size in SIZES))
        else:
            merged.append(item)
    return merged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    args = parser.parse_args()
    lines = args.source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"merge: {args.source} holds no subcircuit")
    merged = merge(lines)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {args.source.name} with parallel fingers merged, written by layout/merge.py"
    args.target.write_text("\n".join([header] + merged) + "\n")
    devices = sum(1 for line in lines if re.search(r"__[np]fet_", line))
    kept = sum(1 for line in merged if re.search(r"__[np]fet_", line))
    print(f"{args.source.name}: {devices} transistors merged into {kept}")


if __name__ == "__main__":
    main()
