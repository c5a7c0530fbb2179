#!/usr/bin/env python3
"""Write a DC-grid bench's .nodeset include from its own operating points.

    python3 bench/gen_nodeset.py RUN_SP BENCH [--both-speeds]

RUN_SP is a deck that signoff wrote for BENCH (build/signoff/
correlator.sim.BENCH/spec/BENCH/CORNER/run.sp, with cells.spice beside it and
signoff's .spiceinit in ../../../spice/).  The script drops the deck's own
.nodeset lines and its mismatch, solves its operating point at the grid's first point (where the sweep starts)
at the five corners of signoff/correlator.limits.toml and writes
bench/nodeset/BENCH.inc: each node's tt value at 1.8 V, and the mean of the
cold and hot corners at 1.62 V (ss) and 1.98 V (ff), since vdd is all a deck
can tell the corners apart by.  With --both-speeds (offset, which runs both
speeds from one set of nodesets) it leaves out the nodes that change with the
speed input: a wrong logic level as the starting guess costs the second sweep
its Newton start.  The benches that keep one speed need those logic nodes in
the guess most of all.

Why the DC grids need it (doc/failures.md, "DC grids: every point by gmin
stepping"): without a guess the first point of every row of a
`dc vas ... vbs ...` sweep fails plain Newton from the junction guess, because
the summer's loops (folds, second stage, common-mode loop) start far from
their solution together with the loops outside it; ngspice then reaches the
point by gmin stepping, and after such a fallback no point of the row
converges by Newton from its neighbour, so all 169 points repeat the fallback.
A guess for the summer's inner nodes and the top-level nets is what lets the
first point converge; a guess for every node outside the core is not enough.
A nodeset only steers a row's first point: the solution is the same to within
the tolerances, and a guess that is off (another corner, a mismatch sample)
only costs iterations.

The guess holds the top-level nets and the nets of the core's blocks only, not
the bias, ratio and integrator insides (about 80 nodes, not 780): ngspice
clears the matrix row of every nodeset node in each of a row's first
iterations by a search over all 5700 unknowns, and with 780 nodesets that
search cost 0.4 s an iteration, more than the gmin stepping it saved.

A top-level net exists in both netlists and gets its vdd-selected value as a
{...} expression.  The core is written twice: as xcore.xsum.f1 for the
schematic, and as xcore.xsum_f1 for the extracted core, whose netlist is flat
with the schematic's net names (x1/n becomes x1_n); each run finds one of the
two and warns about the other.  ngspice-45 ignores a plain .nodeset on a node
that is not in the circuit with a warning, but rejects a {...}-valued one as a
syntax error, which voids a signoff run, and an .if on vdd around plain
nodesets breaks the kit's model parameters.  So a core net gets tt's value as
a plain number, and only if every corner lies within CORE_V of it; the nets
that follow vdd (the folds, the mirror gates) are left out, and the summer's
outputs, pairs and common-mode loop are enough at ss_cold as at tt.  Nodes
inside a device of the core (a resistor's body node) have no name in the
extracted netlist and are left out too.

Rerun this script after a change to a cell's netlist to keep the grids fast.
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
FIT_V = 0.25  # largest miss of a guess at any corner for a node to be kept
SPEED_V = 0.05  # a node that moves more than this with the speed input is left out
CORE = "xcore"  # the benches' instance of pcc_core, the block that is extracted flat
CORE_V = 0.2  # a core node's plain guess is tt's value: kept if no corner is further off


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


def first_point(deck):
    """alter lines that set the sweep's sources to the grid's first point"""
    m = re.search(r"^dc (\S+) (\S+) \S+ \S+ (\S+) (\S+) ", deck, flags=re.M)
    if not m:
        raise SystemExit("no two-source dc sweep in the deck")
    return f"alter {m.group(1)} dc = {m.group(2)}\nalter {m.group(3)} dc = {m.group(4)}\n"


def operating_point(folder, deck):
    start, stop = deck.index(".control"), deck.index(".endc") + len(".endc")
    deck = deck[:start] + ".control\n" + first_point(deck) + "op\nprint all\n.endc" + deck[stop:]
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
    if not values:
        raise SystemExit("no operating point in ngspice's output")
    return values


def steered(node):
    """A top-level net, or a net of a block inside the core (not a device's own node)."""
    parts = node.split(".")
    return len(parts) == 1 or (parts[0] == CORE and len(parts) == 3)


def names(node):
    """The node's name in the schematic, and in the extracted core where it has one."""
    parts = node.split(".")
    if parts[0] == CORE and len(parts) == 3:
        return [node, f"{CORE}.{parts[1]}_{parts[2]}"]
    return [node]


def main():
    run_sp, bench = sys.argv[1], sys.argv[2]
    both_speeds = "--both-speeds" in sys.argv[3:]
    folder = os.path.dirname(os.path.abspath(run_sp))
    deck = open(run_sp).read()
    # an older include's guesses (possibly for nodes that are gone) and the
    # mismatch of a sample deck are no part of the nominal operating point
    deck = re.sub(r"^\.nodeset .*\n", "", deck, flags=re.M)
    deck = re.sub(r"^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=0", deck, flags=re.M)
    ops = [operating_point(folder, at_corner(deck, *corner)) for corner in CORNERS]
    slow = operating_point(folder, at_corner(deck.replace("vfastn fastn 0 0", "vfastn fastn 0 {vdd}"),
                                             *CORNERS[0])) if both_speeds else {}
    # tt is the only corner at 1.8 V, ss and ff are at 1.62 and 1.98 V: the guess is
    # tt's own value there, and the mean of the cold and hot corners elsewhere
    kept, speed, off, follow = [], [], [], []
    for node in sorted(set.intersection(*(set(op) for op in ops))):
        if not steered(node):
            continue
        if both_speeds and abs(slow.get(node, ops[0][node]) - ops[0][node]) > SPEED_V:
            speed.append(node)
            continue
        tt, ss, ff = ops[0][node], (ops[1][node] + ops[2][node]) / 2, (ops[3][node] + ops[4][node]) / 2
        miss = max(abs(ops[1][node] - ops[2][node]), abs(ops[3][node] - ops[4][node])) / 2
        (kept if miss <= FIT_V else off).append((node, tt, ss, ff))
    command = " ".join(["python3", "bench/gen_nodeset.py",
                        os.path.relpath(os.path.abspath(run_sp), os.path.dirname(os.path.dirname(
                            os.path.abspath(__file__)))), bench] + (["--both-speeds"] if both_speeds else []))
    lines = [f"* Generated by bench/gen_nodeset.py, do not edit: {command}",
             f"* {bench}: starting guess for the DC grid, from its first point: tt's value at",
             "* 1.8 V, the mean of cold and hot at 1.62 (ss) and 1.98 V (ff); each core node",
             f"* under its schematic name and its extracted name ({CORE}.xsum.f1 and {CORE}.xsum_f1)",
             "* left out, set by the speed input: " + (" ".join(speed) or "none"),
             f"* left out, cold and hot more than {2 * FIT_V * 1e3:.0f} mV apart: "
             + (" ".join(node for node, *_ in off) or "none")]
    for node, tt, ss, ff in kept:
        if len(names(node)) == 1:
            lines.append(f".nodeset v({node})={{vdd<1.71 ? {ss:.4f} : vdd<1.89 ? {tt:.4f} : {ff:.4f}}}")
        elif max(abs(op[node] - tt) for op in ops) <= CORE_V:
            lines += [f".nodeset v({name})={tt:.4f}" for name in names(node)]
        else:
            follow.append(node)
    lines.insert(6, f"* left out, core nodes that move more than {CORE_V * 1e3:.0f} mV over the corners: "
                 + (" ".join(follow) or "none"))
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "nodeset", bench + ".inc")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    flat = sum(len(names(node)) - 1 for node, *_ in kept)
    print(f"{out}: {len(kept)} nodes ({flat} of them also under the extracted core's name); "
          f"left out {len(speed)} set by speed, {len(off)} too far apart cold and hot")


if __name__ == "__main__":
    main()
