CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit 4ddaffc, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 25
   * - tests
     - ``make test`` (1282 tests, among them the ngspice runs of the spiral model, the noise-parameter fit, the operating-point sweep, the input stage, both stages and a small folded sizing, the clamp and bias studies' hand calculations, the testbenches, the kick bench and Zs at the pad on their stand-ins, and two runs of the kit's LVS deck on the spiral test cell)
     - 163
   * - build
     - ``make layouts netlists esd-table spiral-table`` (eight diode cells and the clamp, the netlists of every cell, ``lna_a`` and the testbenches, ``signoff extract``, the diode table and the spiral table)
     - 20
   * - signoff
     - ``make lna_a``, which sizes ``lna_a`` and writes its schematic (``make size``, 200 ngspice runs), runs the bias and clamp studies, the guard-ring check, the check with its loop, robustness case and kick (78 ngspice runs) and the middle-node study, and runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of nine cells, the clamp's rows and the rows of ``lna_a`` on its schematic at four corners with 20 mismatch samples at tt, the iip3 and ramp benches, three faults, eleven rebuilt files)
     - 1158
   * - total
     -
     - 1366

Inside the signoff step, signoff reported 50 s for drc and 610 s for the spec check, of which the iip3 bench takes about 5 minutes on 2 cores and the ramp bench about 2.5 minutes. Most of the rest is the sizing, whose Python between the ngspice runs (the spiral inversions and the input match's solves) keeps one core busy, so more workers shorten it little. The budget for the whole of CI is 60 minutes.
