#!/usr/bin/env python3
"""Variants of a PECAN sweep deck for judging the marker step rule.

Takes the deck that pecan char wrote for a cell, keeps one arc of its grid
loop and drops the capacitance runs, and writes three decks: the rule as
built (new), a fixed step of min(ramp, slew estimate) / 20 over the whole
run without markers (old, the rule of main), and a fixed step ten times
finer (ref) at the listed transition and load indices, at the old step
elsewhere so that the chain of estimates runs on. Each PT line is followed
by an NP line with the run's time point count.

usage: step_variants.py DECK ARC OUTDIR [SLEW_INDICES LOAD_INDICES]
  (indices comma separated, default 0,1,6,9,12 and 0,1,4,9,14,18)
"""
import pathlib
import re
import sys

deck_path, arc, out_dir = sys.argv[1], int(sys.argv[2]), pathlib.Path(sys.argv[3])
slew_pick = [int(k) for k in (sys.argv[4] if len(sys.argv) > 4 else "0,1,6,9,12").split(",")]
load_pick = [int(k) for k in (sys.argv[5] if len(sys.argv) > 5 else "0,1,4,9,14,18").split(",")]
text = pathlib.Path(deck_path).read_text()

# one arc of the grid loop, no capacitance runs
head, grid = text.split("* every arc and output edge over the whole grid\n", 1)
grid, _ = grid.split("* arcs: related input, sense and side levels\n", 1)
grid = re.sub(r"let arc = 0\nwhile arc < \d+\n", f"let arc = {arc}\nwhile arc < {arc + 1}\n", grid, count=1)
grid = grid.rstrip("\n") + "\nquit\n.endc\n.end\n"
slews = len(re.search(r"compose slews values (.*)\n", text).group(1).split())
loads = len(re.search(r"compose loads values (.*)\n", text).group(1).split())
picks = "".join(f"compose pick_{name} values " + " ".join("1" if k in pick else "0" for k in range(size)) + "\n"
                for name, pick, size in (("slew", slew_pick, slews), ("load", load_pick, loads)))
base = head + picks + "* every arc and output edge over the whole grid\n" + grid

tran = re.compile(r"^(\s*)tran \$&tmax \$&tstop 0 \$&tmax\n", re.M)
count = re.compile(r'^(\s*)(echo "PT .*\n)', re.M)


def fixed(share):
    def replace(match):
        pad = match.group(1)
        lines = [
            "alter @vmark_ramp[pwl] = [ 0 0 1 0 ]",
            "alter @vmark_edge[pwl] = [ 0 0 1 0 ]",
            "let edge_begin = 0",
            "let edge_end = tstop * 2",
            "let tmax = fine",
            f"if pick_slew[si] * pick_load[li] = 1\n{pad}  let tmax = fine / {share}\n{pad}end",
            "tran $&tmax $&tstop 0 $&tmax",
        ]
        return "".join(pad + line + "\n" for line in lines)
    return replace


def with_count(deck):
    return count.sub(lambda m: m.group(1) + m.group(2) + m.group(1) + 'echo "NP points=$&last"\n', deck)


out_dir.mkdir(parents=True, exist_ok=True)
variants = {
    "new": base,
    "old": tran.sub(fixed(1), base),
    "ref": tran.sub(fixed(10), base),
}
for name, deck in variants.items():
    if name != "new" and deck == base:
        sys.exit("no tran line to replace")
    (out_dir / f"{name}.cir").write_text(with_count(deck))
