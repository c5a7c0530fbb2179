"""Figures of the headroom bench: least vds - vdsat by block, sense devices apart."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.headroom import device_columns, margins, worst  # noqa: E402
from measure.waveform import WaveformError, read_table  # noqa: E402

# one wrdata file per block, written by bench/headroom.sp
BLOCKS = ["bias", "summer", "mult", "multbias", "outmirror", "ratio", "integ"]
# M1, M3, M5 sense i1 + i3 + i5 for the return mirror; their triode only moves X
SENSE = ("xmult.xm1", "xmult.xm3", "xmult.xm5")


def block_margins(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
    devices = device_columns(header)
    if not devices:
        raise WaveformError(f"{path}: no device columns")
    names = [name for params in devices.values() for name in params.values()]
    return margins(read_table(path, names), devices)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    signal, sense = {}, {}
    for block in BLOCKS:
        least = block_margins(os.path.join(folder, f"headroom_{block}.txt"))
        in_path = {device: margin for device, margin in least.items() if not device.endswith(SENSE)}
        signal.update(in_path)
        sense.update({device: margin for device, margin in least.items() if device not in in_path})
        print(f"{block}_margin_mv = {1e3 * worst(in_path)[1]:.4g}")
    print(f"sense_margin_mv = {1e3 * worst(sense)[1]:.4g}")
    x = read_table(os.path.join(folder, "headroom_mult.txt"), ["v(x)"])["v(x)"]
    print(f"x_span_mv = {1e3 * (x.max() - x.min()):.4g}")
    device, margin = worst(signal)
    print(f"least margin at {device}", file=sys.stderr)
    print(f"min_margin_mv = {1e3 * margin:.4g}")


if __name__ == "__main__":
    main()
