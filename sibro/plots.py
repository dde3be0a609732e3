# ---------------------------------------------------------------------------
# plots.py  datasheet figures from bench raw files
#
# python3 -m sibro.plots system RAW PNG [TITLE] writes doc/system_typ.png from
# the system bench's system.raw
# ---------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sibro.bands import group_difference
from sibro.rawfile import read_raw


def system(raw_path, png_path, title=None):
    """Tank, div_clk and edge_lsb of a whole-circuit run, titled with the run."""
    raw = read_raw(raw_path)
    t = raw.scale * 1e9
    tank = group_difference(raw, "low", "xdut.") * 1e3

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    axes[0].plot(t, tank, linewidth=0.4)
    axes[0].set_ylabel("tank (mV)")
    axes[1].plot(t, raw["v(rst_n)"], label="rst_n")
    axes[1].plot(t, raw["v(div_clk)"], label="div_clk")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].plot(t, raw["v(edge0)"], label="edge_lsb[0]")
    axes[2].plot(t, raw["v(edge1)"], label="edge_lsb[1]")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (ns)")
    axes[2].legend(loc="upper left", fontsize=8)
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    {"system": system}[sys.argv[1]](*sys.argv[2:])
