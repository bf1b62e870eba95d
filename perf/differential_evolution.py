#!/usr/bin/env python3
import argparse
import math
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from plumbguard import equations, noise, operating, parameters, sizing, spice, spiral

# the variables as the solver sees them: V, instances, fF, pH, pH
NAMES = ("vgs", "n1", "cgs", "ls", "lg")
BOUNDS = ((0.35, 0.95), (4, 40), (0.0, 500.0), (20.0, 400.0), (100.0, 1500.0))
SCALES = (1.0, 1.0, 1e-15, 1e-12, 1e-12)
INTEGRAL = (False, True, False, False, False)

# a shortfall of one unit is 1 dB of S11, 0.1 dB of NF, 10 % of the tool's M1 current or fT 10 % short of
# the frequency, the tool's own bound on the density
S11_UNIT_DB = 1.0
NF_UNIT_DB = 0.1
CURRENT_UNIT = 0.1
FT_UNIT = 0.1

STRATEGY = "best1bin"
POPULATION = 15
GENERATIONS = 100
SEED = 1


class BenchmarkError(Exception):
    pass


class Reached(Exception):
    def __init__(self, evaluation):
        super().__init__("targets reached")
        self.evaluation = evaluation


# design.json

def _field(data, path, where):
    value = data
    for key in path:
        if isinstance(key, int):
            if not isinstance(value, list) or key >= len(value):
                raise BenchmarkError(f"{where}: no {_name(path)}")
        elif not isinstance(value, dict) or key not in value:
            raise BenchmarkError(f"{where}: no {_name(path)}")
        value = value[key]
    return value


def _name(path):
    return "".join(f"[{key}]" if isinstance(key, int) else f".{key}" for key in path).lstrip(".")


def _number(data, path, where, positive=False, whole=False):
    try:
        return sizing._number(_field(data, path, where), f"{where}: {_name(path)}", positive, whole)
    except sizing.SizingError as failure:
        raise BenchmarkError(str(failure)) from None


@dataclass(frozen=True)
class Design:
    runs: int
    n1: int
    m2_ratio: float
    ng: int
    finger_um: float
    length_um: float
    cgs: float
    ls: float
    lg: float
    ci: float
    rb1: float
    spirals: dict
    pads: dict
    predictions: tuple


def read_design(path):
    path = Path(path)
    where = str(path)
    data = parameters.json_file(path, "design", BenchmarkError, "plumb-guard size specs/lna_a.toml --workers N writes it")
    if not isinstance(data, dict):
        raise BenchmarkError(f"{where}: expected a table of the design")

    spirals = {}
    for name in ("LG", "LS"):
        shape = [_number(data, ("spirals", name, key), where, positive=True) for key in ("w", "s", "d")]
        turns = _number(data, ("spirals", name, "nr_r"), where, positive=True, whole=True)
        try:
            spirals[name] = spiral.model(*shape, turns)
        except spiral.SpiralError as failure:
            raise BenchmarkError(f"{where}: spirals.{name}: {failure}") from None

    pads = {}
    for view in ("kit", "junction"):
        pads[view] = sizing.Pad(view, _number(data, ("pad", view, "c1"), where, positive=True),
                                _number(data, ("pad", view, "g1"), where), "")

    rows = _field(data, ("predictions",), where)
    if not isinstance(rows, list) or not rows:
        raise BenchmarkError(f"{where}: predictions must be a list of corners and views")
    predictions = []
    for index in range(len(rows)):
        corner, view = (_field(data, ("predictions", index, key), where) for key in ("corner", "view"))
        if not isinstance(corner, str) or view not in pads:
            raise BenchmarkError(f"{where}: predictions[{index}] names corner {corner!r} and view {view!r}")
        figures = {key: _number(data, ("predictions", index, key), where, positive=key in ("density", "vds1", "nf_db"))
                   for key in ("density", "vds1", "s11_db", "s11_equation_db", "nf_db", "fmin_db")}
        zs = [_number(data, ("predictions", index, "zs", part), where) for part in (0, 1)]
        predictions.append(sizing.Prediction(corner, view, zs=complex(*zs), **figures))

    return Design(
        runs=_number(data, ("runs",), where, positive=True, whole=True),
        n1=_number(data, ("instances", "M1"), where, positive=True, whole=True),
        m2_ratio=_number(data, ("m2_ratio",), where, positive=True),
        ng=_number(data, ("unit", "ng"), where, positive=True, whole=True),
        finger_um=_number(data, ("unit", "finger_um"), where, positive=True),
        length_um=_number(data, ("unit", "length_um"), where, positive=True),
        cgs=_cgs(data, where),
        ls=_number(data, ("input", "ls"), where, positive=True),
        lg=_number(data, ("input", "lg"), where, positive=True),
        ci=_number(data, ("input", "ci"), where, positive=True),
        rb1=_number(data, ("input", "rb1"), where, positive=True),
        spirals=spirals, pads=pads, predictions=tuple(predictions))


def _cgs(data, where):
    value = _number(data, ("input", "cgs"), where)
    if value < 0:
        raise BenchmarkError(f"{where}: input.cgs must not be negative, got {value!r}")
    return value


# one evaluation

@dataclass(frozen=True)
class Evaluation:
    values: tuple
    density: float
    ft: float
    current: float
    s11_db: float
    nf_db: float
    shortfall: float


class Benchmark:
    """The input stage at one corner and pad view; every evaluation is one ngspice run of M1's unit."""

    def __init__(self, intent, design, corner, view, vds1, caps, targets, current_limit, run_root, timeout_s,
                 workers):
        self.intent, self.design, self.corner, self.pad = intent, design, corner, design.pads[view]
        self.vds1, self.caps, self.targets, self.current_limit = vds1, caps, targets, current_limit
        self.run_root, self.timeout_s = Path(run_root), timeout_s
        self.executor = ThreadPoolExecutor(max_workers=workers)
        self.evaluations = []
        self.batches = 0
        self.made = 0

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)

    def point(self, vgs):
        self.run_root.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix="evaluation-", dir=self.run_root))
        design = self.design
        (found,) = operating.sweep(self.corner, self.vds1, [vgs], design.ng, design.finger_um, design.length_um,
                                   self.intent.frequency, folder, self.timeout_s)
        shutil.rmtree(folder)
        return found

    def figures(self, point, n1, cgs, ls, lg):
        design, corner = self.design, self.corner
        chain, correlation = sizing.pad_chain(self.intent, point, n1, cgs * self.caps, self.pad,
                                              design.ci * self.caps, design.spirals["LG"], design.spirals["LS"],
                                              corner.temp, ls, lg, design.rb1)
        n2 = max(1, round(design.m2_ratio * n1))
        zin = complex(sizing.input_impedance(chain, 1 / (n2 * point.gm)))
        s11 = float(equations.reflection_db(zin))
        nf = 10 * math.log10(noise.factor_from_chain(correlation, sizing.REFERENCE_OHM))
        current = n1 * point.ids
        shortfall = max((s11 - self.targets[0]) / S11_UNIT_DB, (nf - self.targets[1]) / NF_UNIT_DB,
                        (current / self.current_limit - 1) / CURRENT_UNIT,
                        (1 - point.ft / self.intent.frequency) / FT_UNIT, 0.0)
        return Evaluation((point.vgs, n1, cgs, ls, lg), point.density, point.ft, current, s11, nf, shortfall)

    def evaluate(self, values):
        vgs, n1, cgs, ls, lg = (float(value) * scale for value, scale in zip(values, SCALES))
        return self.figures(self.point(vgs), int(round(n1)), cgs, ls, lg)

    def objective(self, values):
        return self.evaluate(values).shortfall

    def __call__(self, function, population):
        # the solver hands over one generation at a time; the runs are kept in the order of the
        # population, so the count does not depend on which thread finishes first
        population = [np.array(values, dtype=float) for values in population]
        try:
            found = list(self.executor.map(self.evaluate, population))
        except (sizing.SizingError, operating.OperatingError, noise.NoiseError, spice.SpiceError) as failure:
            raise BenchmarkError(f"generation {self.batches}: {failure}") from None
        except (ValueError, TypeError, ArithmeticError) as failure:
            # the solver reads ValueError and TypeError as a malformed map, so they leave here renamed
            raise BenchmarkError(f"generation {self.batches}: {type(failure).__name__}: {failure}") from None
        self.batches += 1
        self.made += len(found)
        for evaluation in found:
            self.evaluations.append(evaluation)
            if evaluation.shortfall == 0:
                raise Reached(evaluation)
        return [evaluation.shortfall for evaluation in found]


# report

def describe(evaluation):
    vgs, n1, cgs, ls, lg = evaluation.values
    return (f"S11 {evaluation.s11_db:.2f} dB, NF {evaluation.nf_db:.3f} dB, M1 {evaluation.current * 1e3:.2f} mA; "
            f"VGS {vgs:.4f} V ({evaluation.density * 1e3:.4f} mA/um, fT {evaluation.ft / 1e9:.1f} GHz), n1 {n1}, "
            f"CGS {cgs * 1e15:.1f} fF, LS {ls * 1e12:.1f} pH, LG {lg * 1e12:.1f} pH")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Size lna_a's input stage with scipy's differential evolution, one ngspice run of M1 per "
                    "evaluation, until the worst corner meets the sizing tool's worst predicted S11 and NF, "
                    "and compare its count of ngspice runs with the tool's. A benchmark, run by hand (make perf).")
    parser.add_argument("design", nargs="?", default="build/lna_a/design.json",
                        help="design.json written by plumb-guard size (default %(default)s)")
    parser.add_argument("--spec", default="specs/lna_a.toml", help="design intent (default %(default)s)")
    parser.add_argument("--workers", type=int, default=1,
                        help="ngspice runs at a time; the count does not depend on it (default %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the solver (default %(default)s)")
    parser.add_argument("--generations", type=int, default=GENERATIONS,
                        help="most generations after the first population (default %(default)s)")
    parser.add_argument("--runs", default="build/perf/runs", help="folder of the run folders (default %(default)s)")
    parser.add_argument("--timeout", type=float, default=600.0, help="seconds allowed to each ngspice run")
    arguments = parser.parse_args(argv)
    try:
        return benchmark(arguments)
    except (BenchmarkError, sizing.SizingError, operating.OperatingError, noise.NoiseError, spice.SpiceError,
            spiral.SpiralError, OSError) as failure:
        print(f"differential_evolution: {failure}", file=sys.stderr)
        return 1


def benchmark(arguments):
    for name in ("workers", "generations"):
        if getattr(arguments, name) < 1:
            raise BenchmarkError(f"--{name} must be 1 or more")
    if not arguments.timeout > 0:
        raise BenchmarkError("--timeout must be above zero")
    started = time.monotonic()
    design = read_design(arguments.design)
    intent = sizing.load_intent(arguments.spec)
    limits = sizing.load_limits(intent.limits)

    # the worst corner and the targets
    worst = max(design.predictions, key=lambda item: item.nf_db)
    corner = limits.corner(worst.corner)
    caps = sizing.cap_factor(limits, corner)
    targets = (max(item.s11_db for item in design.predictions), max(item.nf_db for item in design.predictions))
    unit_width = design.ng * design.finger_um
    current_limit = worst.density * design.n1 * unit_width

    print(f"worst corner: {corner.name} with the {worst.view} pad view, the highest NF the tool predicts "
          f"({worst.nf_db:.3f} dB)")
    print(f"targets at that corner: S11 at most {targets[0]:.2f} dB and NF at most {targets[1]:.3f} dB, the tool's "
          f"worst predictions over all {len(design.predictions)} corners and views, and M1's current at most the "
          f"tool's {current_limit * 1e3:.2f} mA there, with fT at least {intent.frequency / 1e9:g} GHz as the tool "
          f"asks of its density")
    print(f"held at the tool's values: CI {design.ci * 1e12:.3f} pF, RB1 {design.rb1 / 1e3:.1f} kohm, VDS1 "
          f"{worst.vds1:.3f} V, M2/M1 {design.m2_ratio:g}, the spirals' loss per henry; CI and CGS scaled by "
          f"{caps:g} for the corner's MIM capacitance")
    print("load on M1's drain: 1 / (n2 gm) with n2 = round(M2/M1 n1) and gm of M1's own point, where the tool "
          "reads M2's gm at M2's density and drain voltage")
    print("variables: " + ", ".join(
        f"{name} {low:g} to {high:g} {unit}" for name, (low, high), unit in
        zip(("VGS", "n1", "CGS", "LS", "LG"), BOUNDS, ("V", "(rounded)", "fF", "pH", "pH"))))
    print(f"solver: {STRATEGY}, population {POPULATION * len(NAMES)}, at most {arguments.generations} generations, "
          f"seed {arguments.seed}, deferred updating, {arguments.workers} workers")
    print("every evaluation is one ngspice run of M1's unit at the evaluated VGS; runs are counted in the order of "
          "the population, so the count does not depend on the worker count")

    run_root = Path(arguments.runs)
    if run_root.exists():
        shutil.rmtree(run_root)
    bench = Benchmark(intent, design, corner, worst.view, worst.vds1, caps, targets, current_limit, run_root,
                      arguments.timeout, arguments.workers)
    reached = None
    try:
        differential_evolution(bench.objective, BOUNDS, strategy=STRATEGY, maxiter=arguments.generations,
                               popsize=POPULATION, tol=0, atol=0, rng=arguments.seed, polish=False, updating="deferred",
                               init="latinhypercube", integrality=INTEGRAL, workers=bench)
    except Reached as stop:
        reached = stop.evaluation
    finally:
        bench.close()
    if not bench.evaluations:
        raise BenchmarkError("the solver evaluated nothing")

    print()
    print(f"tool: {design.runs} ngspice runs; at {corner.name} S11 {worst.s11_db:.2f} dB, NF {worst.nf_db:.3f} dB, "
          f"M1 {current_limit * 1e3:.2f} mA; {worst.density * 1e3:.4f} mA/um, n1 {design.n1}, CGS "
          f"{design.cgs * 1e15:.1f} fF, LS {design.ls * 1e12:.1f} pH, LG {design.lg * 1e12:.1f} pH")
    if reached is None:
        best = min(bench.evaluations, key=lambda item: item.shortfall)
        print(f"differential evolution: targets not reached within {arguments.generations} generations "
              f"({len(bench.evaluations)} ngspice runs); ratio above {len(bench.evaluations) / design.runs:.1f}")
        print(f"best: {describe(best)}")
    else:
        count = len(bench.evaluations)
        print(f"differential evolution: {count} ngspice runs to the targets (generation {bench.batches - 1}, "
              f"{bench.made} runs made in all as the rest of that generation ran beside it)")
        print(f"ratio: {count / design.runs:.1f}")
        print(f"at the stop: {describe(reached)}")
    print(f"wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
