# ---------------------------------------------------------------------------
# model.py  behavioural model of the tank, phase noise and counter
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from sibro import measure
from sibro.bands import BANDS, group_difference
from sibro.measure import MeasureError
from sibro.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

CENTRES = {"low": 18.5e9, "mid": 23.9e9, "high": 34.75e9}
TUNE_MARGIN = 0.1

# block simulation grids
FREQUENCY_SPAN = (0.7, 1.4)
FREQUENCY_POINTS = 15
TUNE_POINTS = 11
TUNE_BEYOND = (0.25, 0.7)

# driven run: peak between the groups, cycles run and cycles read
DRIVE_AMPLITUDE = 0.6
DRIVE_CYCLES = 15
READ_CYCLES = 3
STEPS_PER_CYCLE = 40

# phase-noise point
NOISE_BAND = "mid"
NOISE_CARRIER = 23.9e9
NOISE_OFFSET = 1e6

# bench reference current, and its step either side for the tank's pushing
IREF = 100e-6
PUSH_STEP = 0.05

# transient from a kick, in seconds
TONE_STEP = 1e-12
TONE_END = 2.5e-9
TONE_WINDOW = 1e-9
LEAST_SWING = 0.05
MOST_DRIFT = 0.002

# Sources that set the tail current: every device of the bias cell (the
# reference mirrors and their resistors) and the MOS devices of the cores
# (the tail units and their switches). Each name is a device's total, not
# one of the parts that ngspice lists after it.
TAIL_SOURCES = re.compile(r"n\.xbias\.[^.]+\.(nsg13_(lv|hv)_[np]mos|nr1)|q\.xbias\.[^.]+\.qnpn13g2"
                          r"|n\.xcores\.[^.]+\.nsg13_(lv|hv)_[np]mos")

# counter
REFERENCE_HZ = 100e6
DIVIDE = 256
GATE_CYCLES = 1024


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def tank_frequency(inductance, capacitance):
    if inductance <= 0 or capacitance <= 0:
        raise MeasureError(f"no resonance with L = {inductance:.4g} H and C = {capacitance:.4g} F")
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def swing_capacitance(curve, vtune, swing, points=256):
    """Capacitance at the fundamental of a C(vtune) curve under a port swing of peak `swing`."""
    # C_eff = (1/pi) * integral over one period of C(vtune - a cos t) sin^2 t dt.
    # The port rides on vdd, so a port swing moves the varactor's Vgs as a
    # vtune step of the opposite sign would.
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    return float(np.mean(curve(vtune - swing * np.cos(theta)) * 2 * np.sin(theta) ** 2))


def limited_amplitude(drive_amplitude, drive_conductance, tank_conductance):
    """Peak amplitude between the groups at which the tank takes what the core gives."""
    # The tail limits the fundamental current I1 = -G(A0) A0, which holds
    # within about 1% from 0.55 to 0.85 V, so the tank settles at I1 / G_tank.
    current = -drive_conductance * drive_amplitude
    if current <= 0:
        raise MeasureError(f"the driven core gives no negative conductance ({drive_conductance:.4g} S)")
    if tank_conductance <= 0:
        raise MeasureError(f"the coil's conductance {tank_conductance:.4g} S is not a loss")
    return current / tank_conductance


def noise_factor(noise_density, tank_conductance, temperature):
    """Leeson's F: tank-referred noise current over the tank loss's own 4kTG."""
    return noise_density / (4 * BOLTZMANN * temperature * tank_conductance)


def phase_noise_dbc(noise_density, carrier, offset, capacitance, amplitude, quality, temperature):
    """Leeson: L = 10 log10[(2FkT / Ps) (f0 / (2 Q df))^2], Ps = A^2 / 2R, R = Q / (2 pi f0 C)."""
    # With F taken from the noise current across the tank, Q and T cancel and
    # this equals S_i / (4 C^2 A^2 (2 pi df)^2), the sinusoidal-ISF result.
    resistance = quality / (2 * math.pi * carrier * capacitance)
    factor = noise_factor(noise_density, 1 / resistance, temperature)
    power = amplitude ** 2 / (2 * resistance)
    ratio = 2 * factor * BOLTZMANN * temperature / power * (carrier / (2 * quality * offset)) ** 2
    return 10 * math.log10(ratio)


def pushing_phase_noise_dbc(current_density, pushing, offset):
    """Narrowband FM of the tail current: L = (df/dI)^2 S_I / (2 fm^2)."""
    ratio = pushing ** 2 * current_density / (2 * offset ** 2)
    if not ratio > 0:
        raise MeasureError(f"no FM term from S_I = {current_density:.4g} A^2/Hz and "
                           f"df/dI = {pushing:.4g} Hz/A")
    return 10 * math.log10(ratio)


def power_sum_dbc(*levels):
    """Sum of uncorrelated noise levels given in dB."""
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def counter_count(frequency, gate_cycles=GATE_CYCLES):
    """Divided edges over the gate, N = floor(f * gate / (256 * f_ref))."""
    edges = frequency * gate_cycles / (DIVIDE * REFERENCE_HZ)
    if not math.isfinite(edges) or edges < 0:
        raise MeasureError(f"no count for {frequency} Hz")
    return math.floor(round(edges, 9))


def count_frequency(count, gate_cycles=GATE_CYCLES):
    """Frequency that a reading stands for, 25 MHz a count at 1,024 cycles."""
    return count * DIVIDE * REFERENCE_HZ / gate_cycles


def count_range(frequency, gate_cycles=GATE_CYCLES):
    """Readings that an edge counter can give: the gate may hold one edge more."""
    low = counter_count(frequency, gate_cycles)
    exact = frequency * gate_cycles / (DIVIDE * REFERENCE_HZ)
    return low, low if math.isclose(exact, low, abs_tol=1e-9) else low + 1


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Supplies, reference, tuning and select come in through pin resistors, and
# the test path is off. The buffer's taps load the ports as in the macro.
# At slow the operating point of the low band's AC and driven runs failed
# after minutes of gmin and source stepping, stuck at an off core's npn13G2.
# A least junction conductance of 0.1 nS finds it in seconds. A 1 Tohm shunt
# on every node cleared the AC run but not the driven one.
TANK = """\
.option gmin=1e-10
.include header.spice
.include cells.spice
.include {root}/build/xschem/sibro_bias.spice
.include {root}/build/xschem/sibro_buffer.spice
.include {root}/spice/sibro_coil.spice

vsup      vdd        0  {{vdd}}
vtestsup  vtest      0  {{vtest}}
iiref     0  iref       {iref}
vvtune    vtune_src  0  {vtune}
vvfine    vfine_src  0  {{vdd / 2}}
vsel0     sel0_src   0  {sel0}
vsel1     sel1_src   0  {sel1}
vsel2     sel2_src   0  {sel2}
xr_vtune  vtune_src  vtune  0  rsil w=1u l=6u
xr_vfine  vfine_src  vfine  0  rsil w=1u l=6u
xr_sel0   sel0_src   sel0   0  rsil w=1u l=6u
xr_sel1   sel1_src   sel1   0  rsil w=1u l=6u
xr_sel2   sel2_src   sel2   0  rsil w=1u l=6u
xr_tst    0          tst    0  rsil w=1u l=6u

xcores    p1 p2 p3 p4 line tgate sel0 sel1 sel2
+         coarse0 coarse1 coarse2 fine0 fine1 fine2 vdd 0  sibro_cores
xbias     iref vtune vfine sel0 sel1 sel2 tst tgate line
+         coarse0 coarse1 coarse2 fine0 fine1 fine2 ibuf idiv iconv vdd 0  sibro_bias
xbuffer   p1 p2 p3 p4 bufp bufn tst ibuf vtest vdd 0  sibro_buffer
xrdiv     vdd idiv   0  rppd w=1e-6 l=7.5e-6
xrconv    vdd iconv  0  rppd w=1e-6 l=7.5e-6
"""

# The coil's centre tap is fed through an ammeter, which carries the active
# core's collector current.
COIL = """\
vctap  vdd ctap  0
xcoil  p1 p2 p3 p4 ctap  sibro_coil
"""

CORE_AC = """\
model_core_{band}: port admittance of the cores in the {band} band against vtune
{tank}
* ports held at vdd and driven in the band's mode, 1 V between the groups
{ports}
.control
set num_threads=1
{sweep}
.endc
.end
"""

DRIVE = """\
model_drive_{band}: cores on the coil, driven in the {band} band's mode
{tank}
* The groups are joined and a sinusoid is forced between them, so the coil
* still sets the ports' common mode, which carries the tail's second
* harmonic. Without it the core gives about 10% more fundamental current.
xcoil  {coil_ports} vdd  sibro_coil
{ammeters}
vdrive ga gb dc 0 sin(0 {amplitude} {frequency} 0 0 0)
.control
set num_threads=1
option method=trap
tran {step} {stop} 0 {step}
write model_drive_{band}.raw v(ga) v(gb) {currents}
.endc
.end
"""

COIL_AC = """\
model_coil: mode admittance of the coil between its port groups
.include {root}/spice/sibro_coil.spice
{instances}
.control
set num_threads=1
{sweeps}
.endc
.end
"""

# The probe injects a current between the groups and reads their mean
# difference. Its controlled sources are noiseless and load nothing.
NOISE = """\
model_noise: noise of the tank at the active core's operating point
{tank}
xcoil  p1 p2 p3 p4 vdd  sibro_coil

iin     0 nin  dc 0 ac 1
vsense  nin 0  dc 0
finto_a1  0 {a1} vsense 0.5
finto_a2  0 {a2} vsense 0.5
fout_b1   {b1} 0 vsense 0.5
fout_b2   {b2} 0 vsense 0.5
emode_1   half 0  {a1} {b1} 0.5
emode_2   vm half {a2} {b2} 0.5

* a lone base-feed resistor, for the kit's resistor noise
xrlone   rlone 0 0  rppd w=0.5e-6 l=3.6e-6 b=0
ilone    0 rlone  dc 0 ac 1

.control
set num_threads=1
noise v(vm) iin lin 1 {carrier} {carrier} 1
echo section tank
print all
ac lin 1 {carrier} {carrier}
echo section lone_impedance
print v(rlone)
noise v(rlone) ilone lin 1 {carrier} {carrier}
echo section lone_noise
print onoise_spectrum
alter iiref dc=0
ac lin 1 {carrier} {carrier}
echo section passive
print v(vm)
.endc
.end
"""


# From the operating point, a 100 fC kick into p1 starts the tank near its
# final swing; ngspice devices are silent in transient.
TONE = """\
{name}: cores on the coil, {band} band at vtune {vtune} V and iref {iref}, from a kick
{tank}
{coil}
ikick  0 p1 pwl(0 0 50p 0 51p 10m 61p 10m 62p 0)
.control
set num_threads=1
option method=trap
tran {step} {stop} 0 {step}
write {name}.raw v(p1) v(p2) v(p3) v(p4) i(vctap)
.endc
.end
"""


# The collector current through the centre tap, as a voltage for .noise,
# with the noise referred to the reference pin.
TAIL = """\
model_tail: noise of the active core's collector current at the offset
{tank}
{coil}
hcollect  collect 0  vctap 1
iac       0 iref  dc 0 ac 1
.control
set num_threads=1
noise v(collect) iac lin 1 {offset} {offset} 1
echo section tail
print all
.endc
.end
"""


def select_levels(band):
    return {f"sel{core}": ("{vdd}" if core == BANDS[band].core else "0") for core in range(3)}


def tank_text(band, vtune, iref=IREF):
    return TANK.format(root=ROOT, vtune=f"{vtune:.6g}", iref=f"{iref:.6g}", **select_levels(band))


def groups(band):
    entry = BANDS[band]
    return entry.group_a, entry.group_b


def tune_grid(vdd):
    """vtune points of the sweep: the tuning range, and beyond it for the swing."""
    low, high = TUNE_MARGIN, vdd - TUNE_MARGIN
    inner = np.linspace(low, high, TUNE_POINTS)
    return np.concatenate([[low - TUNE_BEYOND[1], low - TUNE_BEYOND[0]], inner,
                           [high + TUNE_BEYOND[0], high + TUNE_BEYOND[1]]])


def frequency_grid(band):
    return CENTRES[band] * np.linspace(*FREQUENCY_SPAN, FREQUENCY_POINTS)


def core_deck(band, vdd):
    group_a, group_b = groups(band)
    ports = "\n".join(f"vp{port[1]}  {port}  0  dc {{vdd}} ac 0.5 {0 if port in group_a else 180}"
                      for port in ("p1", "p2", "p3", "p4"))
    grid = frequency_grid(band)
    sweep = []
    for index, vtune in enumerate(tune_grid(vdd)):
        sweep += [f"alter vvtune dc={vtune:.6g}",
                  f"ac lin {grid.size} {grid[0]:.6g} {grid[-1]:.6g}",
                  f"write model_core_{band}_{index}.raw i(vp1) i(vp2) i(vp3) i(vp4)"]
    return CORE_AC.format(band=band, tank=tank_text(band, vdd / 2), ports=ports,
                          sweep="\n".join(sweep))


def drive_deck(band, vdd):
    group_a, group_b = groups(band)
    node = {port: ("ga" if port in group_a else "gb") for port in ("p1", "p2", "p3", "p4")}
    ammeters = "\n".join(f"va_{port}  {node[port]} {port}  0" for port in ("p1", "p2", "p3", "p4"))
    currents = " ".join(f"i(va_{port})" for port in ("p1", "p2", "p3", "p4"))
    period = 1 / CENTRES[band]
    return DRIVE.format(band=band, tank=tank_text(band, vdd / 2),
                        coil_ports=" ".join(node[port] for port in ("p1", "p2", "p3", "p4")),
                        ammeters=ammeters, currents=currents,
                        amplitude=DRIVE_AMPLITUDE, frequency=f"{CENTRES[band]:.6g}",
                        step=f"{period / STEPS_PER_CYCLE:.4g}", stop=f"{DRIVE_CYCLES * period:.6g}")


def coil_deck():
    instances, sweeps = [], []
    for band in BANDS:
        group_a, group_b = groups(band)
        nodes = " ".join(f"a{band}" if port in group_a else f"b{band}" for port in ("p1", "p2", "p3", "p4"))
        instances += [f"xcoil_{band}  {nodes} 0  sibro_coil", f"i{band}  b{band} a{band}  dc 0 ac 1"]
        grid = frequency_grid(band)
        sweeps += [f"ac lin {grid.size} {grid[0]:.6g} {grid[-1]:.6g}",
                   f"write model_coil_{band}.raw v(a{band}) v(b{band})"]
    return COIL_AC.format(root=ROOT, instances="\n".join(instances), sweeps="\n".join(sweeps))


def noise_deck(band, vtune):
    (a1, a2), (b1, b2) = groups(band)
    return NOISE.format(tank=tank_text(band, vtune), a1=a1, a2=a2, b1=b1, b2=b2,
                        carrier=f"{NOISE_CARRIER:.6g}")


def tail_deck(band, vtune):
    return TAIL.format(tank=tank_text(band, vtune), coil=COIL, offset=f"{NOISE_OFFSET:.6g}")


def tone_deck(name, band, vtune, iref):
    return TONE.format(name=name, band=band, vtune=f"{vtune:.6g}", iref=f"{iref:.6g}",
                       tank=tank_text(band, vtune, iref), coil=COIL,
                       step=f"{TONE_STEP:.4g}", stop=f"{TONE_END:.4g}")


# ---------------------------------------------------------------------------
# Runs and readers
# ---------------------------------------------------------------------------

class NoiseMissing(MeasureError):
    """The mid band does not reach the phase-noise carrier."""


FAILED = re.compile(r"(?im)^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted")


def run_ngspice(folder, name, text):
    """Write a deck into folder, run it in batch and return its log."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on {name}.sp, see {folder}/{name}.log")
    return log


def read_sections(text):
    """Values printed under 'section NAME' markers, as {section: {vector: value}}."""
    sections, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        marker = re.fullmatch(r"section (\w+)", line)
        if marker:
            current = sections.setdefault(marker.group(1), {})
            continue
        found = re.fullmatch(r"(\S+) = (\S+)", line)
        if current is None or not found:
            continue
        try:
            parts = [float(part) for part in found.group(2).split(",")]
        except ValueError as error:
            raise MeasureError(f"garbled value in '{line}'") from error
        if len(parts) > 2:
            raise MeasureError(f"garbled value in '{line}'")
        current[found.group(1).lower()] = complex(*parts) if len(parts) == 2 else parts[0]
    return sections


def section_value(sections, section, name):
    try:
        return sections[section][name]
    except KeyError as error:
        raise MeasureError(f"no {name} under section {section} in the noise log") from error


def group_current(raw, band, name):
    """Mean current into group A less that into group B; name(port) gives each vector."""
    group_a, group_b = groups(band)
    return (sum(raw[name(port)] for port in group_a) - sum(raw[name(port)] for port in group_b)) / 2


def fundamental(t, signal, frequency, cycles):
    """Complex amplitude at the fundamental over the last whole cycles of a run."""
    period = 1 / frequency
    if t[-1] - t[0] < (cycles + 1) * period:
        raise MeasureError(f"the run holds fewer than {cycles + 1} cycles")
    uniform = t[-1] - period * cycles + period * (np.arange(cycles * 200) + 0.5) / 200
    values = np.interp(uniform, t, signal)
    return 2 * np.mean(values * np.exp(-2j * math.pi * frequency * uniform))


# ---------------------------------------------------------------------------
# Fitted values
# ---------------------------------------------------------------------------

@dataclass
class Sweep:
    """Small-signal mode capacitance C[vtune, frequency] of the cores, in F."""
    vtunes: np.ndarray
    frequencies: np.ndarray
    capacitance: np.ndarray

    def curve(self, frequency):
        """C(vtune) at one frequency, interpolated linearly in frequency."""
        column = np.array([np.interp(frequency, self.frequencies, row) for row in self.capacitance])
        return PchipInterpolator(self.vtunes, column, extrapolate=False)


@dataclass
class Drive:
    """Large-signal mode admittance of the cores on the coil at one point."""
    vtune: float
    frequency: float
    amplitude: float
    conductance: float
    capacitance: float


@dataclass
class Coil:
    """Mode admittance of the coil between the groups, Y(f) in S."""
    frequencies: np.ndarray
    admittance: np.ndarray

    def inductance(self, frequency):
        omega = 2 * math.pi * self.frequencies
        return float(np.interp(frequency, self.frequencies, -1 / (omega * self.admittance.imag)))

    def conductance(self, frequency):
        return float(np.interp(frequency, self.frequencies, self.admittance.real))


@dataclass
class Noise:
    """Tank and tail noise at the phase-noise point, and the resistor check beside it."""
    vtune: float
    carrier: float
    density: float
    passive_conductance: float
    resistor_ratio: float
    resistor_share: float
    tail_density: float = 0.0
    pushing: float = 0.0


@dataclass
class Tone:
    """Oscillating core on the coil, and its collector current at the operating point."""
    frequency: float
    swing: float
    current: float


class Model:
    def __init__(self, corner, vdd, temperature, coils, sweeps, drives, noise=None):
        self.corner = corner
        self.vdd = vdd
        self.temperature = temperature
        self.coils = coils
        self.sweeps = sweeps
        self.drives = drives
        self.noise = noise
        self.noise_missing = "the model was fitted without its noise run"

    # amplitude and capacitance
    def amplitude_v(self, band):
        drive = self.drives[band]
        return limited_amplitude(drive.amplitude, drive.conductance,
                                 self.coils[band].conductance(drive.frequency))

    def correction_f(self, band):
        """Large-signal capacitance of the cores beyond the varactor's swing average."""
        drive = self.drives[band]
        curve = self.sweeps[band].curve(drive.frequency)
        return drive.capacitance - swing_capacitance(curve, drive.vtune, drive.amplitude / 2)

    def capacitance_f(self, band, vtune, frequency):
        """Tank capacitance between the groups: C = C_swing(vtune, A / 2) + dC_core."""
        swing = self.amplitude_v(band) / 2
        sweep = self.sweeps[band]
        if vtune - swing < sweep.vtunes[0] or vtune + swing > sweep.vtunes[-1]:
            raise MeasureError(f"vtune {vtune:.3f} V with a {swing:.3f} V swing leaves the swept range")
        if not sweep.frequencies[0] <= frequency <= sweep.frequencies[-1]:
            raise MeasureError(f"{frequency / 1e9:.3f} GHz lies outside the swept frequencies")
        return swing_capacitance(sweep.curve(frequency), vtune, swing) + self.correction_f(band)

    # frequency
    def frequency_hz(self, band, vtune):
        """Tank frequency f = 1 / (2 pi sqrt(L_mode(f) C(vtune, f))), solved for f."""
        if band not in BANDS:
            raise MeasureError(f"unknown band {band}")
        coil = self.coils[band]
        low, high = self.sweeps[band].frequencies[[0, -1]]

        def excess(frequency):
            return frequency - tank_frequency(coil.inductance(frequency),
                                              self.capacitance_f(band, vtune, frequency))

        if excess(low) * excess(high) > 0:
            raise MeasureError(f"the {band} band tank at {vtune:.3f} V resonates outside "
                               f"{low / 1e9:.2f} to {high / 1e9:.2f} GHz")
        return brentq(excess, low, high, xtol=1e3)

    def tuning_ends_hz(self, band):
        return (self.frequency_hz(band, TUNE_MARGIN), self.frequency_hz(band, self.vdd - TUNE_MARGIN))

    def vtune_for(self, band, frequency):
        low, high = TUNE_MARGIN, self.vdd - TUNE_MARGIN
        f_low, f_high = self.frequency_hz(band, low), self.frequency_hz(band, high)
        if not min(f_low, f_high) <= frequency <= max(f_low, f_high):
            raise MeasureError(f"{frequency / 1e9:.3f} GHz lies outside the {band} band, "
                               f"{f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz")
        return brentq(lambda vtune: self.frequency_hz(band, vtune) - frequency, low, high, xtol=1e-5)

    # phase noise
    def tank_quality(self):
        noise = self._noise()
        capacitance = self.capacitance_f(NOISE_BAND, noise.vtune, noise.carrier)
        return 2 * math.pi * noise.carrier * capacitance / noise.passive_conductance

    def noise_factor(self):
        noise = self._noise()
        return noise_factor(noise.density, noise.passive_conductance, self.temperature)

    def tank_phase_noise_dbc(self, offset=NOISE_OFFSET):
        """Leeson's term, from the tank-referred noise at the carrier."""
        noise = self._noise()
        return phase_noise_dbc(noise.density, noise.carrier, offset,
                               self.capacitance_f(NOISE_BAND, noise.vtune, noise.carrier),
                               self.amplitude_v(NOISE_BAND), self.tank_quality(), self.temperature)

    def tail_phase_noise_dbc(self, offset=NOISE_OFFSET):
        """FM term of the tail current's noise at the offset."""
        noise = self._noise()
        return pushing_phase_noise_dbc(noise.tail_density, noise.pushing, offset)

    def phase_noise_dbc(self, offset=NOISE_OFFSET):
        return power_sum_dbc(self.tank_phase_noise_dbc(offset), self.tail_phase_noise_dbc(offset))

    def _noise(self):
        if self.noise is None:
            raise NoiseMissing(self.noise_missing)
        return self.noise


# ---------------------------------------------------------------------------
# Fit from block simulations
# ---------------------------------------------------------------------------

def fit_coil(folder):
    run_ngspice(folder, "model_coil", coil_deck())
    coils = {}
    for band in BANDS:
        raw = read_raw(os.path.join(folder, f"model_coil_{band}.raw"))
        grid = frequency_grid(band)
        if raw.scale.size != grid.size or not np.allclose(raw.scale, grid, rtol=1e-6):
            raise MeasureError(f"model_coil_{band}.raw holds other frequencies than the grid")
        coils[band] = Coil(grid, 1 / (raw[f"v(a{band})"] - raw[f"v(b{band})"]))
    return coils


def fit_sweep(folder, band, vdd):
    run_ngspice(folder, f"model_core_{band}", core_deck(band, vdd))
    grid = frequency_grid(band)
    vtunes = tune_grid(vdd)
    rows = []
    for index in range(vtunes.size):
        raw = read_raw(os.path.join(folder, f"model_core_{band}_{index}.raw"))
        if raw.scale.size != grid.size or not np.allclose(raw.scale, grid, rtol=1e-6):
            raise MeasureError(f"model_core_{band}_{index}.raw holds other frequencies than the grid")
        # a source delivering current into its port reads negative
        admittance = -group_current(raw, band, lambda port: f"i(vp{port[1]})")
        rows.append(admittance.imag / (2 * math.pi * grid))
    capacitance = np.array(rows)
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise MeasureError(f"the {band} band sweep gives a capacitance that is not positive")
    return Sweep(vtunes, grid, capacitance)


def fit_drive(folder, band, vdd):
    run_ngspice(folder, f"model_drive_{band}", drive_deck(band, vdd))
    raw = read_raw(os.path.join(folder, f"model_drive_{band}.raw"))
    t = raw.scale
    frequency = CENTRES[band]
    if t[-1] < 0.999 * DRIVE_CYCLES / frequency:
        raise MeasureError(f"model_drive_{band} stops at {t[-1] * 1e9:.3f} ns")
    voltage = fundamental(t, raw["v(ga)"] - raw["v(gb)"], frequency, READ_CYCLES)
    current = fundamental(t, group_current(raw, band, lambda port: f"i(va_{port})"), frequency, READ_CYCLES)
    if abs(abs(voltage) / DRIVE_AMPLITUDE - 1) > 0.01:
        raise MeasureError(f"the drive reads {abs(voltage):.4f} V, not {DRIVE_AMPLITUDE} V")
    admittance = current / voltage
    return Drive(vdd / 2, frequency, abs(voltage), admittance.real,
                 admittance.imag / (2 * math.pi * frequency))


def tail_from_log(log):
    """Noise power of the collector current from the mirrors and tail units, in A^2/Hz."""
    sections = read_sections(log)
    if "tail" not in sections:
        raise MeasureError("no section tail in the tail noise log")
    tail = [value for name, value in sections["tail"].items()
            if name.startswith("onoise_") and TAIL_SOURCES.fullmatch(name[len("onoise_"):])]
    if not tail:
        raise MeasureError("the tail noise names no device of the bias cell and no MOS device of the cores")
    if any(isinstance(value, complex) or not math.isfinite(value) or value < 0 for value in tail):
        raise MeasureError("a tail noise contribution is negative or not a finite real")
    return sum(value ** 2 for value in tail)


def noise_from_log(log, vtune, temperature):
    """Tank noise, resistor check and passive loss from the noise deck's log."""
    sections = read_sections(log)

    # tank noise, referred to a current between the groups
    density = section_value(sections, "tank", "inoise_spectrum") ** 2
    total = section_value(sections, "tank", "onoise_spectrum") ** 2
    contributions = {name[len("onoise_"):]: value for name, value in sections["tank"].items()
                     if name.startswith("onoise_") and name != "onoise_spectrum"}
    values = np.array([value for value in contributions.values() if not isinstance(value, complex)])
    if values.size == 0 or values.size != len(contributions) or not np.all(np.isfinite(values)) \
            or np.any(values < 0):
        raise MeasureError("the noise summary holds no contributions, or one that is negative or not finite")

    # The kit's poly resistors are Verilog-A devices (r3_cmc), whose noise
    # ngspice may drop, so their share of the summary must not be zero.
    resistors = [value ** 2 for name, value in contributions.items()
                 if re.fullmatch(r"n\.x(cores|bias|buffer)\..*\.nr1", name)]
    if not resistors:
        raise MeasureError("the noise summary names no poly resistor of the macro")
    share = sum(resistors) / total

    # lone resistor against 4kT Re(Z)
    impedance = complex(section_value(sections, "lone_impedance", "v(rlone)"))
    lone = section_value(sections, "lone_noise", "onoise_spectrum") ** 2
    ratio = lone / (4 * BOLTZMANN * temperature * impedance.real)

    # tank loss with every tail off, coil included
    passive = 1 / complex(section_value(sections, "passive", "v(vm)"))
    if passive.real <= 0:
        raise MeasureError(f"the passive tank's conductance {passive.real:.4g} S is not a loss")
    return Noise(vtune, NOISE_CARRIER, density, passive.real, ratio, share)


def tone(folder, name, band, vtune, iref=IREF):
    """Run the cores on the coil from a kick and read the settled tone."""
    run_ngspice(folder, name, tone_deck(name, band, vtune, iref))
    raw = read_raw(os.path.join(folder, f"{name}.raw"))
    t = raw.scale
    if t[-1] < 0.999 * TONE_END:
        raise MeasureError(f"{name} stops at {t[-1] * 1e9:.3f} ns")
    tank = group_difference(raw, band)
    start = TONE_END - TONE_WINDOW
    swing = measure.amplitude(t, tank, start, TONE_END)
    if swing < LEAST_SWING:
        raise MeasureError(f"the {band} band tank swings {swing * 1e3:.1f} mV in {name}, it is not oscillating")

    # the two halves of the window must agree, or the tank is still settling
    middle = TONE_END - TONE_WINDOW / 2
    first, second = measure.frequency(t, tank, start, middle), measure.frequency(t, tank, middle, TONE_END)
    if abs(second / first - 1) > MOST_DRIFT:
        raise MeasureError(f"the tank drifts from {first / 1e9:.4f} to {second / 1e9:.4f} GHz in {name}")
    # The first point is the operating point, before the kick. The mirror
    # noise of the .noise run is read there too, so both see the same gain.
    return Tone(measure.frequency(t, tank, start, TONE_END), swing, float(raw["i(vctap)"][0]))


def pushing(low, high):
    """Frequency step over the step of the operating collector current, in Hz/A."""
    step = high.current - low.current
    if not step > 0:
        raise MeasureError(f"the collector current does not rise with iref "
                           f"({low.current * 1e3:.4f} to {high.current * 1e3:.4f} mA)")
    return (high.frequency - low.frequency) / step


def fit_noise(folder, model):
    try:
        vtune = model.vtune_for(NOISE_BAND, NOISE_CARRIER)
    except MeasureError as error:
        raise NoiseMissing(f"no phase noise: {error}") from error
    log = run_ngspice(folder, "model_noise", noise_deck(NOISE_BAND, vtune))
    noise = noise_from_log(log, vtune, model.temperature)

    # tail noise at the offset, and the pushing at the same point with iref
    # a few percent either side
    tail = tail_from_log(run_ngspice(folder, "model_tail", tail_deck(NOISE_BAND, vtune)))
    low = tone(folder, "model_push_low", NOISE_BAND, vtune, IREF * (1 - PUSH_STEP))
    high = tone(folder, "model_push_high", NOISE_BAND, vtune, IREF * (1 + PUSH_STEP))
    return replace(noise, tail_density=tail, pushing=pushing(low, high))


def fit(folder, header, netlist, vdd, temperature, corner="", noise=True):
    """Run the block simulations in folder and fit the model at that corner."""
    os.makedirs(folder, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not os.path.isfile(source):
            raise MeasureError(f"{source} is not found")
        if os.path.abspath(source) != os.path.abspath(os.path.join(folder, name)):
            shutil.copy(source, os.path.join(folder, name))
    with open(os.path.join(folder, "cells.spice")) as handle:
        if not re.search(r"(?im)^\.subckt\s+sibro_cores\s", handle.read()):
            raise MeasureError(f"{netlist} holds no sibro_cores")

    try:
        coils = fit_coil(folder)
        sweeps = {band: fit_sweep(folder, band, vdd) for band in BANDS}
        drives = {band: fit_drive(folder, band, vdd) for band in BANDS}
        model = Model(corner, vdd, temperature, coils, sweeps, drives)
        if noise:
            # a mid band that misses the noise carrier still has its frequencies
            try:
                model.noise = fit_noise(folder, model)
            except NoiseMissing as error:
                model.noise_missing = str(error)
    except (RawFileError, KeyError) as error:
        raise MeasureError(f"a block simulation's output can't be read: {error}") from error
    return model


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def fit_from_env(noise=True):
    """Fit at the corner that signoff sets, running the block simulations in SIGNOFF_DIR."""
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    except ValueError as error:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from error
    return fit(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
               vdd, temperature, environment("SIGNOFF_CORNER"), noise)
