CI time
=======

``.ci/run`` times each of its steps and prints the times at the end. The figures below are from one run on a fresh clone of commit ce0d22b, limited to 2 cores (``taskset -c 0,1``) and started with an empty HOME, on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Time (s)
   * - install
     - ``make .venv/.done`` (venv and the pinned PyPI packages; no apt package was missing)
     - 59
   * - tests
     - ``make test``
     - 2
   * - build
     - ``make layouts netlists esd-table`` (eight diode cells, their netlists, ``signoff extract`` and the diode table)
     - 9
   * - signoff
     - ``make lna_a``, which runs ``signoff run signoff/lna_a.toml`` (drc, lvs and pex of eight cells, one fault, the rebuilt table)
     - 50
   * - total
     -
     - 120

The kit's DRC deck takes most of the signoff step. The budget for the whole of CI is 60 minutes.
