from dataclasses import dataclass

from scipy.optimize import brentq

from . import equations, gate, middle_node, noise, operating, spice, spiral
from . import sizing
from .sizing import (CMIM_SERIES_OHM, PASSES, REFERENCE_OHM, SETTLED_SPIRAL, SizingError, capacitor,
                     device_chain, front, input_impedance, least, output_impedance, refit_spiral, spiral_chain,
                     spiral_shunt)

FOLD_STAGE = spice.BENCHES / "fold_stage.spice"
STABILITY_FIGURES = ("mu_min",)

AC_PORTS = """* source at 290 K by dtemp, as ngspice 45 takes an instance temp as an offset from tnom in noise
vsrc src 0 dc 0 ac 1
rsrc src pad 50 dtemp={source_dtemp}
rload out 0 50 noisy=0"""

AC_CONTROL = """ac lin 1 {frequency} {frequency}
let gain = 2 * v(out) / v(src)
let s21_real = real(gain)
let s21_imag = imag(gain)
let z = 50 * v(pad) / (v(src) - v(pad))
let z_real = real(z)
let z_imag = imag(z)
print s21_real s21_imag z_real z_imag
noise v(out) vsrc lin 1 {frequency} {frequency}
let input_noise = inoise_spectrum
print input_noise"""

SPLIT_CONTROL = """ac lin 1 {frequency} {frequency}
let gain = 2 * v(out) / v(src)
let s21_real = real(gain)
let s21_imag = imag(gain)
print s21_real s21_imag
noise v(out) vsrc lin 1 {frequency} {frequency} 1
setplot noise1
let input_noise = inoise_spectrum
print input_noise
{prints}"""

SP_PORTS = """vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50"""

SP_CONTROL = """sp lin {points} {low} {high}
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = real((1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1) * delta) + mag(S_1_2 * S_2_1)))
let mu_min = vecmin(mu)
print mu_min"""

# the stability band of the sparam bench and its grid
BAND_HZ = (1e9, 50e9)
BAND_POINTS = 50


@dataclass(frozen=True)
class FoldIntent:
    densities: tuple
    stages: float
    shares: tuple
    m2_ratios: tuple
    drop_v: float
    cf_reactance_ohm: float
    feed_ohm: tuple
    feed_bypass_f: float
    gate2_ohm: float
    gate2_bypass_f: float
    added_drain_gate_f: float
    feed_low_factor: float
    header_finger_um: float
    header_fingers: int
    header_length_um: float


def load(section, where):
    """The [fold] section of the design intent."""
    def value(key, whole=False):
        return sizing._number(section[key], f"{where}: fold.{key}", positive=True, whole=whole)

    def values(key):
        found = section[key]
        if not isinstance(found, list) or not found:
            raise SizingError(f"{where}: fold.{key} must list one or more values")
        found = [sizing._number(item, f"{where}: fold.{key}", positive=True) for item in found]
        if len(set(found)) != len(found) or found != sorted(found):
            raise SizingError(f"{where}: fold.{key} must rise and name each value once")
        return tuple(found)

    factor = value("feed_low_factor")
    if factor > 1:
        raise SizingError(f"{where}: fold.feed_low_factor is {factor:g}, and the feed's low corner lies at or below "
                          "its typical value")
    stages = value("stages")
    shares = values("stage_1")
    if shares[-1] >= stages:
        raise SizingError(f"{where}: a stage 1 share of {shares[-1]:g} leaves stage 2 nothing of {stages:g}")
    return FoldIntent(tuple(item * 1e-3 for item in values("densities_ma_per_um")), stages, shares,
                      values("m2_ratios"), value("drop_v"), value("cf_reactance_ohm"), values("feed_ohm"),
                      value("feed_bypass_pf") * 1e-12, value("gate2_ohm"), value("gate2_bypass_pf") * 1e-12,
                      value("added_drain_gate_ff") * 1e-15, factor, value("header_finger_um"),
                      value("header_fingers", whole=True), value("header_length_um"))


# current density of M1 in the fold

def m1_vds(corner, drop_v):
    return corner.vdd - drop_v


def density_points(table, corners, factors, density, frequency, drop_v):
    """M1 at one tt density at every corner with its drain at the supply less the feed's drop, or the reason
    it cannot serve: outside the sweep, fT below the frequency, or out of saturation."""
    found = []
    for corner in corners:
        local = density * factors[corner.name]
        vds = m1_vds(corner, drop_v)
        try:
            point = table.point(corner.name, vds, local)
        except operating.OperatingError as error:
            return None, f"outside the sweep at {corner.name} ({error})"
        found.append(sizing.CornerPoint(corner.name, local, vds, point.vdsat, point.noise.fmin_db, point.ft))
    slow = [item for item in found if item.ft < frequency]
    if slow:
        return None, f"fT {slow[0].ft / 1e9:.1f} GHz at {slow[0].corner}, below {frequency / 1e9:g} GHz"
    out = [item for item in found if item.vds1 <= item.vdsat1]
    if out:
        return None, f"M1 out of saturation at {out[0].corner}"
    return tuple(found), None


# the fold at one corner

@dataclass(frozen=True)
class Points:
    m1: object
    m2: object
    vds1: float
    vds2: float


def points(table, corner, factor, density, i1, feed_ohm):
    """M1 and M2 at one corner, both at the density of their shared gate voltage; M1's drain sits at the
    supply less its current through the feed, M2's at the supply."""
    local = density * factor
    vds1 = corner.vdd - i1 * factor * feed_ohm
    vds2 = corner.vdd
    return Points(table.point(corner.name, vds1, local), table.point(corner.name, vds2, local), vds1, vds2)


def m2_load(found, n2):
    """M2's source as the load on M1's drain, the fold node being resonated and CF nearly a short."""
    return 1 / (n2 * found.m2.gm)


def fold_parts(intent, lf, cf, m2, n2, temp_c):
    omega, frequency = intent.omega, intent.frequency
    return [spiral_shunt(lf.model, frequency, temp_c), capacitor(omega, cf, temp_c),
            spiral_shunt(lf.model, frequency, temp_c), device_chain(m2, n2, gate_common=True)]


def resonate_fold(intent, back, m2_in, cf, temp_c):
    """One spiral geometry for Lf1 and Lf2 whose two shunts resonate the fold node at the frequency: back is
    the admittance into M1's drain, m2_in that into M2's source, CF between them."""
    omega, frequency = intent.omega, intent.frequency
    z_cf = CMIM_SERIES_OHM + 1 / (1j * omega * cf)

    def node(susceptance):
        shunt = 1j * susceptance
        return (back + shunt + 1 / (z_cf + 1 / (m2_in + shunt))).imag

    # below about 50 pH the shunts resonate with CF instead of the node
    low, high = -1 / (omega * 50e-12), -1 / (omega * 20e-9)
    if node(low) * node(high) > 0:
        raise SizingError("no pair of equal shunt inductances between 50 pH and 20 nH resonates the fold node")
    needed = -1 / (omega * brentq(node, low, high, xtol=1e-12))

    def settle(target, chosen):
        for _ in range(PASSES):
            chosen = refit_spiral(target, intent, "Lf1 and Lf2", chosen)
            effective = -1 / (omega * chosen.model.admittance(frequency, temp_c)[0, 0, 0].imag)
            if abs(effective - needed) < SETTLED_SPIRAL * needed:
                return chosen, target
            target *= needed / effective
        raise SizingError(f"Lf1 and Lf2: the spirals' inductance did not settle in {PASSES} passes")

    # the spirals' own capacitance takes the settled inductance well below the first guess, where the width
    # that the first inversion chose is no longer the one of highest Q, so the settling is run again from a
    # new inversion at the settled value and the better of the two is kept
    chosen, target = settle(needed, None)
    fresh = sizing.better_inversion(target, intent, "Lf1 and Lf2", chosen)
    if fresh is not None:
        again, again_target = settle(target, fresh)
        if again.q_hot > chosen.q_hot:
            return again, again_target
    return chosen, target


@dataclass(frozen=True)
class Build(sizing.Worst):
    density: float
    share_1: float
    share_2: float
    m2_ratio: float
    currents: tuple
    counts: tuple
    densities: tuple
    network: object
    rb1: float
    enable: tuple
    cf: float
    lf: object
    lf_target: float
    output: object
    predictions: tuple
    wholes: tuple
    estimates: tuple
    runs: int
    points: dict


def upstream(intent, found, n1, n2, network, pad, rb1, caps, cf, lf, temp_c):
    omega, frequency = intent.omega, intent.frequency
    source = sizing.spiral_impedance(network.source_spiral.model, frequency, temp_c)
    gate = spiral_chain(network.gate_spiral.model, frequency, temp_c)
    return front(omega, pad, network.ci * caps, gate, temp_c, rb1) + [
        sizing.input_stage(omega, found.m1, n1, network.cgs * caps, source, temp_c),
        *fold_parts(intent, lf, cf * caps, found.m2, n2, temp_c)]


def whole(intent, corner, found, stage_2, counts, network, output, pad, rb1, caps, cf, lf):
    """S21, S11 and NF at the frequency of both stages between 50 ohm ports, by the two-port algebra."""
    parts = upstream(intent, found, counts[0], counts[1], network, pad, rb1, caps, cf, lf, corner.temp)
    return sizing.whole_of(parts + sizing.output_parts(intent, output, stage_2, caps, corner.temp), corner.name,
                           pad.view)


def predict(intent, corner, found, density, n1, network, pad, rb1, caps, load):
    zs, nf, zs_equation = sizing.stage_figures(intent, found.m1, n1, network.cgs * caps, network.ci * caps,
                                               network.gate_spiral.model, network.source_spiral.model, pad, rb1,
                                               load, corner.temp)
    return sizing.Prediction(corner.name, pad.view, density, found.vds1, float(equations.reflection_db(zs)),
                             float(equations.reflection_db(zs_equation)), nf, found.m1.noise.fmin_db, zs)


# decks

def _devices(name, drain, gate, source, count, table):
    return operating.instances(name, drain, gate, source, count, table.ng, table.finger_um, table.length_um)


def deck(table, corner, factor, density_1, stage_2_point, densities, counts, network, output, pad, rb1, caps, fold,
         cf, lf, feed_ohm, frequency, analysis="ac", added_f=0.0):
    """Both stages with the fold as an ngspice deck: analysis "ac" gives S21, Zin and the input noise at the
    frequency, "stability" the least mu over the band."""
    n1, n2, n3, n4 = counts
    i1 = n1 * table.width * density_1
    found = points(table, corner, factor, density_1, i1, feed_ohm)
    values = {"process": corner.process, "spiral_model": spiral.MODEL_PATH, "vdd": repr(corner.vdd),
              "c1": repr(pad.c1), "r1": repr(1 / pad.g1) if pad.g1 > 0 else "1e15", "r_cmim": repr(CMIM_SERIES_OHM),
              "ci": repr(network.ci * caps), "rb1": repr(rb1), "vgs1": repr(found.m1.vgs),
              "cgs": repr(max(network.cgs * caps, 1e-18)), "added": repr(max(added_f, 1e-21)),
              "feed": repr(feed_ohm), "header_w": f"{fold.header_finger_um * fold.header_fingers!r}u",
              "header_l": f"{fold.header_length_um!r}u", "header_ng": fold.header_fingers, "feed_c": repr(fold.feed_bypass_f * caps), "cf": repr(cf * caps),
              "rb2": repr(fold.gate2_ohm), "cb2": repr(fold.gate2_bypass_f * caps), "vgs2": repr(found.m2.vgs),
              "vgs3": repr(stage_2_point.vgs), "cc": repr(output.cc * caps), "cout": repr(output.cout * caps),
              "temp": repr(corner.temp),
              "m1": _devices("m1_", "drain1", "gate1", "source1", n1, table),
              "m2": _devices("m2_", "drain2", "gate2", "source2", n2, table),
              "stage_2": _devices("m3_", "middle3", "gate3", "0", n3, table) + "\n"
                         + _devices("m4_", "drain4", "vdd", "middle3", n4, table)}
    if analysis == "ac":
        values["ports"] = AC_PORTS.format(source_dtemp=repr(noise.T0 - noise.kelvin(corner.temp)))
        values["control"] = AC_CONTROL.format(frequency=repr(frequency))
    elif analysis == "split":
        values["ports"] = AC_PORTS.format(source_dtemp=repr(noise.T0 - noise.kelvin(corner.temp)))
        vectors = noise_vectors(counts, middle_node.spiral_resistors())
        prints = "\n".join(f"print {' '.join(vectors[start:start + 6])}" for start in range(0, len(vectors), 6))
        values["control"] = SPLIT_CONTROL.format(frequency=repr(frequency), prints=prints)
    elif analysis == "stability":
        values["ports"] = SP_PORTS
        values["control"] = SP_CONTROL.format(points=BAND_POINTS, low=repr(BAND_HZ[0]), high=repr(BAND_HZ[1]))
    else:
        raise SizingError(f"analysis must be ac, split or stability, got {analysis!r}")
    for name, item in (("lg", network.gate_spiral), ("ls", network.source_spiral), ("lf", lf), ("ld1", output.ld1),
                       ("ld2", output.ld2)):
        values.update(spiral.deck_values(name, item.geometry))
    if not FOLD_STAGE.is_file():
        raise SizingError(f"testbench {FOLD_STAGE} does not exist")
    return spice.fill(FOLD_STAGE.read_text(), values)


def simulate(deck_text, corner, view, run_root, timeout_s):
    return sizing.simulate_both(deck_text, corner, view, run_root, timeout_s, name="fold")


def noise_vectors(counts, resistors):
    """Every noise source of the fold's deck as ngspice names it in the noise1 plot."""
    names = [middle_node.SOURCE, *middle_node.REST, *middle_node.FOLD_REST]
    names += [f"r.{instance}.{resistor}" for instance in ("xlg", "xls", "xlf1", "xlf2", "xld1", "xld2")
              for resistor in resistors]
    for index, count in enumerate(counts, 1):
        for number in range(1, count + 1):
            base = f"n.xm{index}_{number}.nsg13_lv_nmos"
            names += [base] + [f"{base}_{generator}" for generator in middle_node.GENERATORS]
    header = "n.xheader.nsg13_lv_pmos"
    names += [header] + [f"{header}_{generator}" for generator in middle_node.GENERATORS]
    return [f"onoise_{name}" for name in names]


def noise_split(text, corner, view, counts, run_root, timeout_s):
    """The parts of F - 1 of the fold's deck at one corner, one row a device, its gate resistance, a spiral, the
    header or the rest."""
    vectors = noise_vectors(counts, middle_node.spiral_resistors())
    values = spice.run(text, run_root, timeout_s, ["input_noise", *vectors], name=f"split-{corner.name}-{view}")
    try:
        factor = noise.factor_from_input_noise(values["input_noise"], REFERENCE_OHM)
        return middle_node.split("folded", values, vectors, factor)
    except (noise.NoiseError, middle_node.MiddleNodeError) as error:
        raise SizingError(f"noise split at {corner.name} in the {view} view: {error}") from None


@dataclass(frozen=True)
class Stability:
    corner: str
    view: str
    feed_ohm: float
    mu_min: float


def stable(deck_text, corner, view, feed_ohm, run_root, timeout_s):
    found = spice.run(deck_text, run_root, timeout_s, STABILITY_FIGURES, name=f"mu-{corner.name}-{view}")
    return Stability(corner.name, view, feed_ohm, found["mu_min"])


# sizing

FOLD_PASSES = 8
LOAD_SETTLED = 0.05


def enable_bound(intent, limits, network, found, n1):
    """RB1 for the enable allocation at the corner of most capacitance at M1's gate."""
    tau_limit = intent.input["enable_time_constant_ns"] * 1e-9
    loads = [((network.ci + network.cgs) * sizing.cap_factor(limits, corner) + n1 * found[corner.name].m1.cgs,
              corner.name) for corner in limits.corners]
    capacitance, corner = max(loads)
    return sizing._round_down(tau_limit / capacitance, 100.0), capacitance, corner


def drain_load(intent, found, n2, caps, cf, lf, output, stage_2_parts, temp_c):
    """The impedance into the fold from M1's drain, through both stages into 50 ohm."""
    chain, _ = noise.cascade(*fold_parts(intent, lf, cf * caps, found.m2, n2, temp_c),
                             *sizing.output_parts(intent, output, stage_2_parts, caps, temp_c))
    return complex(input_impedance(chain, REFERENCE_OHM))


def second_load(intent, caps, output, stage_2_parts, temp_c):
    """The impedance on M2's drain: LD1, and CC into stage 2 and the output."""
    chain, _ = noise.cascade(*sizing.output_parts(intent, output, stage_2_parts, caps, temp_c))
    return complex(input_impedance(chain, REFERENCE_OHM))


def corner_points(table, corners, factors, density_1, i1, feed_ohm):
    return {corner.name: points(table, corner, factors[corner.name], density_1, i1, feed_ohm) for corner in corners}


def build(intent, limits, table, fold, density, stage_2, views, share_1, share_2, ratio, feed_ohm, run_root,
          timeout_s, workers, target=REFERENCE_OHM):
    """Steps 3 and 5 to 9 for one M1 density at tt, one split of the stages' share and one M2 ratio; both stages
    are simulated at every corner in both views."""
    corners = limits.corners
    omega = intent.omega
    factors = {corner.name: sizing.corner_factor(intent, corner) for corner in corners}
    design_corner = limits.corner(intent.input["design_corner"])
    width = table.width
    current_limit = limits.power_mw * 1e-3 / limits.power_vdd
    worst_factor = max(factors.values())
    fold_current, stage_2_current = (share * current_limit / worst_factor for share in (share_1, share_2))

    # M1 and M2 share the gate voltage, so they run at one density
    n1 = max(1, round(fold_current / (1 + ratio) / (density * width)))
    n2 = max(1, round(ratio * n1))
    density_1 = fold_current / ((n1 + n2) * width)
    n3 = max(1, round(stage_2_current / (stage_2.density * width)))
    n4 = max(1, round(stage_2.ratio * n3))
    density_2 = stage_2_current / (n3 * width)
    i1, i2 = n1 * width * density_1, n2 * width * density_1
    found = corner_points(table, corners, factors, density_1, i1, feed_ohm)

    # input network, enable bound, fold node, stage 2 and output at the design corner; the input network is
    # sized again on the drain load that the fold then presents, until that load settles
    here = found[design_corner.name]
    temp_c = design_corner.temp
    caps = sizing.cap_factor(limits, design_corner)
    cf = 1 / (omega * fold.cf_reactance_ohm)
    stage_2_parts, m3, m4 = sizing.stage_2_parts(table, design_corner, factors[design_corner.name], stage_2.ratio,
                                                 density_2, n3, n4)
    load, drain_2 = m2_load(here, n2), 0.0
    for _ in range(FOLD_PASSES):
        network = sizing.second_input(intent, here.m1, n1, views["design"], temp_c, load, target)
        rb1, capacitance, enable_corner = enable_bound(intent, limits, network, found, n1)
        source = sizing.spiral_impedance(network.source_spiral.model, intent.frequency, temp_c)
        chain, _ = noise.cascade(*front(omega, views["design"], network.ci * caps,
                                        spiral_chain(network.gate_spiral.model, intent.frequency, temp_c), temp_c,
                                        rb1),
                                 sizing.input_stage(omega, here.m1, n1, network.cgs * caps, source, temp_c))
        back = 1 / output_impedance(chain, REFERENCE_OHM)
        m2_chain, _ = device_chain(here.m2, n2, gate_common=True)
        m2_in = 1 / input_impedance(m2_chain, drain_2)
        lf, lf_target = resonate_fold(intent, back, m2_in, cf * caps, temp_c)
        parts = upstream(intent, here, n1, n2, network, views["design"], rb1, caps, cf, lf, temp_c)
        output = sizing.size_output(intent, parts, stage_2_parts, m3, m4, n3, n4, temp_c)
        settled = drain_load(intent, here, n2, caps, cf, lf, output, stage_2_parts, temp_c)
        drain_2 = second_load(intent, caps, output, stage_2_parts, temp_c)
        if abs(settled - load) < LOAD_SETTLED * abs(load):
            break
        # halfway, as the spirals' widths step between passes
        load = (load + settled) / 2
    else:
        raise SizingError(f"the load on M1's drain did not settle in {FOLD_PASSES} passes")

    counts = (n1, n2, n3, n4)
    predictions, estimates, decks = [], [], []
    for corner in corners:
        factor = factors[corner.name]
        caps = sizing.cap_factor(limits, corner)
        local = found[corner.name]
        stage_2_here, m3_here, _ = sizing.stage_2_parts(table, corner, factor, stage_2.ratio, density_2, n3, n4)
        load_here = drain_load(intent, local, n2, caps, cf, lf, output, stage_2_here, corner.temp)
        for view in ("kit", "junction"):
            predictions.append(predict(intent, corner, local, density_1 * factor, n1, network, views[view], rb1,
                                       caps, load_here))
            estimates.append(whole(intent, corner, local, stage_2_here, counts, network, output, views[view], rb1,
                                   caps, cf, lf))
            decks.append((deck(table, corner, factor, density_1, m3_here, (density_1, density_2), counts, network,
                               output, views[view], rb1, caps, fold, cf, lf, feed_ohm, intent.frequency),
                          corner, view))
    wholes = spice.spread(workers, [(simulate, text, corner, view, run_root, timeout_s)
                                    for text, corner, view in decks])
    return Build(density, share_1, share_2, ratio, (i1, i2, stage_2_current), counts, (density_1, density_2), network, rb1,
                 (rb1 * capacitance, enable_corner), cf, lf, lf_target, output, tuple(predictions), tuple(wholes),
                 tuple(estimates), len(decks), found)


def check_shares(stages, reference, worst_factor):
    """At tt current, the shares over the worst corner's bias factor, the stages and the reference must leave
    part of the power row to the bias cell and the clamp. The row at the fast corners, where the estimate takes
    the shares themselves, is held by the simulations of the bias study and the check."""
    if (stages + reference) / worst_factor >= 1:
        raise SizingError(f"fold.stages {stages:g} and power.reference {reference:g} over the bias factor "
                          f"{worst_factor:g} take the whole power row at tt current, which leaves nothing for the "
                          "bias cell and the clamp")


def choose(builds, s21_limit):
    """Of the builds whose worst-corner S21 holds the limit, the one of least worst-corner NF; when none
    holds it, the one of highest worst-corner S21. A tie goes to the smaller density, then share, then ratio."""
    order = lambda item: (item.density, item.share_1, item.m2_ratio)
    holding = [item for item in builds if item.worst("s21_db").s21_db >= s21_limit]
    if holding:
        return least(holding, lambda item: item.worst("nf_db", low=False).nf_db, order), True
    return least(builds, lambda item: -item.worst("s21_db").s21_db, order), False


def stability(intent, limits, table, fold, chosen, stage_2, views, feed_ohm, run_root, timeout_s, workers,
              added_f):
    """Least mu over the band at every corner in both views, with added_f from M1's drain to its gate and the
    feed at feed_ohm."""
    factors = {corner.name: sizing.corner_factor(intent, corner) for corner in limits.corners}
    tasks = []
    for corner in limits.corners:
        factor = factors[corner.name]
        _, m3_here, _ = sizing.stage_2_parts(table, corner, factor, stage_2.ratio, chosen.densities[1],
                                             chosen.counts[2], chosen.counts[3])
        for view in ("kit", "junction"):
            text = deck(table, corner, factor, chosen.densities[0], m3_here, chosen.densities, chosen.counts,
                        chosen.network, chosen.output, views[view], chosen.rb1, sizing.cap_factor(limits, corner),
                        fold, chosen.cf, chosen.lf, feed_ohm, intent.frequency, analysis="stability", added_f=added_f)
            tasks.append((stable, text, corner, view, feed_ohm, run_root, timeout_s))
    return spice.spread(workers, tasks)


def choose_feed(intent, limits, table, fold, chosen, stage_2, views, run_root, timeout_s, workers, log):
    """The least feed resistance whose low corner keeps mu at least 1 over the band at every corner in both
    views with the added drain-to-gate capacitance; the largest candidate when none does."""
    tried, runs = [], 0
    for feed_ohm in fold.feed_ohm:
        found = stability(intent, limits, table, fold, chosen, stage_2, views, feed_ohm * fold.feed_low_factor,
                          run_root, timeout_s, workers, fold.added_drain_gate_f)
        runs += len(found)
        low = min(found, key=lambda item: (item.mu_min, item.corner, item.view))
        tried.append((feed_ohm, low))
        log(f"feed {feed_ohm:g} ohm (low corner {feed_ohm * fold.feed_low_factor:g} ohm): least mu {low.mu_min:.4f} "
            f"({low.corner}, {low.view}) from {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz with "
            f"{fold.added_drain_gate_f * 1e15:g} fF added from M1's drain to its gate")
        if low.mu_min >= 1:
            return feed_ohm, True, tried, runs
    return fold.feed_ohm[-1], False, tried, runs


def size(intent, limits, table, diodes, run_root, timeout_s, log, workers=1, target=REFERENCE_OHM):
    """The folded stage 1 from step 2 on, with the stacked cascode's stage 2; target is the Zs that the input
    network is matched to in the sizing's own view, 50 ohm unless the check's loop moved it."""
    target = complex(target)
    fold = intent.fold
    frequency = intent.frequency
    corners = limits.corners
    factors = {corner.name: sizing.corner_factor(intent, corner) for corner in corners}
    design_corner = limits.corner(intent.input["design_corner"])
    views = sizing.pads(diodes)
    runs = 0

    log.step("2. current density, folded stage 1")
    grid = sizing.density_grid(table, corners, factors)
    ratios = [count / table.m1_count for count in intent.sweep["m2_instances"]]
    stage_2 = sizing.choose_density(table, corners, factors, ratios, grid, frequency)
    log(f"M1's drain sits at the supply less at most {fold.drop_v:g} V of feed, so its headroom no longer bounds "
        f"the density; NFmin falls with density up to the sweep's end, while a narrower M1 needs less LS than a "
        f"spiral gives, so the densities are tried in the simulated builds")
    densities = []
    for density in fold.densities:
        found, reason = density_points(table, corners, factors, density, frequency, fold.drop_v)
        if found is None:
            log(f"{density * 1e3:.3f} mA/um at tt current: left out, {reason}")
            continue
        densities.append(density)
        worst = max(found, key=lambda item: (item.fmin_db, item.corner))
        log(f"{density * 1e3:.3f} mA/um at tt current: worst-corner NFmin {worst.fmin_db:.2f} dB ({worst.corner}); "
            + ", ".join(f"{item.corner} VDS1 {item.vds1:.2f} V, VDSAT1 {item.vdsat1:.3f} V, fT {item.ft / 1e9:.1f} GHz"
                        for item in found))
    if not densities:
        raise SizingError("no density of fold.densities_ma_per_um serves M1 in the fold")
    log(f"stage 2 stays a stacked cascode: M4/M3 {stage_2.ratio:g} at {stage_2.density * 1e3:.3f} mA/um, by the "
        f"stacked cascode's rule of step 2")

    log.step("3. stage currents and M2")
    current_limit = limits.power_mw * 1e-3 / limits.power_vdd
    worst_factor = max(factors.values())
    check_shares(fold.stages, intent.power["reference"], worst_factor)
    log(f"power row {limits.power_mw:g} mW at {limits.power_vdd:g} V gives {current_limit * 1e3:.2f} mA; divided by "
        f"the bias factor {worst_factor:g} of its worst corner, the stages share {fold.stages:g} of the limit, M1 "
        f"and M2 together taking the stage 1 share")
    first_feed = fold.feed_ohm[0]
    builds = []
    for density in densities:
        for share_1 in fold.shares:
            for ratio in fold.m2_ratios:
                label = f"{density * 1e3:.3f} mA/um, stage 1 {share_1:g}, M2/M1 {ratio:g}"
                try:
                    item = build(intent, limits, table, fold, density, stage_2, views, share_1,
                                 fold.stages - share_1, ratio, first_feed, run_root, timeout_s, workers, target)
                except SizingError as error:
                    log(f"{label}: cannot be built, {error}")
                    continue
                runs += item.runs
                builds.append(item)
                low, noisy = item.worst("s21_db"), item.worst("nf_db", low=False)
                log(f"{label}: M1 {item.counts[0]} and M2 {item.counts[1]} instances, M1 "
                    f"{item.currents[0] * 1e3:.2f} mA, M2 {item.currents[1] * 1e3:.2f} mA, stage 2 "
                    f"{item.currents[2] * 1e3:.2f} mA; worst S21 {low.s21_db:.1f} dB ({low.corner}, {low.view}), worst "
                    f"NF {noisy.nf_db:.2f} dB ({noisy.corner}, {noisy.view})")
    if not builds:
        raise SizingError("no density, share and M2 ratio of the fold can be built")
    chosen, holds = choose(builds, limits.s21_db)
    if holds:
        log(f"chosen: {chosen.density * 1e3:.3f} mA/um, stage 1 {chosen.share_1:g} and M2/M1 {chosen.m2_ratio:g}, "
            f"the least worst-corner NF of those whose worst S21 holds {limits.s21_db:g} dB")
    else:
        log(f"chosen: {chosen.density * 1e3:.3f} mA/um, stage 1 {chosen.share_1:g} and M2/M1 {chosen.m2_ratio:g}, the "
            f"highest worst-corner S21, as none holds {limits.s21_db:g} dB at every corner")
    n1, n2, n3, n4 = chosen.counts
    width = table.width
    split = gate.split(n1 * table.ng, table.finger_um, table.length_um, intent.device["gate_ends"],
                       intent.device["gate_contacts_per_end"], design_corner, run_root, timeout_s)
    runs += split.runs
    if split.choice.ng != table.ng:
        raise SizingError(f"the nearest split of M1 has ng {split.choice.ng}, but the operating points were swept "
                          f"with ng {table.ng}")
    log(f"gate of M1: drawn {split.fingers} fingers read {split.drawn_ohm:.2f} ohm at {design_corner.name}; split "
        f"into {split.choice.instances} instances of ng {split.choice.ng}, the model reads "
        f"{split.choice.model_ohm:.2f} ohm")
    log(f"M1 {n1} instances ({n1 * width:g} um), M2 {n2} ({n2 * width:g} um), M3 {n3} ({n3 * width:g} um), "
        f"M4 {n4} ({n4 * width:g} um)")

    log.step("4. damped feed")
    feed_ohm, feed_holds, tried, feed_runs = choose_feed(intent, limits, table, fold, chosen, stage_2, views, run_root,
                                                          timeout_s, workers, log)
    runs += feed_runs
    drop = chosen.currents[0] * max(factors.values()) * feed_ohm
    if feed_holds:
        log(f"chosen: feed {feed_ohm:g} ohm, the least candidate that holds mu at least 1; it drops {drop * 1e3:.0f} "
            f"mV at M1's highest current")
    else:
        log(f"no candidate holds mu at least 1; the largest, {feed_ohm:g} ohm, is kept and the stability margin is "
            f"unmet")
    if drop > fold.drop_v:
        log(f"the feed drops {drop * 1e3:.0f} mV, past the {fold.drop_v * 1e3:.0f} mV that the density assumed")
    # the builds of step 3 ran with the first feed, so the chosen one stands as it is when that feed holds
    final = chosen
    if feed_ohm != first_feed:
        final = build(intent, limits, table, fold, chosen.density, stage_2, views, chosen.share_1, chosen.share_2,
                      chosen.m2_ratio, feed_ohm, run_root, timeout_s, workers, target)
        runs += final.runs
    if final.counts != chosen.counts:
        raise SizingError("the build with the chosen feed changed the instance counts")
    chosen = final
    network, output = chosen.network, chosen.output

    log.step(f"5. input network at {design_corner.name}")
    if target != REFERENCE_OHM:
        log(f"the check's loop moved the target of Zs at the pad to {target.real:.1f}{target.imag:+.1f}j ohm in the "
            "sizing's own view")
    log(f"LS {network.ls * 1e12:.1f} pH, LG {network.lg * 1e12:.1f} pH, CGS {network.cgs * 1e15:.1f} fF, CI "
        f"{network.ci * 1e12:.3f} pF, Zs {network.zs.real:.1f}{network.zs.imag:+.1f}j ohm in {network.passes} "
        f"passes; CGS {network.cgs_note}")

    log.step("6. enable bound")
    tau, enable_corner = chosen.enable
    gate2_s = fold.gate2_ohm * fold.gate2_bypass_f
    allocation_s = intent.input["enable_time_constant_ns"] * 1e-9
    log(f"RB1 {chosen.rb1 / 1e3:.1f} kohm: RB1 (CI + CGS + Cgs1) = {tau * 1e9:.2f} ns at {enable_corner}; RB2 "
        f"{fold.gate2_ohm / 1e3:g} kohm with {fold.gate2_bypass_f * 1e12:g} pF at M2's gate, {gate2_s * 1e9:.1f} ns, "
        f"{'within' if gate2_s <= allocation_s else 'past'} the {allocation_s * 1e9:g} ns allocation")

    log.step(f"7. fold node, stage 2 and output at {design_corner.name}")
    log(f"CF {chosen.cf * 1e12:.3f} pF ({fold.cf_reactance_ohm:g} ohm at {frequency / 1e9:g} GHz); Lf1 and Lf2 "
        f"{chosen.lf_target * 1e12:.1f} pH each resonate the fold node; feed bypass "
        f"{fold.feed_bypass_f * 1e12:g} pF")
    log(f"CC {output.cc * 1e15:.1f} fF; LD1 {output.ld1_target * 1e12:.1f} pH; LD2 {output.ld2_target * 1e12:.1f} pH "
        f"and COUT {output.cout * 1e15:.1f} fF match 50 ohm to the {output.parallel_ohm:.0f} ohm loss at M4's drain")

    log.step("8. spirals")
    spirals = {"LG": network.gate_spiral, "LS": network.source_spiral, "Lf1": chosen.lf, "Lf2": chosen.lf,
               "LD1": output.ld1, "LD2": output.ld2}
    for name, item in spirals.items():
        shape = item.geometry
        qs = ", ".join(f"{item.model.q(frequency, corner.temp):.1f} at {corner.name}" for corner in corners)
        log(f"{name}: w {shape.w:g} um, s {shape.s:g} um, d {shape.d:g} um, nr_r {shape.turns}, "
            f"{item.inductance * 1e12:.1f} pH; Q {qs}")

    log.step(f"9. predicted and simulated, and the noise split at {design_corner.name}")
    splits = {}
    factor = factors[design_corner.name]
    _, m3_here, _ = sizing.stage_2_parts(table, design_corner, factor, stage_2.ratio, chosen.densities[1],
                                         chosen.counts[2], chosen.counts[3])
    for view in ("kit", "junction"):
        text = deck(table, design_corner, factor, chosen.densities[0], m3_here, chosen.densities, chosen.counts,
                    network, output, views[view], chosen.rb1, sizing.cap_factor(limits, design_corner), fold,
                    chosen.cf, chosen.lf, feed_ohm, frequency, analysis="split")
        splits[view] = noise_split(text, design_corner, view, chosen.counts, run_root, timeout_s)
        runs += 1
        excess = splits[view].factor - 1
        log(f"{view} view, shares of F - 1 = {excess:.3f}: " + ", ".join(
            f"{name} {value / excess * 100:.1f} %" for name, value in splits[view].parts.items()))
    for item in chosen.predictions:
        log(f"{item.corner}, {item.view}: input stage S11 {item.s11_db:.1f} dB ({item.s11_equation_db:.1f} dB by the "
            f"equations), NF {item.nf_db:.2f} dB, NFmin {item.fmin_db:.2f} dB, VDS1 {item.vds1:.3f} V")
    for item, estimate in zip(chosen.wholes, chosen.estimates):
        log(f"{item.corner}, {item.view}: both stages S21 {item.s21_db:.1f} dB ({estimate.s21_db:.1f}), S11 "
            f"{item.s11_db:.1f} dB ({estimate.s11_db:.1f}), NF {item.nf_db:.2f} dB ({estimate.nf_db:.2f})")
    margins = sizing.misses(chosen.predictions, limits, intent.allowance)
    margins += sizing.whole_margins(chosen.wholes, limits, intent.allowance)
    for line in margins:
        log(line)
    log(f"ngspice runs: {runs}")

    complex_pair = lambda value: [value.real, value.imag] if isinstance(value, complex) else value
    i1, i2, i3 = chosen.currents
    return {
        "topology": "folded", "runs": runs, "pad_target": [target.real, target.imag],
        "density_a_per_um": chosen.densities[0], "stage_2_density_a_per_um": chosen.densities[1],
        "m2_ratio": stage_2.ratio, "fold_m2_ratio": chosen.m2_ratio,
        "shares": {"stage_1": chosen.share_1, "stage_2": chosen.share_2, "reference": intent.power["reference"]},
        "instances": {"M1": n1, "M2": n2, "M3": n3, "M4": n4},
        "currents_a": {"stage_1": i1, "m2": i2, "stage_2": i3,
                       "reference": intent.power["reference"] * current_limit / worst_factor},
        "gate_split": {"instances": split.choice.instances, "ng": split.choice.ng,
                       "model_ohm": split.choice.model_ohm, "drawn_ohm": split.drawn_ohm},
        "input": {"cgs": network.cgs, "ls": network.ls, "lg": network.lg, "ci": network.ci, "rb1": chosen.rb1,
                  "enable_time_constant": {"seconds": tau, "corner": enable_corner}},
        "fold": {"cf": chosen.cf, "feed_ohm": feed_ohm, "feed_bypass": fold.feed_bypass_f, "rb2": fold.gate2_ohm,
                 "gate2_bypass": fold.gate2_bypass_f, "feed_holds": feed_holds,
                 "header": {"finger_um": fold.header_finger_um, "fingers": fold.header_fingers,
                            "length_um": fold.header_length_um},
                 "feed_tried": [{"ohm": ohm, "mu_min": low.mu_min, "corner": low.corner, "view": low.view}
                                for ohm, low in tried]},
        "output": {"cc": output.cc, "ld1": output.ld1_target, "ld2": output.ld2_target, "cout": output.cout},
        "spirals": {name: {"w": item.geometry.w, "s": item.geometry.s, "d": item.geometry.d,
                           "nr_r": item.geometry.turns, "inductance": item.inductance,
                           "q": {corner.name: item.model.q(frequency, corner.temp) for corner in corners}}
                    for name, item in spirals.items()},
        "builds": [{"density_a_per_um": item.density, "stage_1": item.share_1, "m2_ratio": item.m2_ratio, "worst_s21_db": item.worst("s21_db").s21_db,
                    "worst_nf_db": item.worst("nf_db", low=False).nf_db} for item in builds],
        "predictions": [{key: complex_pair(value) for key, value in item.__dict__.items()}
                        for item in chosen.predictions],
        "both_stages": [item.__dict__ for item in chosen.wholes],
        "both_stages_algebra": [item.__dict__ for item in chosen.estimates],
        "margins": margins,
        "m1_points": [{"corner": name, "vds1": item.vds1, "vdsat1": item.m1.vdsat, "vds2": item.vds2}
                      for name, item in chosen.points.items()],
        "noise_split": {"corner": design_corner.name,
                        **{view: {"noise_factor": found.factor, "parts": found.parts, "generators": found.generators}
                           for view, found in splits.items()}},
    }
