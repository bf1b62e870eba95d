import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .kit import check_kit

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OCTAGON = 8 * math.tan(math.pi / 8)

# SG13G2 Process Specification Rev. 1.2: sheet resistance and temperature coefficients (2.13),
# via resistance (2.14), layer thicknesses (2.16), area capacitance (2.17), permittivities (1.1),
# substrate resistivity (2.13), measurement temperature (1.2)
TOPMETAL2_SHEET_OHM = 11e-3
TOPMETAL1_SHEET_OHM = 18e-3
TOPMETAL2_TC1 = 3800e-6
TOPMETAL1_TC1 = 3700e-6
TOPVIA2_OHM = 1.1
TOPMETAL2_THICKNESS_UM = 3.0
TOPMETAL1_THICKNESS_UM = 2.0
TOPMETAL2_TOPMETAL1_AF_UM2 = 13.0
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9
SUBSTRATE_OHM_M = 0.50
NOMINAL_C = 27.0

# dielectric between the silicon surface and each metal's bottom: field oxide (TSTI 400 nm), then
# TILD0 640, TMET1 420, four of (TILDn 540 + TMETn 490), TILDTM1 850, and for TopMetal2 also
# TTM1 2000 and TILTM2 2800 nm (2.16)
FIELD_OXIDE_UM = 0.40
TOPMETAL1_TOPMETAL2_UM = 2.8
TOPMETAL1_HEIGHT_UM = FIELD_OXIDE_UM + 0.640 + 0.420 + 4 * (0.540 + 0.490) + 0.850
TOPMETAL2_HEIGHT_UM = TOPMETAL1_HEIGHT_UM + TOPMETAL1_THICKNESS_UM + TOPMETAL1_TOPMETAL2_UM

# inductor2 PCell of the kit's SG13_dev library: its minimum width and space, the grid its
# parameters snap to, the 10 nm added to every turn pitch, each feed strip's length from its
# drawn end to the outer turn, the marker's clearance round the outer turn, and its via array pitch
MIN_WIDTH_UM = 2.0
MIN_SPACE_UM = 2.1
PCELL_GRID_UM = 0.005
PITCH_EXTRA_UM = 0.01
LEAD_UM = 31.0
MARKER_CLEARANCE_UM = 30.01
VIA_PITCH_UM = 1.96

# own limits: TopMetal2 wider than 30 um needs slits outside an IND marker (SG13G2 Layout Rules
# Rev. 0.4, 7.3, Slt.c), and the leads leave the marker; the proximity term was compared with
# the filament solve up to four turns
MAX_WIDTH_UM = 30.0
MAX_TURNS = 4

# equivalent wire of a rectangular strip (see doc/spiral.rst): shell boundaries as fractions of
# its radius, outermost first, and the proximity coefficient of neighbouring turns
SHELLS = (0.0, 0.015, 0.04, 0.09, 0.18, 0.33, 0.6, 1.0)
PROXIMITY = 0.105

# TopMetal2's fringe field runs partly through the passivation and the air above it, so its
# fringe term takes this permittivity, chosen from 2D solves of single strips (doc/spiral.rst);
# TopMetal1 lies under 2.8 um of oxide and keeps the oxide's
TOPMETAL2_FRINGE_PERMITTIVITY = 3.3

# modified Wheeler coefficients for an octagon (Mohan et al., JSSC 1999, Table I)
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55

# radius of the circle of an octagon's area over its flat-to-flat diameter, and the geometric
# mean distance of a rectangle's cross-section over its width plus thickness (Grover)
EQUAL_AREA = math.sqrt(2 * (math.sqrt(2) - 1) / math.pi)
GMD_FACTOR = 0.2235

FREQUENCY_HZ = 24e9

# ngspice refuses a zero resistor, so a spiral with no vias keeps this in their place
NO_VIAS_OHM = 1e-6


class SpiralError(Exception):
    pass


def grid_fix(value_um):
    """The PCell's GridFix: down to the 5 nm grid, with its own rounding allowance."""
    return math.floor(value_um / PCELL_GRID_UM + 0.001) * PCELL_GRID_UM


def minimum_d(w_um, s_um, turns):
    """Smallest inner diameter that the PCell draws; it raises any smaller d to this silently."""
    root2 = math.sqrt(2)
    if turns == 1:
        return grid_fix((s_um + 2 * w_um) * (1 + root2) / 2 + 0.02) * 2
    if turns == 2:
        return grid_fix((grid_fix(w_um / root2 + s_um / 2) + grid_fix(s_um * 0.4143) + 0.02 + w_um)
                        * 2 * (1 + root2) + 0.01)
    return grid_fix(((grid_fix(w_um / root2 + s_um / 2) + grid_fix(s_um * 0.4143)) * 2
                     + 2 * s_um + 4 * w_um) * (1 + root2))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiralError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _on_grid(value_um, step_um, name):
    count = round(value_um / step_um)
    if abs(count * step_um - value_um) > 1e-6:
        raise SpiralError(f"{name} = {value_um:g} um is off the PCell's {step_um * 1000:g} nm grid")
    return round(count * step_um, 4)


@dataclass(frozen=True)
class Geometry:
    """One inductor2 instance as the PCell draws it; lengths in um."""
    w: float
    s: float
    d: float
    turns: int

    @property
    def pitch(self):
        return self.w + self.s + PITCH_EXTRA_UM

    def inner(self, turn):
        return self.d + 2 * turn * self.pitch

    @property
    def outer(self):
        return self.inner(self.turns - 1) + 2 * self.w

    @property
    def marker(self):
        return self.outer + 2 * MARKER_CLEARANCE_UM

    @property
    def footprint_um2(self):
        return self.marker ** 2

    @property
    def fill(self):
        return (self.outer - self.d) / (self.outer + self.d)

    @property
    def band_um(self):
        return self.turns * self.w + (self.turns - 1) * self.s

    @property
    def turn_length_um(self):
        """TopMetal2 centre line of all turns, less the gap where the leads enter."""
        n = self.turns
        return OCTAGON * (n * (self.d + self.w) + self.pitch * n * (n - 1)) - (self.w + self.s)

    @property
    def band_length_um(self):
        return OCTAGON * (self.d + self.outer) / 2

    @property
    def lead_um(self):
        """Each lead, from its drawn end below the pin to the centre line of the inner turn."""
        return LEAD_UM + (self.turns - 1) * (self.w + self.s) + self.w / 2

    @property
    def lead_spacing_um(self):
        if self.turns <= 2:
            return self.w + self.s
        cross = grid_fix(self.w / math.sqrt(2) + self.s / 2)
        via = cross + grid_fix(self.s * 0.4143) + 2 * PITCH_EXTRA_UM
        return 2 * (via + 1.5 * self.w + self.s)

    @property
    def vias_per_array(self):
        # the PCell rounds half to even here, which draws one row fewer at w = 1.96 k + 1.9 um
        # for even k; the model rounds half up, as the subcircuit can
        side = math.floor((self.w + 0.06) / VIA_PITCH_UM)
        return max(side, 1) ** 2

    @property
    def via_arrays(self):
        return 0 if self.turns == 1 else 2 + 2 * (self.turns - 1)

    @property
    def overlaps(self):
        return 3 * (self.turns - 1)


def geometry(w_um, s_um, d_um, turns):
    w = _number(w_um, "w")
    s = _number(s_um, "s")
    d = _number(d_um, "d")
    if isinstance(turns, bool) or not isinstance(turns, int):
        raise SpiralError(f"nr_r must be a whole number of turns, got {turns!r}")
    if not 1 <= turns <= MAX_TURNS:
        raise SpiralError(f"nr_r = {turns} is outside 1 to {MAX_TURNS}")
    if w < MIN_WIDTH_UM - 1e-9:
        raise SpiralError(f"w = {w:g} um is below the PCell's minimum of {MIN_WIDTH_UM:g} um")
    if w > MAX_WIDTH_UM + 1e-9:
        raise SpiralError(f"w = {w:g} um is above {MAX_WIDTH_UM:g} um, where TopMetal2 needs slits")
    if s < MIN_SPACE_UM - 1e-9:
        raise SpiralError(f"s = {s:g} um is below the PCell's minimum of {MIN_SPACE_UM:g} um")
    w = _on_grid(w, 2 * PCELL_GRID_UM, "w")
    s = _on_grid(s, PCELL_GRID_UM, "s")
    d = _on_grid(d, 2 * PCELL_GRID_UM, "d")
    least = minimum_d(w, s, turns)
    if d < least - 1e-9:
        raise SpiralError(f"d = {d:g} um is below the PCell's minimum of {least:g} um for w = {w:g} um, "
                          f"s = {s:g} um and {turns} turns (the PCell would draw {least:g} um)")
    return Geometry(w, s, d, turns)


def wheeler(shape):
    """Modified Wheeler expression for an octagonal spiral (Mohan et al., JSSC 1999).

    Kept for comparison only: against the Greenhouse sum of the drawn PCell it reads high for
    these thick, hollow spirals (doc/spiral.rst), so the model takes loops() instead.
    """
    return WHEELER_K1 * MU0 * shape.turns ** 2 * (shape.d + shape.outer) / 2 * 1e-6 / (1 + WHEELER_K2 * shape.fill)


def loop_radius_um(shape, turn):
    """Radius of the circle with the area of a turn's centre-line octagon."""
    return EQUAL_AREA * (shape.inner(turn) + shape.w)


def loops(shape):
    """Body inductance as coaxial circular loops, one a turn (Maxwell, after Rosa and Grover).

    Each loop's self inductance is mu0 R (ln(8 R / g) - 2) with g the geometric mean distance
    of the metal's cross-section, 0.2235 (w + t). Each pair's mutual inductance takes Maxwell's
    series for near coplanar circles to its second term.
    """
    radii = [loop_radius_um(shape, turn) * 1e-6 for turn in range(shape.turns)]
    distance = GMD_FACTOR * (shape.w + TOPMETAL2_THICKNESS_UM) * 1e-6
    total = sum(MU0 * radius * (math.log(8 * radius / distance) - 2) for radius in radii)
    for inner in range(shape.turns):
        for outer in range(inner + 1, shape.turns):
            total += 2 * _coaxial(radii[inner], radii[outer])
    return total


def _coaxial(first, second):
    mean = math.sqrt(first * second)
    gap = abs(second - first)
    term = gap ** 2 / (16 * mean ** 2)
    return MU0 * mean * ((1 + 3 * term) * math.log(8 * mean / gap) - 2 - term)


def bar_inductance(length, width, thickness):
    """Self inductance of a straight rectangular bar (Greenhouse, 1974), all in metres."""
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.50049
                                            + (width + thickness) / (3 * length))


def _parallel(length, distance):
    """Mutual inductance of two parallel filaments of equal length side by side (Grover)."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def capacitance_per_m(width_um, thickness_um, height_um, fringe_permittivity):
    """Line over a plane with its fringe (Sakurai and Tamaru, 1983), the fringe in its own permittivity."""
    return EPS0 * (OXIDE_PERMITTIVITY * 1.15 * width_um / height_um
                   + fringe_permittivity * 2.80 * (thickness_um / height_um) ** 0.222)


@dataclass(frozen=True)
class Ladder:
    """A conductor's series resistance and internal inductance as nested shells."""
    resistance: tuple
    inductance: tuple
    tc1: float

    def impedance(self, omega, temp_c=NOMINAL_C):
        scale = 1 + self.tc1 * (temp_c - NOMINAL_C)
        omega = np.asarray(omega, dtype=float)
        z = self.resistance[-1] * scale + 0j * omega
        for resistance, inductance in zip(self.resistance[-2::-1], self.inductance[::-1]):
            z = z + 1j * omega * inductance
            z = resistance * scale * z / (resistance * scale + z)
        return z

    @property
    def dc(self):
        return 1 / sum(1 / resistance for resistance in self.resistance)

    @property
    def internal(self):
        """Inductance of the ladder at DC, where the current divides as the conductances."""
        conductance = [1 / resistance for resistance in self.resistance]
        total = sum(conductance)
        inner = [sum(conductance[index + 1:]) / total for index in range(len(self.inductance))]
        return sum(inductance * share ** 2 for inductance, share in zip(self.inductance, inner))


def equivalent_radius_um(width_um, thickness_um, neighbours=0, space_um=None):
    """Radius of the round wire with the strip's area over its high-frequency perimeter.

    The strip's perimeter at high frequency is pi (w + t) / 2, the perimeter of the circle
    of the strip's conformal equivalent radius (w + t) / 4. Neighbouring turns crowd the
    current further, which shortens that perimeter by 1 + 0.105 ln(1 + w / s) a neighbour.
    """
    crowding = 1.0
    if neighbours:
        crowding += neighbours * PROXIMITY * math.log(1 + width_um / space_um)
    perimeter = math.pi * (width_um + thickness_um) / 2 / crowding
    return 2 * width_um * thickness_um / perimeter


def ladder(length_um, width_um, thickness_um, sheet_ohm, tc1, neighbours=0, space_um=None):
    dc = sheet_ohm * length_um / width_um
    radius = equivalent_radius_um(width_um, thickness_um, neighbours, space_um)
    bounds = [radius * (1 - fraction) for fraction in SHELLS]
    areas = [outer ** 2 - inner ** 2 for outer, inner in zip(bounds, bounds[1:])]
    resistance = tuple(dc * bounds[0] ** 2 / area for area in areas)

    # shells of a round wire, then scaled by the strip's area over the wire's, which keeps
    # the DC resistance of the strip and the wire's frequency behaviour
    middles = [math.sqrt((outer ** 2 + inner ** 2) / 2) for outer, inner in zip(bounds, bounds[1:])]
    scale = bounds[0] ** 2 * math.pi / (width_um * thickness_um)
    inductance = tuple(scale * MU0 * length_um * 1e-6 / (2 * math.pi) * math.log(outer / inner)
                       for outer, inner in zip(middles, middles[1:]))
    return Ladder(resistance, inductance, tc1)


@dataclass(frozen=True)
class Model:
    """Lumped pi model of one spiral; elements in ohm, henry and farad."""
    geometry: Geometry
    inductance: float
    body: Ladder
    leads: Ladder
    vias: float
    bridge: float
    oxide: float
    substrate_resistance: float
    substrate_capacitance: float

    @property
    def external(self):
        return self.inductance - self.body.internal - self.leads.internal

    @property
    def dc_resistance(self):
        return self.body.dc + self.leads.dc + self.vias

    def series(self, frequency, temp_c=NOMINAL_C):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        return (1j * omega * self.external + self.body.impedance(omega, temp_c)
                + self.leads.impedance(omega, temp_c) + self.vias)

    def admittance(self, frequency, temp_c=NOMINAL_C, branch=True):
        """Two-port admittance between p and m with sub grounded, as the subcircuit has it."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        omega = 2 * math.pi * frequency
        series = 1 / self.series(frequency, temp_c) + 1j * omega * self.bridge
        shunt = np.zeros_like(series)
        if branch:
            oxide = 1j * omega * self.oxide / 2
            ground = 1 / (2 * self.substrate_resistance) + 1j * omega * self.substrate_capacitance / 2
            shunt = oxide * ground / (oxide + ground)
        y = np.empty((len(frequency), 2, 2), dtype=complex)
        y[:, 0, 0] = y[:, 1, 1] = series + shunt
        y[:, 0, 1] = y[:, 1, 0] = -series
        return y

    def q(self, frequency=FREQUENCY_HZ, temp_c=NOMINAL_C):
        """Quality factor from p with m grounded, -Im(Y11) / Re(Y11)."""
        y11 = self.admittance(frequency, temp_c)[:, 0, 0]
        values = -y11.imag / y11.real
        return values if np.ndim(frequency) else float(values[0])

    def effective_inductance(self, frequency=FREQUENCY_HZ, temp_c=NOMINAL_C):
        """Series inductance at a frequency, the branch between p and m alone."""
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        values = self.series(frequency, temp_c).imag / omega
        return values if np.ndim(frequency) else float(values)

    def resistance(self, frequency=FREQUENCY_HZ, temp_c=NOMINAL_C):
        values = self.series(frequency, temp_c).real
        return values if np.ndim(frequency) else float(values)

    def self_resonance(self, temp_c=NOMINAL_C, top=300e9):
        """First frequency at which p with m grounded stops looking inductive, or None below top."""
        frequency = np.geomspace(1e9, top, 400)
        y11 = self.admittance(frequency, temp_c)[:, 0, 0]
        turned = np.nonzero(y11.imag >= 0)[0]
        if not len(turned):
            return None
        index = turned[0]
        if index == 0:
            raise SpiralError(f"{self.geometry} is not inductive at {frequency[0] / 1e9:g} GHz")
        low, high = frequency[index - 1], frequency[index]
        for _ in range(40):
            middle = math.sqrt(low * high)
            if self.admittance(middle, temp_c)[0, 0, 0].imag >= 0:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)


def model(w_um, s_um, d_um, turns, kit="ihp-sg13g2"):
    check_kit(kit)
    shape = geometry(w_um, s_um, d_um, turns)
    um = 1e-6

    # inductance: the turns as circular loops of equal area, and the two leads as bars
    # carrying opposite currents
    body = loops(shape)
    lead_thickness = TOPMETAL2_THICKNESS_UM if turns == 1 else TOPMETAL1_THICKNESS_UM
    lead = shape.lead_um * um
    leads = 2 * (bar_inductance(lead, shape.w * um, lead_thickness * um) - _parallel(lead, shape.lead_spacing_um * um))

    # series resistance as ladders
    neighbours = turns - 1
    body_ladder = ladder(shape.turn_length_um, shape.w, TOPMETAL2_THICKNESS_UM, TOPMETAL2_SHEET_OHM,
                         TOPMETAL2_TC1, neighbours, shape.s)
    if turns == 1:
        lead_ladder = ladder(2 * shape.lead_um, shape.w, TOPMETAL2_THICKNESS_UM, TOPMETAL2_SHEET_OHM,
                             TOPMETAL2_TC1)
    else:
        lead_ladder = ladder(2 * shape.lead_um, shape.w, TOPMETAL1_THICKNESS_UM, TOPMETAL1_SHEET_OHM,
                             TOPMETAL1_TC1)
    vias = max(shape.via_arrays * TOPVIA2_OHM / shape.vias_per_array, NO_VIAS_OHM)

    # capacitance: underpass overlaps between p and m; the turns as one band over the silicon,
    # and the leads out to the marker's edge
    bridge = shape.overlaps * shape.w ** 2 * TOPMETAL2_TOPMETAL1_AF_UM2 * 1e-18
    lead_height = TOPMETAL2_HEIGHT_UM if turns == 1 else TOPMETAL1_HEIGHT_UM
    lead_fringe = TOPMETAL2_FRINGE_PERMITTIVITY if turns == 1 else OXIDE_PERMITTIVITY
    oxide = (capacitance_per_m(shape.band_um, TOPMETAL2_THICKNESS_UM, TOPMETAL2_HEIGHT_UM,
                               TOPMETAL2_FRINGE_PERMITTIVITY) * shape.band_length_um * um
             + capacitance_per_m(2 * shape.w + shape.s, lead_thickness, lead_height, lead_fringe) * LEAD_UM * um)

    # substrate under the spiral as a disc of the same area on a half-space
    radius = EQUAL_AREA * shape.outer * um
    substrate_resistance = SUBSTRATE_OHM_M / (4 * radius)
    substrate_capacitance = 4 * EPS0 * SILICON_PERMITTIVITY * radius

    return Model(shape, body + leads, body_ladder, lead_ladder, vias, bridge, oxide,
                 substrate_resistance, substrate_capacitance)


MODEL_PATH = Path(__file__).resolve().parent.parent / "models" / "spiral.spice"
BENCH_PATH = Path(__file__).resolve().parent.parent / "benches" / "spiral_ac.spice"
BENCH_FREQUENCIES = {"1g": 1e9, "24g": 24e9, "50g": 50e9}


def simulate(w_um, s_um, d_um, turns, run_root, timeout_s, temp_c=NOMINAL_C, branch=True, kit="ihp-sg13g2"):
    """Two-port admittance of the subcircuit in ngspice at the bench's frequencies."""
    shape = geometry(w_um, s_um, d_um, turns)
    _number(temp_c, "temp_c")
    for path in (MODEL_PATH, BENCH_PATH):
        if not path.is_file():
            raise SpiralError(f"{path} does not exist")
    deck = spice.fill(BENCH_PATH.read_text(), {
        "model": MODEL_PATH,
        "w": f"{shape.w:g}u", "s": f"{shape.s:g}u", "d": f"{shape.d:g}u", "nr_r": shape.turns,
        "branch": 1 if branch else 0,
        "temp": f"{temp_c:g}",
    })
    wanted = [f"{name}_{part}_{label}" for label in BENCH_FREQUENCIES
              for name in ("y11", "y21") for part in ("re", "im")]
    try:
        values = spice.run(deck, run_root, timeout_s, wanted, name="spiral", kit=kit)
    except spice.SpiceError as error:
        raise SpiralError(str(error)) from error
    result = {}
    for label, frequency in BENCH_FREQUENCIES.items():
        result[frequency] = tuple(complex(values[f"{name}_re_{label}"], values[f"{name}_im_{label}"])
                                  for name in ("y11", "y21"))
    return result


@dataclass(frozen=True)
class Candidate:
    model: Model
    inductance: float
    q_hot: float
    q_room: float

    @property
    def geometry(self):
        return self.model.geometry

    @property
    def footprint_um2(self):
        return self.geometry.footprint_um2


def best(candidates):
    """Highest Q with hot metal; of equal Q, the smaller footprint."""
    candidates = list(candidates)
    if not candidates:
        raise SpiralError("no candidate spiral to choose from")
    for candidate in candidates:
        if not math.isfinite(candidate.q_hot):
            raise SpiralError(f"candidate {candidate.geometry} has Q {candidate.q_hot}, not a number")
    return max(candidates, key=lambda candidate: (candidate.q_hot, -candidate.footprint_um2))


@dataclass(frozen=True)
class Choice:
    chosen: Candidate
    wanted_q: float
    area_um2: float
    considered: int
    reasons: tuple

    @property
    def meets_q(self):
        return self.chosen.q_hot >= self.wanted_q


def largest_d(area_um2, w, s, turns):
    """Inner diameter at which the marker's bounding square fills the area."""
    return math.sqrt(area_um2) - 2 * MARKER_CLEARANCE_UM - 2 * (turns - 1) * (w + s + PITCH_EXTRA_UM) - 2 * w


def _fit_d(inductance, w, s, turns, d_max, frequency):
    """Grid d whose series inductance at frequency is nearest the target, or the cause of none."""
    step = 2 * PCELL_GRID_UM
    low = math.ceil(round(minimum_d(w, s, turns) / step, 6)) * step
    high = math.floor(round(d_max / step, 6)) * step
    if high < low:
        return None, "fit"

    def reach(d):
        return model(w, s, round(d, 4), turns).effective_inductance(frequency)

    if reach(low) > inductance * (1 + 1e-3):
        return None, "small"
    if reach(high) < inductance * (1 - 1e-3):
        return None, "area"
    low_index, high_index = 0, round((high - low) / step)
    while high_index - low_index > 1:
        middle = (low_index + high_index) // 2
        if reach(low + middle * step) < inductance:
            low_index = middle
        else:
            high_index = middle
    options = [round(low + index * step, 4) for index in (low_index, high_index)]
    return min(options, key=lambda d: abs(reach(d) - inductance)), None


def _refusals(refused, area_um2, least_resonance):
    return (f"{refused['fit']} did not fit {area_um2:.0f} um2 at the PCell's smallest d, {refused['area']} "
            f"stayed below the inductance within it, {refused['small']} exceeded it at the smallest d and "
            f"{refused['resonance']} resonated below {least_resonance / 1e9:g} GHz")


WIDTHS_UM = tuple(round(2.0 + 0.5 * index, 1) for index in range(57))
SPACES_UM = (2.1, 3.0, 5.0)
HOT_C = 125.0
LEAST_RESONANCE_HZ = 50e9


def invert(inductance, wanted_q, area_um2, frequency=FREQUENCY_HZ, hot_c=HOT_C,
           widths=WIDTHS_UM, spaces=SPACES_UM, turns=range(1, MAX_TURNS + 1),
           least_resonance=LEAST_RESONANCE_HZ):
    """inductor2 parameters for an inductance at frequency, for the highest Q with hot metal.

    Every width, space and turn count is fitted in d to the inductance (series branch, 27 C),
    kept if its marker's bounding square fits the area and it resonates above least_resonance,
    and the one of highest Q at hot_c is taken.
    """
    inductance = _number(inductance, "inductance")
    wanted_q = _number(wanted_q, "wanted Q")
    area_um2 = _number(area_um2, "area")
    if inductance <= 0 or area_um2 <= 0 or wanted_q <= 0:
        raise SpiralError("inductance, wanted Q and area must be above zero")
    candidates = []
    causes = {}
    refused = {"fit": 0, "area": 0, "small": 0, "resonance": 0}
    for count in turns:
        for s in spaces:
            for w in widths:
                d, cause = _fit_d(inductance, w, s, count, largest_d(area_um2, w, s, count), frequency)
                if d is not None:
                    spiral = model(w, s, d, count)
                    resonance = spiral.self_resonance()
                    if resonance is not None and resonance < least_resonance:
                        cause = "resonance"
                if cause:
                    refused[cause] += 1
                    causes[(count, s, w)] = cause
                    continue
                candidates.append(Candidate(spiral, spiral.effective_inductance(frequency),
                                            spiral.q(frequency, hot_c), spiral.q(frequency)))
    if not candidates:
        raise SpiralError(f"no inductor2 of {inductance * 1e12:.1f} pH fits {area_um2:.0f} um2 and resonates "
                          f"above {least_resonance / 1e9:g} GHz ({_refusals(refused, area_um2, least_resonance)})")
    chosen = best(candidates)
    shape = chosen.geometry
    reasons = [f"highest Q at {frequency / 1e9:g} GHz with {hot_c:g} C metal among {len(candidates)} "
               f"geometries of {inductance * 1e12:.1f} pH; of the others, "
               f"{_refusals(refused, area_um2, least_resonance)}"]
    others = [candidate for candidate in candidates if candidate.geometry.turns != shape.turns]
    if others:
        runner = best(others)
        reasons.append(f"the best of {runner.geometry.turns} turns has Q {runner.q_hot:.2f} "
                       f"(w {runner.geometry.w:g} um, s {runner.geometry.s:g} um, d {runner.geometry.d:g} um)")
    wider = [w for w in widths if w > shape.w]
    if wider:
        step = min(wider)
        found = [candidate for candidate in candidates if candidate.geometry.turns == shape.turns
                 and candidate.geometry.s == shape.s and candidate.geometry.w == step]
        if found:
            reasons.append(f"wider metal lowers Q ({found[0].q_hot:.2f} at w {step:g} um), as the oxide "
                           "capacitance grows faster than the resistance falls")
        else:
            words = {"fit": "does not fit the area at the PCell's smallest d",
                     "area": "does not reach the inductance within the area",
                     "small": "exceeds the inductance already at the PCell's smallest d",
                     "resonance": f"resonates below {least_resonance / 1e9:g} GHz"}
            reasons.append(f"w {step:g} um {words[causes[(shape.turns, shape.s, step)]]}")
    else:
        reasons.append(f"w {shape.w:g} um is the widest width searched")
    verdict = "meets" if chosen.q_hot >= wanted_q else "does not reach"
    reasons.append(f"Q {chosen.q_hot:.2f} at {hot_c:g} C {verdict} the wanted {wanted_q:g} "
                   f"({chosen.q_room:.2f} at {NOMINAL_C:g} C)")
    return Choice(chosen, wanted_q, area_um2, len(candidates), tuple(reasons))


def deck_values(name, geometry):
    """The deck placeholders of one spiral, named by its lower-case name."""
    key = name.lower()
    return {f"{key}_w": f"{geometry.w:g}u", f"{key}_s": f"{geometry.s:g}u", f"{key}_d": f"{geometry.d:g}u",
            f"{key}_turns": geometry.turns}
