#!/usr/bin/env python3
"""Write a DC-grid bench's .nodeset include from its own operating points.

    python3 bench/gen_nodeset.py RUN_SP BENCH [--both-speeds]

RUN_SP is a deck that signoff wrote for BENCH (build/signoff/
correlator.sim.BENCH/spec/BENCH/CORNER/run.sp, with cells.spice beside it and
signoff's .spiceinit in ../../../spice/).  The script solves that deck's
operating point (the grid centre) at the five corners of
signoff/correlator.limits.toml and writes bench/nodeset/BENCH.inc: each node's
tt value at 1.8 V, and the mean of the cold and hot corners at 1.62 V (ss) and
1.98 V (ff), since vdd is all a deck can tell the corners apart by.  With
--both-speeds (offset, which runs both speeds from one set of nodesets) it
leaves out the nodes that change with the speed input: a wrong logic level as
the starting guess costs the second sweep its Newton start.  The benches that
keep one speed need those logic nodes in the guess most of all.

Why the DC grids need it (doc/failures.md): without a .nodeset the first point
of every row of a `dc vas ... vbs ...` sweep fails plain Newton from the
junction guess and is reached by gmin stepping, and from then on no point of
that row converges by Newton from its neighbour: every one of the 169 points
repeats the whole fallback (about 270 Newton iterations instead of about 9).
With the nodeset the first point of each row converges by Newton and the rest
of the row follows.  A nodeset only steers the first iterations of a row's
first point: the solution is the same to within the tolerances, a guess that
is off (another corner, a mismatch sample) only costs iterations, and a node
that a redesign removes is ignored by ngspice with a warning.  Rerun this
script after a change to a cell's netlist to keep the grids fast.
"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

# the corners of signoff/correlator.limits.toml: process, vdd, temp, res/cap files
CORNERS = [("tt", 1.8, 27, "nom", "nom", "typical", "typical"),
           ("ss", 1.62, -40, "high", "high", "high", "high"),
           ("ss", 1.62, 105, "high", "high", "high", "high"),
           ("ff", 1.98, -40, "low", "low", "low", "low"),
           ("ff", 1.98, 105, "low", "low", "low", "low")]
FIT_V = 0.25  # largest miss of a guess at any corner for a node to be kept (worst kept: 0.13)
SPEED_V = 0.05  # a node that moves more than this with the speed input is left out


def at_corner(deck, process, vdd, temp, res, cap, rescap_r, rescap_c):
    subs = [(r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice"),
            (r"parameters_res_\w+\.spice", f"parameters_res_{res}.spice"),
            (r"parameters_cap_\w+\.spice", f"parameters_cap_{cap}.spice"),
            (r"corners/\w+\.spice", f"corners/{process}.spice"),
            (r"corners/\w+/specialized_cells", f"corners/{process}/specialized_cells"),
            (r"rescap/res_\w+?__cap_[a-z]+", f"rescap/res_{rescap_r}__cap_{rescap_c}"),
            (r"^\.temp \S+", f".temp {temp}"),
            (r"^\.param vdd=\S+", f".param vdd={vdd}")]
    for pattern, new in subs:
        deck = re.sub(pattern, new, deck, flags=re.M)
    return deck


def operating_point(folder, deck):
    start, stop = deck.index(".control"), deck.index(".endc") + len(".endc")
    deck = deck[:start] + ".control\nop\nprint all\n.endc" + deck[stop:]
    with tempfile.TemporaryDirectory(prefix="nodeset_") as work:
        # signoff's .spiceinit (ngbehavior=hsa, one thread) sits in the run's spice/ folder
        for name, source in ((".spiceinit", os.path.join(folder, "../../../spice/.spiceinit")),
                             ("cells.spice", os.path.join(folder, "cells.spice"))):
            shutil.copy(source, os.path.join(work, name))
        with open(os.path.join(work, "op.sp"), "w") as f:
            f.write(deck)
        out = subprocess.run(["ngspice", "-b", "op.sp"], capture_output=True, text=True,
                             cwd=work, check=True).stdout
    values = {}
    for line in out.splitlines():
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m and "(" not in m.group(1) and "#" not in m.group(1) \
                and not m.group(1).startswith("m."):
            values[m.group(1)] = float(m.group(2))
    return values


def main():
    run_sp, bench = sys.argv[1], sys.argv[2]
    both_speeds = "--both-speeds" in sys.argv[3:]
    folder = os.path.dirname(os.path.abspath(run_sp))
    deck = open(run_sp).read()
    # the deck's own nodesets (an older include) only speed these solves up
    ops = [operating_point(folder, at_corner(deck, *corner)) for corner in CORNERS]
    slow = operating_point(folder, at_corner(deck.replace("vfastn fastn 0 0", "vfastn fastn 0 {vdd}"),
                                             *CORNERS[0]))
    # tt is the only corner at 1.8 V, ss and ff are at 1.62 and 1.98 V: the guess is
    # tt's own value there, and the mean of the cold and hot corners elsewhere
    kept, speed, off = [], [], []
    for node in sorted(set.intersection(*(set(op) for op in ops))):
        if both_speeds and abs(slow.get(node, ops[0][node]) - ops[0][node]) > SPEED_V:
            speed.append(node)
            continue
        tt, ss, ff = ops[0][node], (ops[1][node] + ops[2][node]) / 2, (ops[3][node] + ops[4][node]) / 2
        miss = max(abs(ops[1][node] - ops[2][node]), abs(ops[3][node] - ops[4][node])) / 2
        (kept if miss <= FIT_V else off).append((node, tt, ss, ff))
    lines = [f"* {bench}: starting guess for the DC grid, written by bench/gen_nodeset.py from the",
             "* grid centre: tt's value at 1.8 V, the mean of cold and hot at 1.62 (ss) and 1.98 V (ff)",
             "* left out, set by the speed input: " + (" ".join(speed) or "none"),
             f"* left out, cold and hot more than {2 * FIT_V * 1e3:.0f} mV apart: "
             + (" ".join(node for node, *_ in off) or "none")]
    lines += [f".nodeset v({node})={{vdd<1.71 ? {ss:.4f} : vdd<1.89 ? {tt:.4f} : {ff:.4f}}}"
              for node, tt, ss, ff in kept]
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nodeset", bench + ".inc")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(f"{out}: {len(kept)} nodes; left out {len(speed)} set by speed, {len(off)} too far apart cold and hot")


if __name__ == "__main__":
    main()
