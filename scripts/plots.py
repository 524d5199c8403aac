# ----------------------------------------------------------------------------
# plots.py  Datasheet curves from loop and shifter runs
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import phase, raw, shifter  # noqa: E402

CARRIER_HZ = 0.9e9
QUADRATURE_DEG = -90.0


def loop_figure(run, output):
    plot = raw.read(os.path.join(run, "loop.raw"))[0]
    time = plot["time"]
    ends, track = phase.track(time, raw.trace(plot, "fb"), raw.trace(plot, "ref_p"),
                              CARRIER_HZ, 0.1e-6, time[-1], cycles=9)
    residual = phase.wrap(track - QUADRATURE_DEG)
    control = np.interp(ends, time, raw.trace(plot, "xw.ctrl"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.plot(ends * 1e6, residual, lw=0.8)
    top.set_ylim(-10, 10)
    top.set_ylabel("residual phase (deg)")
    top.grid(alpha=0.3)
    bottom.plot(ends * 1e6, control, lw=0.8, color="tab:red")
    bottom.set_ylabel("CTRL bus (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Calibration and revisits, OTA and storage array extracted, typical corner")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def shifter_figure(run, output):
    points = []
    for name in ("shifter_up.raw", "shifter_down.raw"):
        found, _ = shifter.sweep(raw.read(os.path.join(run, name))[-1])
        points.extend(found)
    control, relative, amplitude = shifter.merged(points)
    centre = np.interp(0.525, control, relative)
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.plot(control, relative - centre, marker="o", ms=3)
    axis.set_xlabel("CTRL (V)")
    axis.set_ylabel("phase from centre (deg)")
    axis.grid(alpha=0.3)
    other = axis.twinx()
    other.plot(control, 20 * np.log10(amplitude / np.max(amplitude)), color="tab:green", ls="--")
    other.set_ylabel("amplitude (dB)")
    figure.suptitle("Phase shifter and CML buffer, schematic, typical corner")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", help="run folder holding loop.raw")
    parser.add_argument("--shifter", help="run folder holding shifter_up.raw and shifter_down.raw")
    parser.add_argument("--out", default="doc/img")
    arguments = parser.parse_args()
    if arguments.loop:
        loop_figure(arguments.loop, os.path.join(arguments.out, "loop_tt.png"))
    if arguments.shifter:
        shifter_figure(arguments.shifter, os.path.join(arguments.out, "shifter_tt.png"))


if __name__ == "__main__":
    main()
