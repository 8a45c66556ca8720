#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_converter.py: datasheet plot of a whole-converter run
# ------------------------------------------------------------------------------
"""Usage: plot_converter.py CONVERTER.dat OUT.png TITLE"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import read_table  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    wave = read_table(argv[1], ["time", "v(xcore.int)", "v(xcore.hold)", "v(xcore.ramp)", "v(sample)"])
    time = wave["time"] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, wave["v(xcore.int)"], lw=0.4, label="INT")
    axes[0].plot(time, wave["v(xcore.hold)"], lw=1.0, label="HOLD")
    axes[0].plot(time, wave["v(xcore.ramp)"], lw=0.8, label="RAMP")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(argv[3], fontsize=9)
    axes[1].plot(time, wave["v(sample)"], lw=0.8, color="k")
    axes[1].set_ylabel("SAMPLE (V)")
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(argv[2], dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
