import numpy as np
import sympy as sp

omega, gm, cgst, ls, lg, c1, ci, reference, q_ls, q_lg = sp.symbols(
    "omega gm cgst ls lg c1 ci reference q_ls q_lg", positive=True)
r_ls, r_lg, r_ci, r_g, g1 = sp.symbols("r_ls r_lg r_ci r_g g1", nonnegative=True)
resistance, reactance, susceptance = sp.symbols("resistance reactance susceptance", real=True)


def parallel(admittance, impedance):
    return impedance / (1 + admittance * impedance)


def _input_impedance():
    # gate current i: vgs = i / (j omega CGST), and i + gm vgs flows through the source inductor
    current = sp.Symbol("current")
    vgs = current / (sp.I * omega * cgst)
    source = (current + gm * vgs) * (r_ls + sp.I * omega * ls)
    return sp.expand((vgs + source) / current)


# equation (1), and the same with the source inductor's series loss
ZIN_LOSSY = _input_impedance()
ZIN = ZIN_LOSSY.subs(r_ls, 0)

# equation (2) with CI folded into LG as a negative reactance
BRANCH = ZIN + sp.I * (omega * lg - 1 / (omega * ci))
ZS = parallel(sp.I * omega * c1, BRANCH)

# the same with the pad's shunt conductance, the gate resistance and the series losses of LG, LS and CI
BRANCH_LOSSY = ZIN_LOSSY + r_g + r_lg + r_ci + sp.I * (omega * lg - 1 / (omega * ci))
ZS_LOSSY = parallel(g1 + sp.I * omega * c1, BRANCH_LOSSY)

# Im(Zs) = 0 for a branch resistance + j reactance behind a pad susceptance
_IMAGINARY = sp.numer(sp.together(sp.im(sp.expand_complex(
    parallel(sp.I * susceptance, resistance + sp.I * reactance)))))
ROOT_SMALL, ROOT_LARGE = sorted(
    sp.solve(_IMAGINARY, reactance),
    key=lambda root: float(root.subs({resistance: 1, susceptance: sp.Rational(1, 10)})))
# the largest pad capacitance at which the roots exist
C1_LIMIT = 1 / (2 * omega * resistance)

# the branch a pad of admittance g1 + j omega c1 needs for Zs = reference
BRANCH_MATCHED = 1 / (1 / reference - g1 - sp.I * omega * c1)

# second pass: LS and LG together for Zs = reference, the spiral losses as omega L / Q
_MISMATCH = sp.expand_complex((BRANCH_LOSSY - BRANCH_MATCHED).subs(
    {r_ls: omega * ls / q_ls, r_lg: omega * lg / q_lg}))
(_SECOND,) = sp.solve([sp.re(_MISMATCH), sp.im(_MISMATCH)], [ls, lg], dict=True)
SECOND_LS, SECOND_LG = _SECOND[ls], _SECOND[lg]


def _numeric(expression):
    symbols = sorted(expression.free_symbols, key=str)
    function = sp.lambdify(symbols, expression, "numpy")
    names = [str(symbol) for symbol in symbols]

    def call(**values):
        missing = sorted(set(names) - set(values))
        unused = sorted(set(values) - set(names))
        if missing or unused:
            raise TypeError(f"needs {', '.join(names)}; missing {missing}, not used {unused}")
        return function(*(values[name] for name in names))
    call.names = tuple(names)
    return call


zin = _numeric(ZIN)
zin_lossy = _numeric(ZIN_LOSSY)
zs = _numeric(ZS)
zs_lossy = _numeric(ZS_LOSSY)
root_small = _numeric(ROOT_SMALL)
root_large = _numeric(ROOT_LARGE)
c1_limit = _numeric(C1_LIMIT)
branch_matched = _numeric(BRANCH_MATCHED)
second_ls = _numeric(SECOND_LS)
second_lg = _numeric(SECOND_LG)


def reflection_db(impedance, reference_ohm=50.0):
    gamma = (np.asarray(impedance) - reference_ohm) / (np.asarray(impedance) + reference_ohm)
    return 20 * np.log10(np.abs(gamma))
