# ---------------------------------------------------------------------------
# plots.py  datasheet figures from bench raw files
#
# python3 -m sibro.plots system RAW PNG [TITLE] writes doc/system_typ.png from
# the system bench's system.raw, and python3 -m sibro.plots tuning MODEL_SPEC
# TUNE_SPEC PNG [TITLE] writes doc/tuning.png from the spec folders of the
# model bench's runs and the tune benches' runs
# ---------------------------------------------------------------------------

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from sibro.bands import BANDS, group_difference
from sibro.rawfile import read_raw
from sibro.results import printed_figure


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


CORNERS = ("typ", "slow", "slow_cold", "fast")


def printed(path, name):
    value = printed_figure(path, name)
    if value is None:
        raise SystemExit(f"plots: {path} prints no {name}")
    return value


def tuning(model_folder, tune_folder, png_path, title=None):
    """Model tuning curves at every corner, with the transistor tuning ends on them."""
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), dpi=100)
    for axis, band in zip(axes, BANDS):
        low, high = BANDS[band].window
        axis.axhspan(low, high, color="0.9")
        for index, corner in enumerate(CORNERS):
            colour = f"C{index}"
            with open(os.path.join(model_folder, "model", corner, "tuning_curves.csv")) as handle:
                points = [row for row in csv.DictReader(handle) if row["band"] == band]
            if not points:
                raise SystemExit(f"plots: no {band} band curve at {corner}")
            vtune = [float(row["vtune_v"]) for row in points]
            freq = [float(row["f_ghz"]) for row in points]
            axis.plot(vtune, freq, color=colour, label=corner)
            post = os.path.join(tune_folder, f"tune_{band}", corner, "post.log")
            ends = [printed(post, "f_vt_bottom_ghz"), printed(post, "f_vt_top_ghz")]
            axis.plot([vtune[0], vtune[-1]], ends, "o", color=colour, markersize=4)
        axis.set_title(f"{band} band", fontsize=9)
        axis.set_xlabel("vtune (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    if title:
        figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    {"system": system, "tuning": tuning}[sys.argv[1]](*sys.argv[2:])
