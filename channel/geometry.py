"""Stripline cross-section of the package traces and its RLGC per unit length."""

import math
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
LIGHT = 1 / math.sqrt(MU0 * EPS0)


@dataclass(frozen=True)
class Stripline:
    """Edge-coupled traces centred between two ground planes in one dielectric (SI units)."""

    width: float
    thickness: float
    spacing: float
    plane_separation: float
    permittivity: float
    loss_tangent: float
    conductivity: float
    roughness: float
    length: float


# Fine-line build-up layer of an organic package, traces at 10 um pitch
# The roughness is that of treated copper on a build-up film, comparable to the skin depth at 8 GHz.
PACKAGE = Stripline(
    width=4e-6,
    thickness=3e-6,
    spacing=6e-6,
    plane_separation=14e-6,
    permittivity=3.3,
    loss_tangent=0.02,
    conductivity=5.8e7,
    roughness=0.9e-6,
    length=12.5e-3,
)


def elliptic_k(modulus):
    """Complete elliptic integral of the first kind K(k), by the arithmetic-geometric mean."""
    a, b = 1.0, math.sqrt(1.0 - modulus * modulus)
    for _ in range(40):
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def ratio_k(modulus):
    """K(k')/K(k) with k' the complementary modulus."""
    return elliptic_k(math.sqrt(1.0 - modulus * modulus)) / elliptic_k(modulus)


def self_capacitance(line):
    """Capacitance to both planes of one isolated thick trace, F/m (Cohn, w/(b-t) >= 0.35).

    C = eps (4 w/(b-t) + 4 Cf/eps), with the fringing term of one corner
    Cf/eps = (1/pi) [2/(1-x) ln(1/(1-x) + 1) - (1/(1-x) - 1) ln(1/(1-x)^2 - 1)], x = t/b.
    """
    eps = EPS0 * line.permittivity
    b, t, w = line.plane_separation, line.thickness, line.width
    if w / (b - t) < 0.35:
        raise ValueError("trace too narrow for the wide-strip capacitance formula")
    x = t / b
    fringe = (2 / (1 - x) * math.log(1 / (1 - x) + 1) - (1 / (1 - x) - 1) * math.log(1 / (1 - x) ** 2 - 1)) / math.pi
    return eps * (4 * w / (b - t) + 4 * fringe)


def coupling_coefficient(line):
    """Share of a trace's capacitance that goes to its neighbour, (Co - Ce)/(Co + Ce).

    Even and odd modes of zero-thickness edge-coupled stripline (Cohn):
    C/eps = 4 K(k)/K(k'), ke = tanh(pi w/2b) tanh(pi (w+s)/2b), ko = tanh(pi w/2b) coth(pi (w+s)/2b).
    """
    b, w, s = line.plane_separation, line.width, line.spacing
    even = math.tanh(math.pi * w / (2 * b)) * math.tanh(math.pi * (w + s) / (2 * b))
    odd = math.tanh(math.pi * w / (2 * b)) / math.tanh(math.pi * (w + s) / (2 * b))
    c_even, c_odd = 1 / ratio_k(even), 1 / ratio_k(odd)
    return (c_odd - c_even) / (c_odd + c_even)


def capacitance_matrix(line, count):
    """Maxwell capacitance matrix of count traces in a row, F/m, neighbours coupled.

    Every trace keeps the total capacitance of an isolated trace, and each neighbour takes its
    share of it, so the middle trace has less capacitance to the planes. The thick sidewalls add a
    parallel-plate term eps t/s to each neighbour pair, on top of the zero-thickness share. Traces
    two apart are shielded by the one between them and left uncoupled.
    """
    eps = EPS0 * line.permittivity
    total = self_capacitance(line)
    mutual = coupling_coefficient(line) * total + eps * line.thickness / line.spacing
    matrix = np.zeros((count, count))
    for i in range(count):
        matrix[i, i] = total
        if i + 1 < count:
            matrix[i, i + 1] = matrix[i + 1, i] = -mutual
    return matrix


def inductance_matrix(line, count):
    """External inductance matrix, H/m: L = mu eps C^-1, exact for TEM in one dielectric."""
    return MU0 * EPS0 * line.permittivity * np.linalg.inv(capacitance_matrix(line, count))


def impedance(line):
    """Characteristic impedance of one isolated trace, ohm."""
    return math.sqrt(line.permittivity) / (LIGHT * self_capacitance(line))


def dc_resistance(line):
    """Series resistance per metre at DC; the wide planes add little."""
    return 1 / (line.conductivity * line.width * line.thickness)


def skin_depth(line, frequency):
    return np.sqrt(1 / (math.pi * frequency * MU0 * line.conductivity))


def resistance(line, frequency):
    """Series resistance per metre, traces and planes, ohm/m.

    High-frequency part from the incremental-inductance rule for stripline (Pozar, Microwave
    Engineering, Section 3.7), alpha_c = 2.7e-3 Rs er Z0 A / (30 pi (b-t)) with
    A = 1 + 2w/(b-t) + (1/pi)(b+t)/(b-t) ln((2b-t)/t), so R = 2 Z0 alpha_c. Roughness multiplies it by
    the Hammerstad factor 1 + (2/pi) atan(1.4 (delta_rms/skin depth)^2). DC and skin parts are joined
    as sqrt(Rdc^2 + Rac^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    b, t, w = line.plane_separation, line.thickness, line.width
    z0 = impedance(line)
    surface = np.sqrt(math.pi * frequency * MU0 / line.conductivity)
    shape = 1 + 2 * w / (b - t) + (b + t) / (b - t) * math.log((2 * b - t) / t) / math.pi
    alpha = 2.7e-3 * surface * line.permittivity * z0 * shape / (30 * math.pi * (b - t))
    depth = skin_depth(line, np.maximum(frequency, 1.0))
    rough = 1 + 2 / math.pi * np.arctan(1.4 * (line.roughness / depth) ** 2)
    skin = 2 * z0 * alpha * rough
    return np.sqrt(dc_resistance(line) ** 2 + skin ** 2)


def conductance(line, frequency, capacitance):
    """Shunt conductance per metre of a capacitance per metre, G = 2 pi f C tan(delta)."""
    return 2 * math.pi * np.asarray(frequency, dtype=float) * capacitance * line.loss_tangent
