# ---------------------------------------------------------------------------
# sensitivity.py  least divider-input amplitude that divides by 256
# ---------------------------------------------------------------------------

import datetime
import re
import subprocess
import sys

CORNERS = ("typ", "slow", "slow_cold", "fast")
AMPLITUDES_MV = (60, 80, 100, 120, 150)
RATIO = 256
FIGURE = re.compile(r"in_cycles_per_edge=([-0-9.eE+]+)")
AMPLITUDE = re.compile(r"amp=([0-9.eE+-]+)")


def sweep(corner):
    """Ratio at each amplitude of one corner, None where the chain gave no value."""
    amps = ",".join(f"{mv / 1000:g}" for mv in AMPLITUDES_MV)
    command = ["signoff", "sim", "signoff/sibro.toml", "div", "--corner", corner,
               "--samples", "0", "-j", "1", "--at", f"amp={amps}",
               "--out", f"build/signoff/div_sensitivity_{corner}"]
    run = subprocess.run(command, capture_output=True, text=True)
    ratios = {mv: None for mv in AMPLITUDES_MV}
    for line in run.stdout.splitlines():
        if not line.startswith("div "):
            continue
        amp = AMPLITUDE.search(line)
        if amp is None:
            continue
        mv = round(float(amp.group(1)) * 1000)
        figure = FIGURE.search(line)
        if mv in ratios and figure is not None:
            ratios[mv] = float(figure.group(1))
    return ratios, run.stdout


def least(ratios):
    """Least amplitude from which every larger one divides by exactly RATIO."""
    found = None
    for mv in sorted(ratios, reverse=True):
        if ratios[mv] != RATIO:
            break
        found = mv
    return found


def main():
    print("# python3 -m sibro.sensitivity (make div_sensitivity), "
          f"{datetime.date.today().isoformat()}")
    print("# bench div, 36 GHz, schematic netlists; ratio in input cycles per div_clk edge")
    print()
    print(f"{'corner':<10} " + " ".join(f"{mv:>7} mV" for mv in AMPLITUDES_MV) + "   least")
    for corner in CORNERS:
        ratios, _ = sweep(corner)
        cells = " ".join(f"{'-' if ratios[mv] is None else f'{ratios[mv]:.0f}':>10}"
                         for mv in AMPLITUDES_MV)
        best = least(ratios)
        print(f"{corner:<10} {cells}   {'none' if best is None else f'{best} mV'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
