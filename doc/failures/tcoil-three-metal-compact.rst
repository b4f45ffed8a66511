Compact three-metal spirals lacked via3 beside the tap lead
===========================================================

A ``met3+met4+met5`` winding gives up its met3 where the tap lead passes under it,
and met3's share of the strike (0.41 A, 104 via3 at 4 mA) must climb to met4 on both
sides of each cut. On the innermost turn of a compact spiral the met3 left beside the
tap lead is too short for that array: three turns of 8.1 um at 1.6 um, 75.96 um
outside, hold only 38 via3 there.

Cause
-----

The innermost turn's side is the opening plus two widths, and the tap lead and its
spacing take the middle of it. The corner square is counted with the rows, so that no
via3 counts for two cuts, which leaves little on the short side.

Fix
---

The generator rejects such a spiral, naming ``outer`` and the piece "via3 array", and
the search moves on to a larger outer dimension. The same spiral draws at 80 um.
