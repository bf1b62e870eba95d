CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit 6b5c7a6, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 33
   * - tests
     - ``make test`` (565 tests, among them the ngspice runs of the spiral model, the noise-parameter fit, the operating-point sweep, the input stage and both stages, and two runs of the kit's LVS deck on the spiral test cell)
     - 52
   * - build
     - ``make layouts netlists esd-table spiral-table`` (eight diode cells, their netlists, ``signoff extract``, the diode table and the spiral table)
     - 12
   * - signoff
     - ``make lna_a``, which sizes ``lna_a`` (``make size``) and runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of eight cells, two faults, three rebuilt files)
     - 123
   * - total
     -
     - 220

``make size`` alone took 82 s on the same 2 cores in a separate run of the same clone: 81 ngspice runs on two workers (36 for the operating-point table, and for each of five splits of the stages' current a gate split and eight runs of both stages) and the spiral inversions of the sizing. Its ``design.json`` equals that of the same commit sized on 8 workers. The kit's DRC deck and the two faults take most of the rest of the signoff step. The budget for the whole of CI is 60 minutes.
