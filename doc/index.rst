ibdual reference manual
=======================

ibdual is a library of hardened voter and register cells for the IHP SG13G2
process, together with the 16-bit self-voting DMR register slice that uses
them.

.. toctree::
   :maxdepth: 2

   template
   voters
   dff
   block
   slice
   design_review
