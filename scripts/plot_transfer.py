#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_transfer.py: transfer curve and INL from the model
# ------------------------------------------------------------------------------
"""Usage: plot_transfer.py MODEL.json OUT.png TITLE"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LINEARITY_LIMIT = 0.5


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as stream:
        curves = json.load(stream)["curves"]
    current = np.array(curves["current_a"]) * 1e9
    code = np.array(curves["code"])
    inl = np.array(curves["inl_pct_fs"])

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.6))
    axes[0].plot(current, code, marker=".", ms=3, lw=0.8)
    axes[0].set_xlabel("input current (nA)")
    axes[0].set_ylabel("code (LSB)")
    axes[0].grid(alpha=0.3)

    axes[1].plot(current, inl, marker=".", ms=3, lw=0.8)
    for limit in (-LINEARITY_LIMIT, LINEARITY_LIMIT):
        axes[1].axhline(limit, color="r", ls="--", lw=0.8)
    axes[1].set_ylim(-0.6, 0.6)
    axes[1].set_xlabel("input current (nA)")
    axes[1].set_ylabel("INL, best-fit line (% FS)")
    axes[1].grid(alpha=0.3)

    figure.suptitle(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
