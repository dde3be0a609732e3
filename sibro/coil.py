# ---------------------------------------------------------------------------
# coil.py  element values of the lumped multimode coil
# ---------------------------------------------------------------------------

import math
import sys

from scipy.optimize import fsolve

# band centre and tank capacitance per port at that centre, from the
# extracted core with the coarse line near mid-range
MODES = {
    "even": (18.50e9,  235.9e-15),
    "exp":  (23.90e9,  237.5e-15),
    "odd":  (34.75e9,  242.9e-15),
}
Q_TARGET = 12.0
K_HALVES = 0.2


def mode_inductance(mode):
    frequency, capacitance = MODES[mode]
    return 1 / ((2 * math.pi * frequency) ** 2 * capacitance)


def mode_admittance(values, mode, frequency):
    half, k_cross, centre, r_half, r_centre, r_shunt = values
    omega = 2 * math.pi * frequency
    if mode == "even":
        series = r_half + 1j * omega * (half * (1 + K_HALVES) + 2 * half * k_cross)
    elif mode == "odd":
        series = r_half + 1j * omega * (half * (1 + K_HALVES) - 2 * half * k_cross)
    else:
        series = r_half + r_centre + 1j * omega * (half * (1 - K_HALVES) + centre)
    return 1 / series + 1 / r_shunt


def mode_figures(admittance, frequency):
    """Parallel-equivalent inductance and Q of a mode admittance."""
    omega = 2 * math.pi * frequency
    inductance = -1 / (omega * admittance.imag)
    quality = -admittance.imag / admittance.real
    return inductance, quality


def solve():
    def residuals(scaled):
        values = _unscale(scaled)
        out = []
        for mode, (frequency, _) in MODES.items():
            inductance, quality = mode_figures(
                mode_admittance(values, mode, frequency), frequency)
            out += [inductance / mode_inductance(mode) - 1, quality / Q_TARGET - 1]
        return out

    scaled, _, status, message = fsolve(
        residuals, [158, 0.335, 50, 1.0, 0.1, 6.3], full_output=True)
    if status != 1:
        raise RuntimeError(f"coil fit did not converge: {message}")
    return _unscale(scaled)


def _unscale(scaled):
    return [scaled[0] * 1e-12, scaled[1], scaled[2] * 1e-12,
            scaled[3], scaled[4], scaled[5] * 100]


# ---------------------------------------------------------------------------
# SPICE model
# ---------------------------------------------------------------------------

DECK = """\
* ---------------------------------------------------------------------------
* sibro_coil.spice  lumped three-winding multimode coil model
* ---------------------------------------------------------------------------
*
* Outer winding p1-p4 and inner winding p2-p3 are split at their centre taps
* (co, ci), and the centre winding joins co to ci through the supply point ct.
* Each winding is {winding:.0f} pH differential with an outer-inner coupling of {coupling:.3f},
* which is above the 0.51 of the tri-band reference's coils and is a property
* of this model. Written by `python3 -m sibro.coil spice/sibro_coil.spice`,
* which solves the mode inductances from each band's tank capacitance and a
* Q of 12 at each band centre; coil_ac checks them.

.subckt sibro_coil p1 p2 p3 p4 ct

* half windings
lo1   p1   no1   {half:7.3f}p
lo4   co   no4   {half:7.3f}p
li2   p2   ni2   {half:7.3f}p
li3   ci   ni3   {half:7.3f}p
lc1   co   nc1   {centre:7.3f}p
lc2   ct   nc2   {centre:7.3f}p

* series loss
ro1   no1  co     {r_half:.4f}
ro4   no4  p4     {r_half:.4f}
ri2   ni2  ci     {r_half:.4f}
ri3   ni3  p3     {r_half:.4f}
rc1   nc1  ct     {r_centre:.4f}
rc2   nc2  ci     {r_centre:.4f}

* halves of one winding
kouter  lo1 lo4  {k_halves}
kinner  li2 li3  {k_halves}

* outer to inner, equal for every pair of halves
k12   lo1 li2  {k_cross:.6f}
k13   lo1 li3  {k_cross:.6f}
k42   lo4 li2  {k_cross:.6f}
k43   lo4 li3  {k_cross:.6f}

* shunt loss at each port
rp1   p1   ct   {r_shunt:.2f}
rp2   p2   ct   {r_shunt:.2f}
rp3   p3   ct   {r_shunt:.2f}
rp4   p4   ct   {r_shunt:.2f}

.ends sibro_coil
"""


def deck(values):
    half, k_cross, centre, r_half, r_centre, r_shunt = values
    winding = 2 * half * (1 + K_HALVES)
    return DECK.format(
        winding=winding * 1e12, coupling=4 * half * k_cross / winding,
        half=half * 1e12, centre=centre / 2 * 1e12, r_half=r_half,
        r_centre=r_centre / 2, k_halves=K_HALVES, k_cross=k_cross, r_shunt=r_shunt)


def main(argv):
    values = solve()
    half, k_cross, centre, r_half, r_centre, r_shunt = values
    for mode, (frequency, capacitance) in MODES.items():
        print(f"{mode:5s} {frequency * 1e-9:6.2f} GHz  Cp {capacitance * 1e15:6.1f} fF  "
              f"L {mode_inductance(mode) * 1e12:7.2f} pH")
    print(f"half winding      {half * 1e12:9.3f} pH")
    print(f"outer-inner k     {k_cross:9.6f}")
    print(f"centre half       {centre / 2 * 1e12:9.3f} pH")
    print(f"port shunt R      {r_shunt:9.2f} ohm")
    if len(argv) > 1:
        with open(argv[1], "w") as handle:
            handle.write(deck(values))
        print(f"wrote {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
