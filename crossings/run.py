#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md.

    python3 crossings/run.py          (make crossings; outside CI, run once)
    python3 crossings/run.py --table-only   (the table from the folders already run)

The crossings are the corners of crossings/crossings.toml other than tt.
Each bench runs through `signoff sim` at each crossing in its own folder under
build/crossings/, four at a time; the figures it prints are judged here
against the limits typed in LIMITS, which are the rows of
signoff/correlator.limits.toml and signoff/correlator.toml for those figures.
A bench that prints no figure line, or a figure that is missing, is written
as a failure, never left out.  The table is generated: doc/crossings.md says
so in its first line.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "crossings/crossings.toml"
CROSSINGS = [("ss_cold_hv", "ss, -40 C, 1.98 V, res and cap high"),
             ("ff_hot_lv", "ff, 105 C, 1.62 V, res and cap low"),
             ("ss_hot_rclow", "ss, 105 C, 1.62 V, res and cap low"),
             ("ff_cold_rchigh", "ff, -40 C, 1.98 V, res and cap high")]
# block, bench, figure, limit as (min, max); None where no row applies there
LIMITS = [
    ("summer", "summer_pm", "pm_deg", (55, None)),
    ("multiplier", "ia_loop", "gain", (None, 1)),
    ("output mirror and ratio input", "reg_pm", "pm_deg", (55, None)),
    ("output mirror", "reg_pm", "outmirror_pm_deg", (55, None)),
    ("ratio input", "reg_pm", "ratio_pm_deg", (55, None)),
    ("integrator", "ota_pm", "pm_deg", (55, None)),
    ("whole circuit", "bandwidth", "f3db_mhz", (2, None)),
    ("whole circuit", "bandwidth", "peak_db", (None, 3)),
    ("whole circuit", "bandwidth", "neg_f3db_mhz", (2, None)),
    ("whole circuit", "bandwidth", "neg_peak_db", (None, 3)),
    ("every block", "headroom", "min_margin_mv", (50, None)),
    ("bias", "headroom", "bias_margin_mv", (50, None)),
    ("summer", "headroom", "summer_margin_mv", (50, None)),
    ("multiplier", "headroom", "mult_margin_mv", (50, None)),
    ("multiplier bias", "headroom", "multbias_margin_mv", (50, None)),
    ("output mirror", "headroom", "outmirror_margin_mv", (50, None)),
    ("ratio", "headroom", "ratio_margin_mv", (50, None)),
    ("integrator", "headroom", "integ_margin_mv", (50, None)),
    ("ratio", "speed_step", "step_mv", (None, 2)),
    ("whole circuit", "supply", "idd_ua", (None, None)),
]
BENCHES = sorted({b for _, b, _, _ in LIMITS})


def run(bench, corner):
    out = "build/crossings/%s_%s" % (bench, corner)
    r = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^%s %s: (.*)$" % (bench, corner), line)
        if m:
            for item in m.group(1).split(", "):
                k, _, v = item.partition("=")
                # ranges print as lo..hi: the worst end is chosen per limit below;
                # a line that is no figure (a time-out's message) leaves it missing
                try:
                    figs[k.strip()] = [float(x) for x in v.split("(")[0].split("..")]
                except ValueError:
                    pass
    return bench, corner, figs, r.returncode


def read_back(bench, corner):
    """the figures a finished run left in its folder (for --table-only)"""
    folder = "build/crossings/%s_%s/spec/%s/%s" % (bench, corner, bench, corner)
    figs = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            for line in open(path, errors="replace"):
                m = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
                if m:
                    try:
                        figs.setdefault(m.group(1), []).append(float(m.group(2)))
                    except ValueError:
                        pass
    return bench, corner, figs, 0


def judge(vals, lim):
    lo, hi = lim
    if vals is None:
        return None, "no figure (not finished or failed)"
    if lo is not None:
        v = min(vals)
        return v, ("met" if v >= lo else "MISSED")
    if hi is not None:
        v = max(vals)
        return v, ("met" if v <= hi else "MISSED")
    return max(vals), "printed"


def main():
    jobs = [(b, c) for b in BENCHES for c, _ in CROSSINGS]
    if "--table-only" in sys.argv[1:]:
        # the table from the runs that have finished; a missing figure is a failure
        res = {(b, c): (f, rc) for b, c, f, rc in (read_back(*j) for j in jobs)}
    else:
        with ThreadPoolExecutor(4) as ex:
            res = {(b, c): (f, rc) for b, c, f, rc in ex.map(lambda j: run(*j), jobs)}
    rows, bad = [], 0
    for block, bench, fig, lim in LIMITS:
        for c, _ in CROSSINGS:
            figs, rc = res[(bench, c)]
            v, st = judge(figs.get(fig), lim)
            bad += st.startswith(("no figure", "MISSED"))
            limtxt = " and ".join(x for x in [("at least %g" % lim[0]) if lim[0] is not None else "",
                                             ("at most %g" % lim[1]) if lim[1] is not None else ""] if x) or "no row here"
            rows.append("| %s | %s | %s | %s.%s | %s | %s | %s |" % (
                block, bench, c, bench, fig, "" if v is None else "%.4g" % v, limtxt, st))
    with open("doc/crossings.md", "w") as f:
        f.write("<!-- generated by crossings/run.py (make crossings); do not edit -->\n")
        f.write("# Crossings\n\nEach block's shortest bench at the crossings of the specification's ranges "
                "that the five sign-off corners leave out, run once outside CI by `make crossings` "
                "(signoff sim of crossings/crossings.toml, schematic netlists of all six blocks, no "
                "mismatch). Where a figure prints as a range over a bench's cases, the worst end is shown.\n\n")
        if "--table-only" in sys.argv[1:]:
            f.write("This table was written from the runs that had finished (--table-only); "
                    "a row without a figure did not finish or failed, and is open.\n\n")
        for c, what in CROSSINGS:
            f.write("- %s: %s\n" % (c, what))
        f.write("\n| Block | Bench | Crossing | Figure | Value | Limit | Status |\n|---|---|---|---|---|---|---|\n")
        f.write("\n".join(rows) + "\n")
    print("doc/crossings.md: %d rows, %d missed or failed" % (len(rows), bad))
    return 0


if __name__ == "__main__":
    sys.exit(main())
