Plate cuts over the diode block's buses
=======================================

The first assembly of ``daupad_core`` failed KLayout's DRC with 2192 via3.1,
4384 via3.1_b and 6439 via3.2 errors (``signoff run signoff/daupad_core.toml
--only drc``). ``esd_dual`` and ``rc_clamp`` were each clean on their own.

Cause
-----

The VDD and VSS plates that join the diode block to the clamp were stitched with
via3 over their whole area. They overlap the diode block's own VDD and VSS buses,
whose via3 arrays sit on another grid, so the two sets of cuts merged into
irregular shapes at less than the via3 spacing.

Fix
---

``plate()`` in ``layout/core.py`` takes the box to stitch apart from the box to
draw. Each plate now places via3 only where no block below it has its own, and
the core is clean in both decks.
