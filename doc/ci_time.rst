CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit 8fc43c5, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 33
   * - tests
     - ``make test`` (740 tests, among them the ngspice runs of the spiral model, the noise-parameter fit, the operating-point sweep, the input stage and both stages, the clamp study's hand calculation and second simulation, and two runs of the kit's LVS deck on the spiral test cell)
     - 64
   * - build
     - ``make layouts netlists esd-table spiral-table`` (eight diode cells and the clamp, their netlists and the clamp's testbenches, ``signoff extract``, the diode table and the spiral table)
     - 13
   * - signoff
     - ``make lna_a``, which sizes ``lna_a`` (``make size``), runs the clamp study and the guard-ring check, and runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of nine cells, the clamp's rows at four corners, three faults, five rebuilt files)
     - 407
   * - total
     -
     - 517

Inside the signoff step, the clamp study took 8.1 s for 81 ngspice runs on two workers, and signoff reported 118 s for drc (most of it the clamp) and 280 s for the spec check, which runs the clamp's three testbenches on its extraction at four corners. ``make size`` took 82 s on the same 2 cores in a run of commit 6b5c7a6: 81 ngspice runs on two workers and the spiral inversions of the sizing. The budget for the whole of CI is 60 minutes.
