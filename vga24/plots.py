"""Datasheet plot: gain against trim code for the three process parts, from data/trim_table.csv."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vga24 import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(output=ROOT / "doc/trim_table.png"):
    table = trim.load_table(ROOT / "data/trim_table.csv")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    codes = list(range(16))
    for part in ("ss", "tt", "ff"):
        axis.plot(codes, [table.gain[(part, 27)][code] for code in codes], marker="o", markersize=3, label=f"{part} pin gain")
        axis.plot(codes, [table.s21[part][code] for code in codes], linestyle="--", label=f"{part} tester S21")
    axis.axhspan(12, 16, color="0.9", zorder=0)
    axis.set_xlabel("trim code")
    axis.set_ylabel("dB at 24 GHz")
    axis.set_title("Maximum gain against trim code, 27 C, 1.2 V (extracted core)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
