Crowding rule ranked narrow windings first
==========================================

The coil generator estimated each spiral's Q at 2.45 GHz by raising its DC resistance
with the current-crowding rule of Kuhn and Ibrahim (Analysis of current crowding effects
in multiturn spiral inductors, IEEE Transactions on Microwave Theory and Techniques,
2001), applied to every turn. The search picked the spiral with the highest estimate.
With the three-metal winding added, the estimate fell although the DC resistance fell by
a quarter (``coil.figures.report`` at 27 C):

.. list-table::
   :header-rows: 1

   * - Geometry
     - Stack
     - R at DC, a half
     - Q estimate
   * - 3 turns of 12 um at 3 um, 200 um outside
     - met4+met5
     - 1.415 ohm
     - 3.76
   * - the same
     - met3+met4+met5
     - 1.081 ohm
     - 3.29

Cause
-----

The rule's onset frequency falls as the square of the width and in proportion to the
sheet resistance, so its rise grows as W\ :sup:`4` over R\ :sub:`sheet`\ :sup:`2`. Applied
to every turn, where it holds only for the inner ones, it punishes exactly the wide and
thick windings that have the least resistance. A filament solve of the same spirals
finds the rise far smaller.

Fix
---

The rule is gone. ``coil/filaments.py`` solves each drawn winding as partial
inductances, and ``coil.figures.q_solved`` and ``make coil`` take Q from that solve. The
search ranks on DC resistance only as a fast filter and solves the best few
(``make coil-search``).
