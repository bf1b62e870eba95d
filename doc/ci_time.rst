CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit 1e8d451, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 31
   * - tests
     - ``make test`` (859 tests, among them the ngspice runs of the spiral model, the noise-parameter fit, the operating-point sweep, the input stage and both stages, the clamp and bias studies' hand calculations, the testbenches on their stand-ins, and two runs of the kit's LVS deck on the spiral test cell)
     - 66
   * - build
     - ``make layouts netlists esd-table spiral-table`` (eight diode cells and the clamp, the netlists of every cell, ``lna_a`` and the testbenches, ``signoff extract``, the diode table and the spiral table)
     - 16
   * - signoff
     - ``make lna_a``, which sizes ``lna_a`` and writes its schematic (``make size``), runs the bias and clamp studies and the guard-ring check, and runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of nine cells, the clamp's rows and the rows of ``lna_a`` on its schematic at four corners with 20 mismatch samples at tt, three faults, nine rebuilt files)
     - 451
   * - total
     -
     - 564

Inside the signoff step, signoff reported 127 s for drc, most of it the clamp, and 310 s for the spec check. ``make check`` was added after that run and took 5 s for 36 ngspice runs on 8 workers, so it adds well under a minute on 2. ``make size`` took 82 s on the same 2 cores in a run of commit 6b5c7a6. The budget for the whole of CI is 60 minutes.
