#!/usr/bin/env python3
"""Compares two libraries of one cell against fine fixed-step ngspice runs.

Takes the points where the two libraries differ most, on the breakpoints
both hold, of the conditional arcs (and of a single-input cell's arc), and
simulates each with a 0.4 ps step throughout. Prints both errors per point.

usage: fine_check.py OLD.lib NEW.lib CELL OUTPUT_PIN COUNT
"""
import bisect
import os
import re
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE_DIR = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice")
NETLIST = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def ports(cell):
    with open(NETLIST) as handle:
        for line in handle:
            if line.startswith(".subckt " + cell + " "):
                return line.split()[2:]
    sys.exit(f"fine_check: no subcircuit {cell}")


def simulate(cell, out, pin, levels, in_rise, out_rise, slew, load, step, stop):
    ramp = slew / 0.6
    low, high = (0, 1.2) if in_rise else (1.2, 0)
    sources = "".join(f"v{name} {name} 0 {1.2 * level}\n" for name, level in levels.items())
    sources += f"vsw {pin} 0 pulse({low} {high} 1e-11 {ramp} {ramp} 1 2)\n"
    first, second = (0.24, 0.96) if out_rise else (0.96, 0.24)
    in_dir, out_dir = ("rise" if in_rise else "fall"), ("rise" if out_rise else "fall")
    deck = f"""fine check {cell}
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.option num_threads=1
.temp 25
vdd VDD 0 1.2
vss VSS 0 0
{sources}cload {out} 0 {load}
xdut {' '.join(ports(cell))} {cell}
.control
tran {step} {stop} 0 {step}
meas tran dly trig v({pin}) val=0.6 {in_dir}=1 targ v({out}) val=0.6 {out_dir}=1
meas tran ts1 when v({out})={first} {out_dir}=1
meas tran ts2 when v({out})={second} {out_dir}=1
let sl = ts2 - ts1
echo "R $&dly $&sl"
quit
.endc
.end
"""
    with tempfile.NamedTemporaryFile("w", suffix=".cir", delete=False) as handle:
        handle.write(deck)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    text = subprocess.run(["ngspice", "-b", handle.name], cwd=NGSPICE_DIR, capture_output=True, text=True,
                          env=env).stdout
    os.unlink(handle.name)
    found = [line.split() for line in text.splitlines() if line.startswith("R ")]
    if not found or len(found[0]) < 3:
        raise RuntimeError(f"{cell} {pin}: ngspice measured nothing")
    return float(found[0][1]), float(found[0][2])


def arcs(path, cell):
    text = open(path).read()
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 10)
    text = text[start:end if end > 0 else None]
    tables = {}
    for body in text.split("timing () {")[1:]:
        body = body.split("internal_power")[0]
        related = re.search(r'related_pin : "?(\w+)"?', body).group(1)
        sense = re.search(r'timing_sense : "?(\w+)"?', body).group(1)
        when = re.search(r'\bwhen : "([^"]*)"', body)
        when = when.group(1) if when else ""
        for match in re.finditer(r'(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{\s*'
                                 r'index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', body, re.S):
            values = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(4))]
            tables[(related, when, match.group(1))] = ([float(x) for x in match.group(2).split(",")],
                                                        [float(x) for x in match.group(3).split(",")], values, sense)
    return tables


def main():
    old_path, new_path, cell, out, count = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], int(sys.argv[5])
    old, new = arcs(old_path, cell), arcs(new_path, cell)
    single = len([name for name in ports(cell) if name not in (out, "VDD", "VSS")]) == 1
    candidates = []
    for key, (slews, loads, values, sense) in old.items():
        related, when, kind = key
        if key not in new or "|" in when or (when == "" and not single):
            continue
        new_slews, new_loads, new_values, _ = new[key]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if slew in new_slews and load in new_loads:
                    other = new_values[new_slews.index(slew)][new_loads.index(load)]
                    candidates.append((abs(other / values[i][j] - 1), key, slew, load, values[i][j], other, sense))
    candidates.sort(reverse=True)
    for _, (related, when, kind), slew, load, old_value, new_value, sense in candidates[:count]:
        levels = {term.lstrip("!"): 0 if term.startswith("!") else 1 for term in when.split("&") if when}
        out_rise = kind in ("cell_rise", "rise_transition")
        in_rise = out_rise if sense == "positive_unate" else not out_rise
        stop = 12e-9 if load > 0.05 or slew > 1 else 3e-9
        delay, transition = simulate(cell, out, related, levels, in_rise, out_rise, slew * 1e-9, load * 1e-12,
                                     0.4e-12, stop)
        reference = (delay if kind.startswith("cell") else transition) * 1e9
        print(f"{cell} {related} {when or '-'} {kind} slew {slew} load {load}: old {old_value:.6g} "
              f"new {new_value:.6g} fine {reference:.6g}  old {100 * (old_value / reference - 1):+.2f}% "
              f"new {100 * (new_value / reference - 1):+.2f}%")


if __name__ == "__main__":
    main()
