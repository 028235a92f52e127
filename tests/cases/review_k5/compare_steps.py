#!/usr/bin/env python3
"""Compares the PT lines of the step variants against the fine reference.

Delay and slew errors are given as a share of the pruning limit (2.5% or
1 ps, whichever is larger), and in percent; the charge in percent of the
reference. Prints the worst points of each variant and a summary.

usage: compare_steps.py DIR [SLEW_INDICES LOAD_INDICES]
  (comma separated; only those points, where ref ran at its fine step)
"""
import pathlib
import re
import sys

folder = pathlib.Path(sys.argv[1])
slew_pick = {int(k) for k in sys.argv[2].split(",")} if len(sys.argv) > 2 else None
load_pick = {int(k) for k in sys.argv[3].split(",")} if len(sys.argv) > 3 else None


def read(name):
    rows, last = {}, None
    path = folder / f"{name}.out"
    if not path.exists():
        return rows
    for line in path.read_text().splitlines():
        if line.startswith("PT "):
            fields = dict(item.split("=", 1) for item in line.split()[1:])
            key = (fields["arc"], fields["rise"], int(fields["slew"]), int(fields["load"]))
            rows[key] = fields
            last = key
        elif line.startswith("NP ") and last:
            rows[last]["points"] = line.split("=", 1)[1]
    return rows


def value(fields, name):
    try:
        return float(fields[name])
    except (KeyError, ValueError):
        return None


ref = read("ref")
summary = []
for name in ("new", "old"):
    rows = read(name)
    worst = []
    for key, fields in rows.items():
        if key not in ref:
            continue
        if slew_pick is not None and (key[2] not in slew_pick or key[3] not in load_pick):
            continue
        r = ref[key]
        d, dr = value(fields, "delay"), value(r, "delay")
        s = value(fields, "second") - value(fields, "first")
        sr = value(r, "second") - value(r, "first")
        q, qr = value(fields, "charge"), value(r, "charge")
        if None in (d, dr, q, qr):
            worst.append((99, key, "missing", fields.get("runs"), fields.get("inside")))
            continue
        dl = abs(d - dr) / max(0.025 * abs(dr), 1e-12)
        sl = abs(s - sr) / max(0.025 * abs(sr), 1e-12)
        qp = 100 * abs(q - qr) / abs(qr)
        worst.append((max(dl, sl), key, d, dr, s, sr, qp, q, qr, fields.get("runs"), fields.get("inside"),
                      fields.get("points"), r.get("points")))
    worst.sort(key=lambda row: -row[0])
    print(f"== {name}: {len(worst)} points against ref")
    for row in worst[:8]:
        if row[2] == "missing":
            print("  ", row)
            continue
        ratio, key, d, dr, s, sr, qp, q, qr, runs, inside, points, ref_points = row
        print(f"  {key} miss/limit {ratio:.3f}  delay {d*1e12:.3f} ref {dr*1e12:.3f} ps ({100*(d-dr)/abs(dr):+.3f}%)"
              f"  slew {s*1e12:.3f} ref {sr*1e12:.3f} ps ({100*(s-sr)/sr:+.3f}%)  charge {qp:.3f}%"
              f"  runs={runs} inside={inside} points={points}/{ref_points}")
    charge = sorted((row[6], row[1], row[7], row[8]) for row in worst if row[2] != "missing")
    if charge:
        qp, key, q, qr = charge[-1]
        print(f"  worst charge {key}: {q:.4e} against {qr:.4e} ({qp:.3f}%)")
    dels = sorted(100 * abs(row[2] - row[3]) / abs(row[3]) for row in worst if row[2] != "missing")
    ratios = sorted(row[0] for row in worst)
    if ratios:
        print(f"  max miss/limit {ratios[-1]:.3f}, median {ratios[len(ratios)//2]:.4f}, max |delay err| {dels[-1]:.3f}%")
