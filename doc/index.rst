plumb-guard
===========

.. toctree::
   :maxdepth: 1

   esd
   clamp
   spiral
   sizing
   design_review
   ci_time
