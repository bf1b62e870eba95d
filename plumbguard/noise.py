import math
import re
from dataclasses import dataclass

import numpy as np

from . import spice

T0 = 290.0
K_BOLTZMANN = 1.380649e-23

MIN_POINTS = 4
# factors printed with seven digits carry about 1e-6 relative error, and the fitted coefficients
# can move by the condition number times that, so 1e4 keeps them within 1 %
MAX_CONDITION = 1e4

NOISE_BENCH = spice.BENCHES / "noise_passive.spice"
BENCH_SECONDS = 60
FORMS = ("y", "z", "chain")
NODE = re.compile(r"^[A-Za-z0-9_]+$")
BENCH_NAMES = re.compile(r"\b(bench_\w*|[vrlc]bench\w*)", re.IGNORECASE)
GROUND = ("0", "gnd")

# alter cannot remove an element, so for X >= 0 the capacitor stays at 1 nF and the inductor
# also cancels its reactance, because a 1 F capacitor beside the inductor cost ngspice digits
# (F off by 3.8e-5)
IDLE_CAPACITANCE_F = 1e-9


def kelvin(temp_c):
    return temp_c + 273.15


class NoiseError(Exception):
    pass


def _finite_complex(value):
    return math.isfinite(value.real) and math.isfinite(value.imag)


@dataclass(frozen=True)
class Parameters:
    fmin: float
    rn: float
    yopt: complex

    def __post_init__(self):
        for name in ("fmin", "rn"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value):
                raise NoiseError(f"{name} must be a finite real number, got {value!r}")
        if not isinstance(self.yopt, (int, float, complex, np.number)) or isinstance(self.yopt, bool) \
                or not _finite_complex(complex(self.yopt)):
            raise NoiseError(f"yopt must be a finite complex admittance, got {self.yopt!r}")
        object.__setattr__(self, "fmin", float(self.fmin))
        object.__setattr__(self, "rn", float(self.rn))
        object.__setattr__(self, "yopt", complex(self.yopt))

        if self.fmin < 1.0:
            raise NoiseError(f"Fmin = {self.fmin:.6g} is below 1, which no two-port can reach")
        if self.rn < 0.0:
            raise NoiseError(f"Rn = {self.rn:.6g} ohm is negative")
        if self.yopt.real < 0.0:
            raise NoiseError(f"Gopt = {self.yopt.real:.6g} S is negative")

    def factor(self, ys):
        ys = np.asarray(ys, dtype=complex)
        if not np.all(np.isfinite(ys)) or np.any(ys.real <= 0.0):
            raise NoiseError("source admittances must be finite with a conductance above zero")
        factor = self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2
        return float(factor) if factor.ndim == 0 else factor

    def figure_db(self, ys):
        return 10.0 * np.log10(self.factor(ys))

    @property
    def fmin_db(self):
        return 10.0 * math.log10(self.fmin)

    @property
    def zopt(self):
        if self.yopt == 0:
            raise NoiseError("Yopt is zero, so Zopt is not finite")
        return 1.0 / self.yopt

    def scaled(self, count):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise NoiseError(f"count must be a whole number of devices from 1, got {count!r}")
        return Parameters(self.fmin, self.rn / count, self.yopt * count)


# fit

def _design(admittances):
    gs, bs = admittances.real, admittances.imag
    return np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1.0 / gs, bs / gs])


def _checked_admittances(admittances):
    try:
        admittances = np.asarray(admittances, dtype=complex)
    except (TypeError, ValueError):
        raise NoiseError("source admittances must be complex numbers") from None
    if admittances.ndim != 1:
        raise NoiseError(f"source admittances must be a list, got shape {admittances.shape}")
    if not np.all(np.isfinite(admittances)):
        raise NoiseError("a source admittance is not finite")
    if np.any(admittances.real <= 0.0):
        worst = admittances.real.min()
        raise NoiseError(f"a source conductance is {worst:.6g} S, and every Gs must be above zero")
    return admittances


def condition(admittances):
    """Condition number of the fit's design matrix with its columns scaled to unit length."""
    design = _design(_checked_admittances(admittances))
    design = design / np.linalg.norm(design, axis=0)
    singular = np.linalg.svd(design, compute_uv=False)
    return math.inf if singular[-1] == 0.0 else float(singular[0] / singular[-1])


def fit(admittances, factors):
    """Fmin, Rn and Yopt from noise factors at four or more source admittances, fitted as
    F = A + B Gs + (C + B Bs^2 + D Bs) / Gs by linear least squares."""
    admittances = _checked_admittances(admittances)
    try:
        factors = np.asarray(factors, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("noise factors must be real numbers") from None
    if factors.shape != admittances.shape:
        raise NoiseError(f"{admittances.size} source admittances but {factors.size} noise factors")
    if admittances.size < MIN_POINTS:
        raise NoiseError(f"the fit needs at least {MIN_POINTS} source admittances, got {admittances.size}")
    if not np.all(np.isfinite(factors)):
        raise NoiseError(f"noise factor {factors[~np.isfinite(factors)][0]} is not finite")
    if np.any(factors < 1.0):
        raise NoiseError(f"noise factor {factors.min():.6g} is below 1")

    # conditioning
    design = _design(admittances)
    scale = np.linalg.norm(design, axis=0)
    design = design / scale
    singular = np.linalg.svd(design, compute_uv=False)
    rank = int(np.sum(singular > singular[0] * design.shape[0] * np.finfo(float).eps))
    if rank < 4:
        raise NoiseError(f"the {admittances.size} source admittances leave the fit singular "
                         f"(rank {rank} of 4), so they must differ in both Gs and Bs")
    spread = singular[0] / singular[-1]
    if spread > MAX_CONDITION:
        raise NoiseError(f"the source admittances leave the fit ill-conditioned "
                         f"(condition number {spread:.3g} above {MAX_CONDITION:g})")

    # coefficients
    solution, *_ = np.linalg.lstsq(design, factors, rcond=None)
    a, b, c, d = solution / scale
    if b <= 0.0:
        raise NoiseError(f"the fit gives Rn = {b:.6g} ohm, which is not above zero")
    discriminant = 4.0 * b * c - d ** 2
    if discriminant <= 0.0:
        raise NoiseError(f"the fit gives 4 B C - D^2 = {discriminant:.6g}, so Gopt is not real")
    return Parameters(a + math.sqrt(discriminant), b, complex(math.sqrt(discriminant), -d) / (2.0 * b))


def factor_from_input_noise(input_noise_v, source_resistance_ohm):
    """Noise factor from ngspice's inoise_spectrum in V/sqrt(Hz), referred to a source whose
    resistive part is at T0.

    Hold that resistor at T0 with dtemp = T0 minus the circuit temperature: ngspice 45 takes an
    instance temp= in noise as an offset from tnom, so temp=16.85 reads 317 K."""
    for name, value in (("input noise", input_noise_v), ("source resistance", source_resistance_ohm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0.0:
            raise NoiseError(f"{name} must be a finite number above zero, got {value!r}")
    return input_noise_v ** 2 / (4.0 * K_BOLTZMANN * T0 * source_resistance_ohm)


# correlation matrices, normalised to one-sided spectral densities (a resistor has 4 k T R in V^2/Hz)

def _matrix(value, what):
    matrix = np.asarray(value, dtype=complex)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise NoiseError(f"{what} must be a finite 2x2 matrix")
    return matrix


def _form(form):
    if form not in FORMS:
        raise NoiseError(f"unknown two-port form '{form}', expected one of {', '.join(FORMS)}")
    return form


def chain_correlation(parameters):
    rn, yopt = parameters.rn, parameters.yopt
    cross = (parameters.fmin - 1.0) / 2.0 - rn * yopt.conjugate()
    return 4.0 * K_BOLTZMANN * T0 * np.array([[rn, cross], [cross.conjugate(), rn * abs(yopt) ** 2]])


def parameters_from_chain(correlation):
    c = _matrix(correlation, "chain correlation") / (4.0 * K_BOLTZMANN * T0)
    if np.linalg.eigvalsh((c + c.conj().T) / 2.0).min() < -1e-12 * abs(np.trace(c)):
        raise NoiseError("chain correlation is not positive semidefinite")
    rn = c[0, 0].real
    if rn <= 0.0:
        raise NoiseError("chain correlation has no input noise voltage, so Yopt is not finite")
    bopt = c[0, 1].imag / rn

    # fully correlated sources can leave this a rounding error below zero
    gopt = math.sqrt(max(c[1, 1].real / rn - bopt ** 2, 0.0))
    return Parameters(1.0 + 2.0 * (c[0, 1].real + rn * gopt), rn, complex(gopt, bopt))


def factor_from_chain(correlation, zs):
    c = _matrix(correlation, "chain correlation")
    zs = np.asarray(zs, dtype=complex)
    if not np.all(np.isfinite(zs)) or np.any(zs.real <= 0.0):
        raise NoiseError("source impedances must be finite with a resistance above zero")
    added = c[0, 0].real + 2.0 * (c[0, 1] * zs.conj()).real + c[1, 1].real * np.abs(zs) ** 2
    factor = 1.0 + added / (4.0 * K_BOLTZMANN * T0 * zs.real)
    return float(factor) if factor.ndim == 0 else factor


# representations

def _divide(matrix, index, name):
    value = matrix[index]
    if value == 0:
        raise NoiseError(f"{name} is zero, so the two-port has no such representation")
    return value


def _to_chain(matrix, form):
    if form == "chain":
        return matrix
    det = np.linalg.det(matrix)
    if form == "y":
        y21 = _divide(matrix, (1, 0), "Y21")
        return np.array([[-matrix[1, 1], -1.0], [-det, -matrix[0, 0]]]) / y21
    z21 = _divide(matrix, (1, 0), "Z21")
    return np.array([[matrix[0, 0], det], [1.0, matrix[1, 1]]]) / z21


def _from_chain(a, form):
    if form == "chain":
        return a
    det = np.linalg.det(a)
    if form == "y":
        a12 = _divide(a, (0, 1), "A12")
        return np.array([[a[1, 1], -det], [-1.0, a[0, 0]]]) / a12
    a21 = _divide(a, (1, 0), "A21")
    return np.array([[a[0, 0], det], [1.0, a[1, 1]]]) / a21


def _chain_transform(a, form):
    """T with [en, in] = T x, x being the noise sources of the given form."""
    if form == "chain":
        return np.eye(2, dtype=complex)
    if form == "y":
        return np.array([[0.0, a[0, 1]], [1.0, a[1, 1]]])
    return np.array([[1.0, -a[0, 0]], [0.0, -a[1, 0]]])


def convert(matrix, correlation, source, target):
    """A two-port and its correlation matrix from one of the forms y, z and chain to another."""
    matrix = _matrix(matrix, f"{_form(source)} matrix")
    correlation = _matrix(correlation, f"{source} correlation")
    a = _to_chain(matrix, source)
    into = _chain_transform(a, source)
    chain = into @ correlation @ into.conj().T
    converted = _from_chain(a, _form(target))
    back = np.linalg.inv(_chain_transform(a, target))
    return converted, back @ chain @ back.conj().T


# passive networks

def passive(matrix, form, temperature_k):
    """Correlation matrix of a passive two-port held at one temperature, given in y or z form."""
    matrix = _matrix(matrix, f"{form} matrix")
    if form not in ("y", "z"):
        raise NoiseError(f"a passive correlation is formed from a y or z matrix, not '{form}'")
    if not math.isfinite(temperature_k) or temperature_k < 0.0:
        raise NoiseError(f"temperature must be finite kelvin from zero, got {temperature_k!r}")
    return 2.0 * K_BOLTZMANN * temperature_k * (matrix + matrix.conj().T)


def _element(value, what):
    value = complex(value)
    if not _finite_complex(value) or value.real < 0.0:
        raise NoiseError(f"{what} must be finite with a real part from zero, got {value}")
    return value


def series_element(z, temperature_k):
    """Chain matrix and chain correlation of an impedance in the signal path."""
    z = _element(z, "series impedance")
    return np.array([[1.0, z], [0.0, 1.0]], dtype=complex), \
        np.array([[4.0 * K_BOLTZMANN * temperature_k * z.real, 0.0], [0.0, 0.0]], dtype=complex)


def shunt_element(y, temperature_k):
    """Chain matrix and chain correlation of an admittance across the signal path."""
    y = _element(y, "shunt admittance")
    return np.array([[1.0, 0.0], [y, 1.0]], dtype=complex), \
        np.array([[0.0, 0.0], [0.0, 4.0 * K_BOLTZMANN * temperature_k * y.real]], dtype=complex)


def feedback_element(z, temperature_k):
    """Z matrix and its correlation of an impedance in the common return of both ports,
    such as a source inductor."""
    z = _element(z, "feedback impedance")
    matrix = np.full((2, 2), z, dtype=complex)
    return matrix, passive(matrix, "z", temperature_k)


# connections

def parallel(*ports):
    """Parallel connection of (Y, C_Y) pairs."""
    return sum(_matrix(y, "y matrix") for y, _ in ports), sum(_matrix(c, "y correlation") for _, c in ports)


def series(*ports):
    """Series connection of (Z, C_Z) pairs."""
    return sum(_matrix(z, "z matrix") for z, _ in ports), sum(_matrix(c, "z correlation") for _, c in ports)


def cascade(*ports):
    """Cascade of (A, C_A) pairs, first port at the source."""
    if not ports:
        raise NoiseError("a cascade needs at least one two-port")
    a, c = (_matrix(part, "chain") for part in ports[0])
    for following, correlation in ports[1:]:
        c = c + a @ _matrix(correlation, "chain correlation") @ a.conj().T
        a = a @ _matrix(following, "chain matrix")
    return a, c


# ngspice measurement

def _points(impedances, frequency_hz, output_node):
    omega = 2.0 * math.pi * frequency_hz
    lines = []
    for index, zs in enumerate(impedances):
        if zs.imag < 0.0:
            inductance, capacitance = 0.0, -1.0 / (omega * zs.imag)
        else:
            inductance, capacitance = (zs.imag + 1.0 / (omega * IDLE_CAPACITANCE_F)) / omega, IDLE_CAPACITANCE_F
        lines += [
            f"alter rbench resistance={zs.real!r}",
            f"alter lbench inductance={inductance!r}",
            f"alter cbench capacitance={capacitance!r}",
            f"noise v({output_node}) vbench lin 1 {frequency_hz!r} {frequency_hz!r}",
            f"let inoise_{index} = inoise_spectrum",
            f"print inoise_{index}",
        ]
    return "\n".join(lines)


def measure(body, input_node, output_node, impedances, frequency_hz, run_root,
            timeout_s=BENCH_SECONDS, temp_c=27.0, load_ohm=50.0, kit="ihp-sg13g2"):
    """Noise factor of the two-port in body, between input_node, output_node and ground, at one
    frequency for each source impedance R + jX. The source resistor is held at T0, and the rest
    of the circuit is at temp_c. A series capacitor forms a negative X, so body must bias its own
    input node."""
    try:
        impedances = [complex(zs) for zs in impedances]
    except (TypeError, ValueError):
        raise NoiseError("source impedances must be complex numbers") from None
    if not impedances:
        raise NoiseError("no source impedances given")
    for zs in impedances:
        if not _finite_complex(zs) or zs.real <= 0.0:
            raise NoiseError(f"source impedance {zs} must be finite with a resistance above zero")
    for name, value in (("frequency", frequency_hz), ("load", load_ohm)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0.0:
            raise NoiseError(f"{name} must be a finite number above zero, got {value!r}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise NoiseError(f"temp_c must be a finite temperature, got {temp_c!r}")
    for node in (input_node, output_node):
        if not isinstance(node, str) or not NODE.match(node) or node.lower() in GROUND:
            raise NoiseError(f"node '{node}' must be a plain name other than ground")
    if input_node.lower() == output_node.lower():
        raise NoiseError(f"input and output are the same node '{input_node}'")
    clash = BENCH_NAMES.search(body)
    if clash:
        raise NoiseError(f"body uses '{clash.group(0)}', a name the testbench keeps for itself")
    if not NOISE_BENCH.is_file():
        raise NoiseError(f"testbench {NOISE_BENCH} does not exist")

    deck = spice.fill(NOISE_BENCH.read_text(), {
        "body": body,
        "input": input_node,
        "output": output_node,
        "load": repr(float(load_ohm)),
        "temp": repr(float(temp_c)),
        "source_dtemp": repr(T0 - kelvin(float(temp_c))),
        "points": _points(impedances, float(frequency_hz), output_node),
    })
    wanted = [f"inoise_{index}" for index in range(len(impedances))]
    values = spice.run(deck, run_root, timeout_s, wanted, name="noise", kit=kit)
    return np.array([factor_from_input_noise(values[name], zs.real) for name, zs in zip(wanted, impedances)])
