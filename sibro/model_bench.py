# ---------------------------------------------------------------------------
# model_bench.py  model figures and the mid band as transistors
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from sibro import model
from sibro.bands import BANDS, group_difference
from sibro.measure import MeasureError, amplitude, emit, frequency
from sibro.rawfile import RawFileError, read_raw

AGREEMENT_BAND = "mid"
AGREEMENT_VTUNE = 0.6

# transient of the mid band, in seconds
TRAN_STEP = 1e-12
TRAN_END = 2.5e-9
TRAN_WINDOW = 1e-9
LEAST_SWING = 0.05
MOST_DRIFT = 0.002

# the lone resistor's noise must match 4kT Re(Z)
RESISTOR_RATIO = (0.9, 1.1)

# tuning curves for the datasheet, written beside the runs
CURVES = "tuning_curves.csv"
CURVE_POINTS = 11

# From the operating point, a 100 fC kick into p1 starts the tank near its
# final swing; ngspice devices are silent in transient.
TRANSIENT = """\
model_tran: cores on the coil, {band} band at vtune {vtune} V, from a kick
{tank}
xcoil  p1 p2 p3 p4 vdd  sibro_coil
ikick  0 p1 pwl(0 0 50p 0 51p 10m 61p 10m 62p 0)
.control
set num_threads=1
option method=trap
tran {step} {stop} 0 {step}
write model_tran.raw v(p1) v(p2) v(p3) v(p4)
.endc
.end
"""


def transistor_tone(folder, band, vtune):
    """Frequency in Hz and amplitude in V of the oscillating core on the coil."""
    deck = TRANSIENT.format(band=band, vtune=vtune, tank=model.tank_text(band, vtune),
                            step=f"{TRAN_STEP:.4g}", stop=f"{TRAN_END:.4g}")
    model.run_ngspice(folder, "model_tran", deck)
    raw = read_raw(os.path.join(folder, "model_tran.raw"))
    t = raw.scale
    if t[-1] < 0.999 * TRAN_END:
        raise MeasureError(f"model_tran stops at {t[-1] * 1e9:.3f} ns")
    tank = group_difference(raw, band)
    start = TRAN_END - TRAN_WINDOW
    swing = amplitude(t, tank, start, TRAN_END)
    if swing < LEAST_SWING:
        raise MeasureError(f"the {band} band tank swings {swing * 1e3:.1f} mV, it is not oscillating")

    # the two halves of the window must agree, or the tank is still settling
    middle = TRAN_END - TRAN_WINDOW / 2
    first, second = frequency(t, tank, start, middle), frequency(t, tank, middle, TRAN_END)
    if abs(second / first - 1) > MOST_DRIFT:
        raise MeasureError(f"the tank drifts from {first / 1e9:.4f} to {second / 1e9:.4f} GHz")
    return frequency(t, tank, start, TRAN_END), swing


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
    measured, swing = transistor_tone(folder, AGREEMENT_BAND, AGREEMENT_VTUNE)
    emit("mid_model_ghz", predicted / 1e9)
    emit("mid_transistor_ghz", measured / 1e9)
    emit("mid_error_pct", abs(predicted - measured) / measured * 100)
    emit("mid_amp_model_mv", fitted.amplitude_v(AGREEMENT_BAND) * 1e3)
    emit("mid_amp_transistor_mv", swing * 1e3)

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
    emit("pn_1mhz_dbc", fitted.phase_noise_dbc(model.NOISE_OFFSET))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RawFileError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
