#!/usr/bin/env python3
"""Checks merged side states against their leader between the probe points.

Groups the states of a probe session's PT lines as group_states does (the
greatest sum of probe delays leads, a state joins when its delay and slew
at every probe point and edge are within 2.5% or 1 ps), then compares every
member with its leader on a denser run of the same states: how far the
member is slower than the leader's values (which the merged arc carries),
as a share of the pruning limit, and how far its supply charge differs.

usage: merge_check.py PROBE_OUT[,RETRY_OUT...] DENSE_OUT FIRST_ARC LAST_ARC [PROBE_DECK]
  (with the probe deck, only states of one related pin and sense group)
"""
import re
import sys


def read(paths):
    rows = {}
    for line in (line for path in paths.split(",") for line in open(path)):
        if line.startswith("PT "):
            f = dict(item.split("=", 1) for item in line.split()[1:])
            def num(name):
                try:
                    return float(f[name])
                except ValueError:
                    return None
            first, second = num("first"), num("second")
            value = (num("delay"), second - first if first and second and first > 0 else None, num("charge"))
            if None not in value[:2]:
                rows[(int(f["arc"]), int(f["rise"]), int(f["slew"]), int(f["load"]))] = value
    return rows


probe, dense = read(sys.argv[1]), read(sys.argv[2])
arcs = range(int(sys.argv[3]), int(sys.argv[4]) + 1)
kind = {a: 0 for a in arcs}
if len(sys.argv) > 5:
    deck = open(sys.argv[5]).read()
    pins = re.search(r"compose arc_pin values (.*)", deck).group(1).split()
    senses = re.search(r"compose arc_positive values (.*)", deck).group(1).split()
    kind = {a: (pins[a], senses[a]) for a in arcs}
keys = sorted({key[1:] for key in probe}, key=lambda k: (-k[0], k[1], k[2]))


def limit(value):
    return max(0.025 * abs(value), 1e-12)


total = {a: sum(probe[(a,) + k][0] for k in keys) for a in arcs}
order = sorted(arcs, key=lambda a: -total[a])
taken, groups = set(), []
for leader in order:
    if leader in taken:
        continue
    members = [leader]
    taken.add(leader)
    for other in order:
        if other in taken or kind[other] != kind[leader]:
            continue
        if all(abs(probe[(leader,) + k][i] - probe[(other,) + k][i]) <= limit(probe[(other,) + k][i])
               for k in keys for i in (0, 1)):
            members.append(other)
            taken.add(other)
    groups.append(members)
print("groups (leader first):", groups)

for members in groups:
    leader = members[0]
    for member in members[1:]:
        worst = {0: (0, None), 1: (0, None)}
        charge = (0, None)
        for key in dense:
            if key[0] != member:
                continue
            lead = dense.get((leader,) + key[1:])
            mine = dense[key]
            if lead is None or None in lead[:2] or None in mine[:2]:
                continue
            for i in (0, 1):
                over = (mine[i] - lead[i]) / limit(mine[i])
                if over > worst[i][0]:
                    worst[i] = (over, key[1:], mine[i], lead[i])
            share = abs(mine[2] - lead[2]) / abs(lead[2])
            if share > charge[0]:
                charge = (share, key[1:], mine[2], lead[2])
        for i, name in ((0, "delay"), (1, "slew")):
            over, key, mine, lead = (worst[i] + (None, None, None))[:4]
            if key:
                print(f"state {member} under leader {leader}: {name} at (rise, slew, load) {key} is "
                      f"{mine*1e12:.2f} ps against the leader's {lead*1e12:.2f} ps, {over:.2f} of the limit over")
        if charge[1]:
            print(f"state {member} under leader {leader}: charge at {charge[1]} {charge[2]:.4e} against "
                  f"{charge[3]:.4e} C ({100*charge[0]:.1f}%)")
