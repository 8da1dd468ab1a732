.. ============================================================================
.. design_notes.rst
.. Design failures met and their fixes
.. ============================================================================

======================
fulsar Design Notes
======================

1 Failures and Fixes
====================

Each design failure met while the blocks were built is given below with its
cause and fix, in the order in which it was met. Each names the bench, corner
and netlist that showed it.
