"""Behavioural model of jewel-tank, fed by block runs at one corner.

The resonator is the transformer of spice/transformer.spice with every block
on the windings as an admittance, and the pairs as current-limited sources.
All voltages and currents are differential phasors of the fundamental.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

INDUCTANCE_H = 3e-9
COUPLING = 0.17
WINDING_Q = 10.0
Q_FREQUENCY_HZ = 4.5e9

TARGET_V = 0.62
CODES = 16
CODE_START = 8
CODE_MAX = CODES - 1

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

SCAN_HZ = (2.5e9, 7.5e9)
SCAN_POINTS = 401
TIE_S = 1e-9


class ModelError(ValueError):
    """Block results or inputs that the model cannot use."""


# block results

def read_columns(path, columns):
    """Numbers of a whitespace table that an ngspice run wrote, as a 2-D array."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing block result")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if len(row) != columns:
            raise ModelError(f"{path}:{number}: {len(row)} columns, {columns} expected")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: non-finite value")
    return table


def fundamental(time, values, frequency_hz, periods=8):
    """Phasor s + jc of values = s sin(wt) + c cos(wt) over the last whole periods."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = time[-1]
    start = stop - periods / frequency_hz
    if start < time[0]:
        raise ModelError(f"run of {(stop - time[0]) * 1e9:.2f} ns is shorter than {periods} periods")
    keep = time > start
    if np.count_nonzero(keep) < 8 * periods:
        raise ModelError("too few time points for a fundamental")
    # the window opens on an interpolated point, so it spans whole periods exactly
    opening = np.interp(start, time, values)
    time = np.concatenate(([start], time[keep]))
    values = np.concatenate(([opening], values[keep]))
    phase = 2 * np.pi * frequency_hz * time
    scale = 2 / (stop - start)
    sine = np.trapezoid(values * np.sin(phase), time) * scale
    cosine = np.trapezoid(values * np.cos(phase), time) * scale
    return complex(sine, cosine)


def interpolate_clamped(points, values, x):
    """Linear interpolation along the first axis, held at the ends rather than extrapolated."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values)
    x = min(max(x, points[0]), points[-1])
    index = min(max(int(np.searchsorted(points, x)) - 1, 0), len(points) - 2)
    weight = (x - points[index]) / (points[index + 1] - points[index])
    return values[index] * (1 - weight) + values[index + 1] * weight


# resonator

def winding_resistance_ohm(inductance=INDUCTANCE_H, q=WINDING_Q, frequency=Q_FREQUENCY_HZ):
    """Series resistance of one winding, both halves, for the winding Q at frequency."""
    return 2 * math.pi * frequency * inductance / q


def transformer_admittance(omega, inductance=INDUCTANCE_H, coupling=COUPLING, resistance=None):
    """2x2 admittance of two equal coupled windings at each omega."""
    if resistance is None:
        resistance = winding_resistance_ohm(inductance)
    omega = np.asarray(omega, dtype=float)
    own = resistance + 1j * omega * inductance
    mutual = 1j * omega * coupling * inductance
    determinant = own * own - mutual * mutual
    admittance = np.empty(omega.shape + (2, 2), dtype=complex)
    admittance[..., 0, 0] = own / determinant
    admittance[..., 1, 1] = own / determinant
    admittance[..., 0, 1] = -mutual / determinant
    admittance[..., 1, 0] = -mutual / determinant
    return admittance


@dataclass
class Tank:
    """Transformer and the blocks on its windings, for one band and code.

    devices(omega, amplitude) gives the 2x2 admittance of everything on the
    windings apart from the transformer and the pairs' limited currents.
    """
    devices: object
    inductance: float = INDUCTANCE_H
    coupling: float = COUPLING
    resistance: float = None

    def network(self, omega, amplitude):
        return (transformer_admittance(omega, self.inductance, self.coupling, self.resistance)
                + self.devices(omega, amplitude))


def loop_conductance(tank, omega, amplitude, share):
    """Conductance g1 that Gm1 must offer, with Gm2 at share times g1 into the secondary.

    The network N holds the nodes' own admittance. Gm1 injects g1*V1 into the
    primary and Gm2 g2*V1 into the secondary in antiphase, so a solution needs
    det(N) - g1*(N22 + share*N12) = 0, and oscillation needs g1 real.
    """
    network = tank.network(omega, amplitude)
    determinant = network[..., 0, 0] * network[..., 1, 1] - network[..., 0, 1] * network[..., 1, 0]
    return determinant / (network[..., 1, 1] + share * network[..., 0, 1])


@dataclass
class Mode:
    frequency_hz: float
    conductance_s: float
    ratio: complex


def zero_phase_modes(tank, amplitude, share, span_hz=SCAN_HZ, points=SCAN_POINTS):
    """Every frequency at which the loop conductance is real and rising through zero phase."""
    omega = 2 * np.pi * np.linspace(span_hz[0], span_hz[1], points)
    imaginary = loop_conductance(tank, omega, amplitude, share).imag

    def phase_error(value):
        return loop_conductance(tank, value, amplitude, share).imag

    modes = []
    for index in np.flatnonzero((imaginary[:-1] < 0) & (imaginary[1:] >= 0)):
        root = regula_falsi(phase_error, omega[index], omega[index + 1],
                            imaginary[index], imaginary[index + 1])
        conductance = loop_conductance(tank, root, amplitude, share)
        network = tank.network(root, amplitude)
        # second row of the node equations gives V2/V1
        ratio = -(network[1, 0] + share * conductance.real) / network[1, 1]
        modes.append(Mode(root / (2 * np.pi), float(conductance.real), complex(ratio)))
    return modes


def regula_falsi(function, low, high, at_low, at_high, tolerance=1e-10, iterations=60):
    """Root of function in [low, high], where it changes sign (Illinois variant)."""
    side = 0
    for _ in range(iterations):
        middle = high - at_high * (high - low) / (at_high - at_low)
        at_middle = function(middle)
        if abs(high - low) < tolerance * abs(middle) or at_middle == 0:
            return middle
        if (at_middle < 0) == (at_low < 0):
            low, at_low = middle, at_middle
            if side == -1:
                at_high /= 2
            side = -1
        else:
            high, at_high = middle, at_middle
            if side == 1:
                at_low /= 2
            side = 1
    return middle


def winning_mode(modes, band):
    """The mode with the least conductance to sustain, which starts first.

    Ties, as in a lossless tank, go to the band's own mode: the lower one in
    band 0 and the upper one in band 1.
    """
    live = [mode for mode in modes if mode.conductance_s > -TIE_S]
    if not live:
        raise ModelError(f"band {band}: no mode with gain in {SCAN_HZ[0] / 1e9:g} to {SCAN_HZ[1] / 1e9:g} GHz")
    least = min(mode.conductance_s for mode in live)
    tied = [mode for mode in live if mode.conductance_s <= least + TIE_S]
    tied.sort(key=lambda mode: mode.frequency_hz)
    return tied[-1] if band else tied[0]


def loaded_q(tank, frequency_hz, amplitude, share):
    """Q = (w0/2) d(phase)/dw of the loop conductance at the oscillation."""
    omega = 2 * np.pi * frequency_hz
    step = 1e-4 * omega
    upper = loop_conductance(tank, omega + step, amplitude, share)
    lower = loop_conductance(tank, omega - step, amplitude, share)
    slope = np.angle(upper / lower) / (2 * step)
    return float(abs(omega / 2 * slope))


@dataclass
class Oscillation:
    frequency_hz: float
    amplitude_v: float
    ratio: complex
    parallel_ohm: float
    q: float
    power_w: float
    conductance_s: float
    share: float


def current_limited_amplitude_v(tail_a, parallel_ohm):
    """Peak differential swing (4/pi) I Rp of a pair that switches its whole tail current."""
    return 4 / math.pi * tail_a * parallel_ohm


def oscillate(tank, tails, band, start_v=TARGET_V, iterations=40, tolerance_v=1e-5):
    """Frequency and amplitude where the phase condition and the current-limited swing agree.

    tails holds the Gm1 and Gm2 tail currents; Gm2 is off in band 0.
    """
    tail1, tail2 = tails
    if tail1 <= 0:
        raise ModelError(f"tail current of Gm1 is {tail1:g} A")
    share = tail2 / tail1 if band else 0.0

    def settled_v(amplitude):
        mode = winning_mode(zero_phase_modes(tank, amplitude, share), band)
        if mode.conductance_s <= 0:
            raise ModelError(f"band {band}: lossless mode, the amplitude has no limit")
        return current_limited_amplitude_v(tail1, 1 / (2 * mode.conductance_s))

    # secant on the swing, which the blocks' admittance moves only a little
    previous = start_v
    amplitude = settled_v(previous)
    error_before = amplitude - previous
    for _ in range(iterations):
        error = settled_v(amplitude) - amplitude
        if abs(error) < tolerance_v:
            break
        slope = (error - error_before) / (amplitude - previous) if amplitude != previous else -1.0
        step = -error / slope if slope < 0 else error
        previous, error_before = amplitude, error
        amplitude = max(amplitude + step, 0.05)
    else:
        raise ModelError(f"band {band}: amplitude did not settle")
    mode = winning_mode(zero_phase_modes(tank, amplitude, share), band)
    conductance = mode.conductance_s
    power = 0.5 * amplitude ** 2 * conductance * (1 - share * mode.ratio.real)
    return Oscillation(mode.frequency_hz, amplitude, mode.ratio, 1 / (2 * conductance),
                       loaded_q(tank, mode.frequency_hz, amplitude, share), power,
                       conductance, share)


# calibration logic

def calibrate(above):
    """Tail code that rtl/calibration_fsm.sv settles on, and its steps.

    above(code) is the comparator's decision at a code. Returns the code,
    the shortfall flag and the trace as (state, code, above) tuples.
    """
    trace = []
    code = CODE_START
    probe = CODE_START

    # successive approximation
    while True:
        decision = bool(above(code))
        trace.append(("search", code, decision))
        kept = code & ~probe if decision else code
        if probe == 1:
            code = kept
            break
        probe >>= 1
        code = kept | probe

    # confirming compare
    decision = bool(above(code))
    trace.append(("confirm", code, decision))
    shortfall = False
    if not decision:
        if code == CODE_MAX:
            shortfall = True
        else:
            code += 1
    return code, shortfall, trace


def calibrated_code(amplitudes, target_v=TARGET_V):
    """calibrate() against a table of amplitude per tail code."""
    if len(amplitudes) != CODES:
        raise ModelError(f"{len(amplitudes)} amplitudes, one for each of {CODES} codes expected")
    return calibrate(lambda code: amplitudes[code] > target_v)


# phase noise, an estimate: ngspice has no periodic noise analysis

def leeson_dbc(offset_hz, frequency_hz, q, noise_factor, power_w, temperature_c):
    """Leeson: 10 log(2 F k T / Ps (1 + (f0 / (2 Q df))^2))."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    kelvin = temperature_c + CELSIUS
    floor = 2 * noise_factor * BOLTZMANN * kelvin / power_w
    return 10 * np.log10(floor * (1 + (frequency_hz / (2 * q * offset_hz)) ** 2))


def frequency_noise_dbc(offset_hz, frequency_noise_hz2):
    """Phase noise of a small frequency modulation: S_f / (2 fm^2), one-sided S_f in Hz^2/Hz."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return 10 * np.log10(np.asarray(frequency_noise_hz2, dtype=float) / (2 * offset_hz ** 2))


def noise_factor(core_noise_a2, conductance_s, temperature_c):
    """1 plus the core's noise current over the tank's own thermal noise 4kTG."""
    kelvin = temperature_c + CELSIUS
    return 1 + core_noise_a2 / (4 * BOLTZMANN * kelvin * conductance_s)


def total_dbc(*terms_dbc):
    """Power sum of phase noise terms in dBc/Hz."""
    return 10 * np.log10(sum(10 ** (np.asarray(term, dtype=float) / 10) for term in terms_dbc))


# block tables of one corner

@dataclass
class BankTable:
    """Admittance of one cap_bank between its ports, per code and frequency."""
    frequency_hz: np.ndarray
    admittance: np.ndarray  # [code, frequency]

    def at(self, code, frequency_hz):
        return (np.interp(frequency_hz, self.frequency_hz, self.admittance[code].real)
                + 1j * np.interp(frequency_hz, self.frequency_hz, self.admittance[code].imag))


@dataclass
class VaractorTable:
    """Large-signal capacitance and conductance of one varactor_pair, differential."""
    tune_v: np.ndarray
    amplitude_v: np.ndarray
    capacitance_f: np.ndarray  # [tune, amplitude]
    conductance_s: np.ndarray

    def at(self, tune_v, amplitude_v, omega):
        capacitance = interpolate_clamped(self.tune_v, self.capacitance_f, tune_v)
        conductance = interpolate_clamped(self.tune_v, self.conductance_s, tune_v)
        capacitance = interpolate_clamped(self.amplitude_v, capacitance, amplitude_v)
        conductance = interpolate_clamped(self.amplitude_v, conductance, amplitude_v)
        return conductance + 1j * omega * capacitance


@dataclass
class CoreTable:
    """Device admittance of the core and its loads in one band, without the limited currents.

    Held at two primary amplitudes; the diagonal follows the amplitude and
    the coupling terms (link, Gm2 devices) are taken from the first.
    """
    amplitude_v: np.ndarray
    admittance: np.ndarray  # [amplitude, 2, 2] at frequency_hz
    frequency_hz: float

    def at(self, amplitude_v, omega):
        admittance = interpolate_clamped(self.amplitude_v, self.admittance, amplitude_v)
        scale = np.asarray(omega, dtype=float)[..., None, None] / (2 * np.pi * self.frequency_hz)
        return admittance.real + 1j * admittance.imag * scale


def core_table(runs, frequency_hz, band):
    """CoreTable from three driven runs of the core in one band.

    Each run is (amplitude, ratio, j1, j2, tail1, tail2): the primary
    driven at amplitude, the secondary at ratio times the primary, and the
    fundamental currents into the core and its loads. The first two share
    an amplitude and give the 2x2 admittance; the third, at another
    amplitude, gives its diagonal there. The limited currents (2/pi) I/A
    are taken out, so that the model can put them back for any tail code.
    """
    if len(runs) != 3:
        raise ModelError(f"band {band}: {len(runs)} core runs, 3 expected")
    (a0, ra, j1a, j2a, i1a, i2a), (a0b, rb, j1b, j2b, i1b, i2b), (a1, rc, j1c, j2c, i1c, i2c) = runs
    if abs(a0 - a0b) > 1e-9 or abs(ra - rb) < 1e-3 or abs(a1 - a0) < 1e-3:
        raise ModelError(f"band {band}: core runs do not span two ratios and two amplitudes")
    on2 = 1.0 if band else 0.0

    def limited(tail, amplitude):
        return 2 / math.pi * tail / amplitude

    # two ratios at one amplitude: J = Y [1, r] A
    matrix = np.array([[1, ra], [1, rb]], dtype=complex)
    first = np.linalg.solve(matrix, np.array([j1a, j1b]) / a0)
    second = np.linalg.solve(matrix, np.array([j2a, j2b]) / a0)
    tail1 = 0.5 * (i1a + i1b)
    tail2 = 0.5 * (i2a + i2b) * on2
    base = np.array([[first[0] + limited(tail1, a0), first[1]],
                     [second[0] - limited(tail2, a0), second[1]]])

    # the other amplitude moves the diagonal only
    upper = base.copy()
    upper[0, 0] = j1c / a1 - base[0, 1] * rc + limited(i1c, a1)
    coupling = base[1, 0] + limited(i2c * on2, a1)
    upper[1, 1] = (j2c / a1 - coupling) / rc
    order = np.argsort([a0, a1])
    return CoreTable(np.array([a0, a1])[order], np.array([base, upper])[order], frequency_hz)


@dataclass
class DacTable:
    """Tail currents in A per code: [setting, code, tail], setting 0 low band without
    the extra leg, 1 low band with it (capcode 4 and up), 2 high band."""
    currents: np.ndarray

    def tails(self, band, capcode, tailcode):
        setting = 2 if band else (1 if capcode >= 4 else 0)
        tail1, tail2 = self.currents[setting, tailcode]
        return float(tail1), float(tail2) if band else 0.0


@dataclass
class Corner:
    """Every block table of one corner, and the model built on them."""
    name: str
    temperature_c: float
    bank: BankTable
    varactor: VaractorTable
    cores: dict
    dac: DacTable

    def tank(self, band, capcode, tune_v):
        core = self.cores[band]

        def devices(omega, amplitude):
            omega = np.asarray(omega, dtype=float)
            admittance = core.at(amplitude, omega).astype(complex)
            frequency = omega / (2 * np.pi)
            shunt = self.bank.at(capcode, frequency) + self.varactor.at(tune_v, amplitude, omega)
            # both varactors are taken at the primary's swing, a small error in band 0,
            # where the secondary swings about three quarters as much
            admittance[..., 0, 0] += shunt
            admittance[..., 1, 1] += shunt
            return admittance

        return Tank(devices)

    def oscillation(self, band, capcode, tune_v, tailcode):
        return oscillate(self.tank(band, capcode, tune_v), self.dac.tails(band, capcode, tailcode), band)

    def amplitudes_v(self, band, capcode, tune_v):
        return [self.oscillation(band, capcode, tune_v, code).amplitude_v for code in range(CODES)]

    def calibrated(self, band, capcode, tune_v):
        """Code the logic settles on, its trace and the oscillation there."""
        amplitudes = self.amplitudes_v(band, capcode, tune_v)
        code, shortfall, trace = calibrated_code(amplitudes)
        steps = [{"state": state, "code": step, "amplitude_v": amplitudes[step], "above": above}
                 for state, step, above in trace]
        return code, shortfall, steps, amplitudes, self.oscillation(band, capcode, tune_v, code)

    def tuning_point(self, band, frequency_hz, tailcode, tunes=(0.3, 1.5), middle=0.9):
        """Capacitor code and tuning voltage that reach frequency_hz, the voltage nearest mid range."""
        best = None
        for capcode in range(CODES):
            ends = [self.oscillation(band, capcode, tune, tailcode).frequency_hz for tune in tunes]
            if not min(ends) <= frequency_hz <= max(ends):
                continue
            low, high = tunes
            for _ in range(30):
                tune = 0.5 * (low + high)
                reached = self.oscillation(band, capcode, tune, tailcode).frequency_hz
                # frequency rises with the tuning voltage
                if reached < frequency_hz:
                    low = tune
                else:
                    high = tune
            tune = 0.5 * (low + high)
            if best is None or abs(tune - middle) < abs(best[1] - middle):
                best = (capcode, tune)
        if best is None:
            raise ModelError(f"band {band}: {frequency_hz / 1e9:g} GHz is out of the model's range")
        return best
