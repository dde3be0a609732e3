# ---------------------------------------------------------------------------
# bands.py  band table and tank figures shared by the benches
# ---------------------------------------------------------------------------

from collections import namedtuple

from sibro.measure import MeasureError

Band = namedtuple("Band", "code core window group_a group_b")

# band code, core index (sel bit), window in GHz and the port groups
BANDS = {
    "low":  Band(0b00, 0, (18.2, 18.8), ("p1", "p2"), ("p3", "p4")),
    "mid":  Band(0b01, 1, (23.5, 24.3), ("p1", "p4"), ("p2", "p3")),
    "high": Band(0b10, 2, (34.3, 35.2), ("p1", "p3"), ("p2", "p4")),
}

# a tank outside its window widened by this share is in the wrong band
WIDEN = 0.10


def group_difference(raw, band, prefix=""):
    """Mean of group A less mean of group B, for a band's coil mode."""
    entry = BANDS[band]
    mean_a = sum(raw[f"v({prefix}{port})"] for port in entry.group_a) / len(entry.group_a)
    mean_b = sum(raw[f"v({prefix}{port})"] for port in entry.group_b) / len(entry.group_b)
    return mean_a - mean_b


def in_window(band, freq_ghz):
    low, high = BANDS[band].window
    if not low * (1 - WIDEN) <= freq_ghz <= high * (1 + WIDEN):
        raise MeasureError(f"{freq_ghz:.3f} GHz lies outside the {band} band window "
                           f"{low}-{high} GHz widened by {WIDEN:.0%}")


def check_end(raw, end):
    """Time axis of a transient that must reach end."""
    t = raw.scale
    if t[-1] < 0.999 * end:
        raise MeasureError(f"the run stops at {t[-1] * 1e9:.3f} ns, not {end * 1e9:.3f} ns")
    return t
