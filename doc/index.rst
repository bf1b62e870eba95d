plumb-guard
===========

.. toctree::
   :maxdepth: 1

   esd
   design_review
   ci_time
