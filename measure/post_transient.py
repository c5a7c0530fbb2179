"""Figures of the swing, startup and speed_step benches."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.slope import falling_edge  # noqa: E402
from measure.transient import settle_time, swing_margin, worst_step  # noqa: E402
from measure.waveform import read_table  # noqa: E402


def figures(bench, folder, vdd):
    if bench == "swing":
        table = read_table(os.path.join(folder, "swing.txt"), ["time", "v(vout)", "v(hold)"])
        edge = falling_edge(table["time"], table["v(hold)"], vdd)
        return {"margin_v": swing_margin(table["time"], table["v(vout)"], edge, vdd)}
    if bench == "startup":
        table = read_table(os.path.join(folder, "startup.txt"), ["time", "v(x)", "i(vio)"])
        settle = settle_time(table["time"], [table["v(x)"], table["i(vio)"]])
        return {"settle_us": settle * 1e6}
    if bench == "speed_step":
        table = read_table(os.path.join(folder, "speed_step.txt"), ["time", "v(vout)", "v(fast)"])
        step = worst_step(table["time"], table["v(vout)"], table["v(fast)"], vdd)
        return {"step_mv": abs(step) * 1e3, "signed_step_mv": step * 1e3}
    raise SystemExit(f"unknown bench {bench}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(sys.argv[1], folder, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
