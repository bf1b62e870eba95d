plumb-guard
===========

.. toctree::
   :maxdepth: 1

   esd
   spiral
   sizing
   design_review
   ci_time
