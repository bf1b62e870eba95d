plumb-guard
===========

.. toctree::
   :maxdepth: 1

   lna_a
   bias
   esd
   clamp
   spiral
   sizing
   design_review
   ci_time
