CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit c0983f1, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 27
   * - tests
     - ``make test`` (394 tests, among them the ngspice runs of the spiral model, the Greenhouse sums and filament solves, and two runs of the kit's LVS deck on the spiral test cell)
     - 21
   * - build
     - ``make layouts netlists esd-table spiral-table`` (eight diode cells, their netlists, ``signoff extract``, the diode table and the spiral table)
     - 10
   * - signoff
     - ``make lna_a``, which runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of eight cells, two faults, the two rebuilt tables)
     - 37
   * - total
     -
     - 95

The kit's DRC deck and the two faults take most of the signoff step. The budget for the whole of CI is 60 minutes.
