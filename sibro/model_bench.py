# ---------------------------------------------------------------------------
# model_bench.py  model figures and the mid band as transistors
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from sibro import model
from sibro.bands import BANDS
from sibro.measure import MeasureError, emit
from sibro.rawfile import RawFileError

AGREEMENT_BAND = "mid"
AGREEMENT_VTUNE = 0.6

# the lone resistor's noise must match 4kT Re(Z)
RESISTOR_RATIO = (0.9, 1.1)

# tuning curves for the datasheet, written beside the runs
CURVES = "tuning_curves.csv"
CURVE_POINTS = 11


def write_curves(fitted, path):
    """Tuning curve of every band, for the datasheet's plot."""
    low, high = 0.1, fitted.vdd - 0.1
    with open(path, "w") as handle:
        handle.write("band,vtune_v,f_ghz\n")
        for band in BANDS:
            for vtune in np.linspace(low, high, CURVE_POINTS):
                handle.write(f"{band},{vtune:.4f},{fitted.frequency_hz(band, vtune) / 1e9:.5f}\n")


def main():
    fitted = model.fit_from_env()
    folder = os.environ["SIGNOFF_DIR"]

    # tuning ends
    for band in BANDS:
        ends = fitted.tuning_ends_hz(band)
        emit(f"{band}_fmin_ghz", min(ends) / 1e9)
        emit(f"{band}_fmax_ghz", max(ends) / 1e9)
    write_curves(fitted, os.path.join(folder, CURVES))

    # agreement with the transistors
    predicted = fitted.frequency_hz(AGREEMENT_BAND, AGREEMENT_VTUNE)
    measured = model.tone(folder, "model_tran", AGREEMENT_BAND, AGREEMENT_VTUNE)
    emit("mid_model_ghz", predicted / 1e9)
    emit("mid_transistor_ghz", measured.frequency / 1e9)
    emit("mid_error_pct", abs(predicted - measured.frequency) / measured.frequency * 100)
    emit("mid_amp_model_mv", fitted.amplitude_v(AGREEMENT_BAND) * 1e3)
    emit("mid_amp_transistor_mv", measured.swing * 1e3)

    # phase noise at 23.9 GHz, left out where the mid band misses it, so
    # that its rows fail while the tuning ends are still judged
    noise = fitted.noise
    if noise is None:
        print(f"model_bench: {fitted.noise_missing}; no phase noise printed", file=sys.stderr)
        return
    emit("vtune_23g9_v", noise.vtune)
    emit("q_23g9", fitted.tank_quality())
    emit("noise_factor", fitted.noise_factor())
    emit("rppd_noise_ratio", noise.resistor_ratio)
    emit("rppd_share_pct", noise.resistor_share * 100)
    if not RESISTOR_RATIO[0] <= noise.resistor_ratio <= RESISTOR_RATIO[1]:
        raise MeasureError(f"the lone rppd gives {noise.resistor_ratio:.3f} times 4kT Re(Z)")
    if noise.resistor_share <= 0:
        raise MeasureError("the macro's poly resistors add no noise to the tank")
    emit("tail_noise_pa", math.sqrt(noise.tail_density) * 1e12)
    emit("pushing_mhz_ma", noise.pushing / 1e9)
    emit("pn_tank_dbc", fitted.tank_phase_noise_dbc(model.NOISE_OFFSET))
    emit("pn_tail_dbc", fitted.tail_phase_noise_dbc(model.NOISE_OFFSET))
    emit("pn_1mhz_dbc", fitted.phase_noise_dbc(model.NOISE_OFFSET))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RawFileError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
