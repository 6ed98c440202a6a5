"""Lumped RLGC ladder of the package traces and its frequency response."""

import math
from dataclasses import dataclass

import numpy as np

from . import geometry

# Corner frequencies of the fitted branches, Hz
SKIN_CORNERS = (0.7e9, 2e9, 6e9, 18e9, 54e9)
DIELECTRIC_CORNERS = (1e9, 6e9, 36e9)
FIT_BAND = (0.05e9, 25e9)
# The shunt capacitance equals the geometric value at this frequency.
MATCH_FREQUENCY = 8e9


@dataclass(frozen=True)
class Ladder:
    """Section values of count coupled traces; every section is a series part then a shunt part.

    skin holds (R, L) pairs, each an R in parallel with an L, in series with the DC resistance.
    dielectric holds (conductance, capacitance) per farad of line capacitance, each an R-C branch
    beside the capacitance it belongs to.
    """

    count: int
    sections: int
    section_length: float
    resistance: float
    skin: tuple
    inductance: np.ndarray
    capacitance: np.ndarray
    dielectric: tuple

    @property
    def section_delay(self):
        return math.sqrt(self.inductance[0, 0] * self.capacitance[0, 0])


def nonnegative_fit(basis, target):
    """Least squares with every weight at or above zero (Lawson and Hanson's active set)."""
    rows, columns = basis.shape
    weights = np.zeros(columns)
    free = np.zeros(columns, dtype=bool)
    for _ in range(10 * columns):
        gradient = basis.T @ (target - basis @ weights)
        if free.all() or gradient[~free].max() <= 1e-12 * np.abs(gradient).max():
            return weights
        free[np.argmax(np.where(free, -np.inf, gradient))] = True
        while True:
            trial = np.zeros(columns)
            trial[free] = np.linalg.lstsq(basis[:, free], target, rcond=None)[0]
            if trial[free].min() > 0:
                weights = trial
                break
            blocked = free & (trial <= 0)
            step = np.min(weights[blocked] / (weights[blocked] - trial[blocked]))
            weights = weights + step * (trial - weights)
            free &= weights > 1e-15
    raise ValueError("branch fit did not converge")


def fit_skin(line, length):
    """R||L branches whose real part adds to the DC resistance to follow R(f) of a length of trace."""
    frequency = np.geomspace(*FIT_BAND, 200)
    dc = geometry.dc_resistance(line) * length
    target = geometry.resistance(line, frequency) * length - dc
    ratio = (frequency[:, None] / np.array(SKIN_CORNERS)[None, :]) ** 2
    weights = nonnegative_fit(ratio / (1 + ratio) / target[:, None], np.ones_like(frequency))
    return dc, tuple((r, r / (2 * math.pi * corner)) for r, corner in zip(weights, SKIN_CORNERS) if r > 0)


def fit_dielectric(line):
    """R-C branches per farad whose conductance follows 2 pi f tan(delta) on one farad."""
    frequency = np.geomspace(*FIT_BAND, 200)
    omega = 2 * math.pi * frequency
    target = geometry.conductance(line, frequency, 1.0)
    tau = 1 / (2 * math.pi * np.array(DIELECTRIC_CORNERS))
    product = (omega[:, None] * tau[None, :]) ** 2
    weights = nonnegative_fit(product / (1 + product) / target[:, None], np.ones_like(frequency))
    return tuple((g, g * t) for g, t in zip(weights, tau) if g > 0)


def dielectric_capacitance(dielectric, frequency):
    """Capacitance per farad that the R-C branches add at a frequency."""
    omega = 2 * math.pi * frequency
    return sum(c / (1 + (omega * c / g) ** 2) for g, c in dielectric)


def build(line=geometry.PACKAGE, count=3, sections=16):
    """Ladder of count traces of the given cross-section, split into equal sections."""
    length = line.length / sections
    resistance, skin = fit_skin(line, length)
    dielectric = fit_dielectric(line)
    capacitance = geometry.capacitance_matrix(line, count)
    inductance = geometry.inductance_matrix(line, count)
    # take the branches' own capacitance out, so the total matches the geometry at 8 GHz
    main = capacitance / (1 + dielectric_capacitance(dielectric, MATCH_FREQUENCY))
    return Ladder(count, sections, length, resistance, skin, inductance * length, main * length, dielectric)


def series_impedance(ladder, frequency):
    """Series impedance matrix of one section, shape (frequencies, count, count)."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    own = ladder.resistance + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in ladder.skin)
    eye = np.eye(ladder.count)
    return own[:, None, None] * eye + 1j * omega[:, None, None] * ladder.inductance


def shunt_admittance(ladder, frequency):
    """Shunt admittance matrix of one section; each capacitance carries its dielectric branches."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    per_farad = 1j * omega + sum(1j * omega * c * g / (g + 1j * omega * c) for g, c in ladder.dielectric)
    return per_farad[:, None, None] * ladder.capacitance


def chain_matrix(ladder, frequency):
    """ABCD matrix of the whole ladder, shape (frequencies, 2 count, 2 count)."""
    n = ladder.count
    z = series_impedance(ladder, frequency)
    y = shunt_admittance(ladder, frequency)
    size = len(z)
    eye = np.broadcast_to(np.eye(n), (size, n, n))
    zero = np.zeros((size, n, n), dtype=complex)
    series = np.block([[eye, z], [zero, eye]])
    shunt = np.block([[eye, zero], [y, eye]])
    section = series @ shunt
    total = np.broadcast_to(np.eye(2 * n, dtype=complex), section.shape).copy()
    for _ in range(ladder.sections):
        total = total @ section
    return total


def terminated(ladder, frequency, driven, source=50.0, load=50.0):
    """Near- and far-end voltages of every trace for a 1 V source behind source ohms on one trace.

    Every trace has the source resistance at its near end and the load resistance at its far end.
    Returns two arrays of shape (frequencies, count).
    """
    n = ladder.count
    chain = chain_matrix(ladder, frequency)
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    near = a * load + b
    drive = near + source * (c * load + d)
    emf = np.zeros(n, dtype=complex)
    emf[driven] = 1.0
    current = np.linalg.solve(drive, np.broadcast_to(emf, (len(frequency), n))[..., None])[..., 0]
    return (near @ current[..., None])[..., 0], load * current


def s_parameters(ladder, frequency, victim=1, aggressor=0):
    """Victim S21 and the near- and far-end crosstalk from one aggressor, 50 ohm throughout."""
    near, far = terminated(ladder, np.asarray(frequency, dtype=float), aggressor)
    _, through = terminated(ladder, np.asarray(frequency, dtype=float), victim)
    return {"s21": 2 * through[:, victim], "next": 2 * near[:, victim], "fext": 2 * far[:, victim]}


def pulse_response(ladder, waveform, step, points, driven=1):
    """Far-end voltages of every trace for a source EMF, by inverse FFT of the terminated ladder.

    waveform lists (time, volt) corners of a piecewise-linear EMF behind 50 ohm on the driven trace;
    the result has points samples of the given step, shape (points, count).
    """
    time = np.arange(points) * step
    corners = np.array(waveform, dtype=float)
    emf = np.interp(time, corners[:, 0], corners[:, 1], right=corners[-1, 1])
    frequency = np.fft.rfftfreq(points, step)
    spectrum = np.fft.rfft(emf)
    response = np.zeros((len(frequency), ladder.count), dtype=complex)
    # the ladder at DC is a resistor network, so evaluate it just above zero
    _, far = terminated(ladder, np.maximum(frequency, 1.0), driven)
    response[:] = far
    return time, np.fft.irfft(spectrum[:, None] * response, n=points, axis=0)


def crosstalk_figures(ladder, bit=62.5e-12, edge=15e-12, step=0.25e-12, points=16384):
    """Main cursor and far-end crosstalk of one bit, both aggressors switching in step with the victim.

    Every figure is a share of the victim's settled level (the sum of its cursors). Returns the
    main cursor, the crosstalk at the victim's sampling point (its pulse peak) and the sum of the
    crosstalk cursor magnitudes around it.
    """
    start = 20e-12
    pulse = [(0, 0), (start, 0), (start + edge, 1), (start + bit, 1), (start + bit + edge, 0)]
    _, victim = pulse_response(ladder, pulse, step, points, driven=1)
    _, first = pulse_response(ladder, pulse, step, points, driven=0)
    _, second = pulse_response(ladder, pulse, step, points, driven=2)
    aggressors = first[:, 1] + second[:, 1]
    peak = int(np.argmax(victim[:, 1]))
    stride = int(round(bit / step))
    cursors = np.arange(peak % stride, points, stride)
    settled = victim[cursors, 1].sum()
    return {
        "main_cursor": victim[peak, 1] / settled,
        "crosstalk_at_sample": aggressors[peak] / settled,
        "crosstalk_cursor_sum": np.abs(aggressors[cursors]).sum() / settled,
    }
