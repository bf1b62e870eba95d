# plumb-guard

plumb-guard sizes inductively degenerated cascode LNAs on IHP SG13G2 whose input ESD diodes are part of the input match, and proves the method by drawing and signing off real blocks. The first block is `lna_a`, a 24 GHz LNA with a dual-diode input (JV_T from RFIN to VDD, JV_B from VSS to RFIN), an RC-triggered power clamp and an enable. The diode cells `esd_dp` and `esd_dn` and the supply clamp `clamp` are drawn and pass signoff's drc, lvs and pex, and the clamp holds its own rows at the four corners (described in `doc/clamp.rst`). `plumb-guard guard-rings` checks that every MOS and diode of a drawn cell sits in a closed guard ring tied to its supply. The spirals of the block are the kit's `inductor2` PCell, simulated with the project's own lumped model (`models/spiral.spice`, described in `doc/spiral.rst`), and `plumb-guard spiral-invert` turns an inductance into PCell parameters. `plumb-guard size specs/lna_a.toml` (`make size`) sizes `lna_a`, a folded stage 1 and a stacked stage 2, from the design intent, the locked limits and the diode table, on operating points and noise parameters that it sweeps in ngspice, and writes `build/lna_a/design.json` and the schematic (described in `doc/sizing.rst`). `plumb-guard check` (`make check`) runs the block's benches on that schematic with the extracted diode cells at the four corners and goes back round the sizing with the simulated Zs at the pad (described in `doc/lna_a.rst`). The layout of `lna_a` and the rest of its rows stand in `signoff/pending`, so `signoff run` ends in SIGNOFF OPEN until the block is drawn.

## Set-up

On a fresh machine, from the root of a clone:

    make lna_a    # builds every layout and netlist from source, sizes lna_a, then runs signoff run signoff/lna_a.toml
    make test     # the tests

Both commands make the Python environment in `.venv` (Python 3.11, with the pinned packages of `pyproject.toml`) when it is missing. `.ci/run` installs what CI uses and runs both.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's decks, extraction, the specification's rows and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. |
| IHP SG13G2 PDK in `$PDK_ROOT` | models, symbols, layout rules and decks |
| ngspice 45 | benches |
| xschem | schematics and their netlists |
| KLayout (klayout.db) | layout generators, and the kit's SG13_dev PCells for the spirals |
| the kit's KLayout LVS deck (`run_lvs.py`) | LVS of the spiral test cell (`make spiral-lvs`), before the LNA relies on the PCell |
| Magic and netgen | extraction and LVS, run by `signoff` |

numpy, scipy, sympy, scikit-rf, klayout and pytest come from PyPI at the versions pinned in `pyproject.toml`.

## Layout of the repository

| Path | Contents |
|---|---|
| `plumbguard/` | the tool: diode generator, supply clamp (schematic writer, layout generator, leakage and candidate study), guard-ring check, junction capacitance, diode table, ngspice runner, reference table, spiral model and its inversion, the second methods of the spiral model (Greenhouse sum, filament and capacitance solves), the spiral test cell and its own check, the input-network equations, noise parameters and their fit, swept operating points, gate resistance, the sizing order and the folded stage 1, the schematic writer, the bias cell and its study, the middle-node study, and the check of lna_a with its loop, robustness case and kick bench |
| `specs/` | design intent: `lna_a.toml` for the sizing, `clamp.toml` and `clamp_study.toml` for the supply clamp, diode geometry, the table's finger counts, the spiral test cell and the spiral table's geometries |
| `xschem/` | schematics, testbenches, the project's spiral symbol and the clamp's symbol |
| `models/` | `spiral.spice`, the spiral model that the benches and every simulation of `signoff run` read |
| `benches/` | ngspice testbenches |
| `signoff/` | the sign-off configuration, the locked specification `lna_a.limits.toml` and `pending` |
| `doc/` | reference manual |
| `tests/` | tests, `cases/` (own inputs), `fixtures/` (copied from elsewhere), `faults/` (planted test bugs), `misses.toml` (failing cases that stay in) |
| `perf/` | the benchmark of the sizing's ngspice runs against differential evolution (`make perf`, outside CI) |

The locked specification is copied by `make lock LOCK=<folder of the locked files>` and the reference table by `make fixtures SEEDS=<folder of the reference paper>`. CI reads only the committed copies.
