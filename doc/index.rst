plumb-guard
===========

.. toctree::
   :maxdepth: 1

   esd
   spiral
   design_review
   ci_time
