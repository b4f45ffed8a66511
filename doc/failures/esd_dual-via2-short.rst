Via2 shorting CT to the rails
=============================

While the diode arrays were drawn, LVS of ``esd_dual`` reported CT shorted to VDD
and VSS (``signoff run ... --only lvs`` on the block alone).

Cause
-----

``cut_array()`` in ``layout/core.py`` had been changed to sort the corners of the
box that it fills. Where a met3 column of one net crossed a met2 line of another,
the overlap box was inverted, which had meant no room. Sorted, it became a real box
and received a via2 that joined the two nets.

Fix
---

``cut_array()`` again takes an inverted box as no room, and the mirrored rows sort
their own corners before they ask for cuts.
