# ---------------------------------------------------------------------------
# coil.py  element values of the lumped multimode coil
# ---------------------------------------------------------------------------

import math

from scipy.optimize import fsolve

# mode targets: centre frequency, inductance between joined groups
MODES = {
    "even": (18.50e9, 296e-12),
    "exp":  (23.90e9, 177e-12),
    "odd":  (34.75e9,  84e-12),
}
Q_TARGET = 12.0
K_HALVES = 0.2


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
        for mode, (frequency, target) in MODES.items():
            inductance, quality = mode_figures(
                mode_admittance(values, mode, frequency), frequency)
            out += [inductance / target - 1, quality / Q_TARGET - 1]
        return out

    scaled, _, status, message = fsolve(
        residuals, [158, 0.335, 50, 1.0, 0.1, 6.3], full_output=True)
    if status != 1:
        raise RuntimeError(f"coil fit did not converge: {message}")
    return _unscale(scaled)


def _unscale(scaled):
    return [scaled[0] * 1e-12, scaled[1], scaled[2] * 1e-12,
            scaled[3], scaled[4], scaled[5] * 100]


def main():
    half, k_cross, centre, r_half, r_centre, r_shunt = solve()
    print(f"half winding      {half * 1e12:9.3f} pH")
    print(f"halves coupling   {K_HALVES:9.3f}")
    print(f"outer-inner k     {k_cross:9.6f}")
    print(f"centre half       {centre / 2 * 1e12:9.3f} pH")
    print(f"half series R     {r_half:9.4f} ohm")
    print(f"centre half R     {r_centre / 2:9.4f} ohm")
    print(f"port shunt R      {r_shunt:9.2f} ohm")
    winding = 2 * half * (1 + K_HALVES)
    mutual = 4 * half * k_cross
    print(f"winding L         {winding * 1e12:9.2f} pH, k {mutual / winding:.4f}")


if __name__ == "__main__":
    main()
