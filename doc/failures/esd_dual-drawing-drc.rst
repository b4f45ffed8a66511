Diode block cut and enclosure errors
====================================

When the diode block's rails were moved into two channels, its DRC failed in both
decks (``signoff run ... --only drc`` on ``esd_dual`` alone): via.1a and via.2,
the matching via2 and via3 rules, and m1.5.

Cause
-----

The via arrays that stitch the met1 and met2 lanes under each rail column ran
into the bus tap's own via, via2 and via3 arrays, which sit on another grid, so
cuts merged and fell below their spacing. Separately, the mcons in the short
drain bridges were placed with 0.03 um of met1 beyond them along the drain,
where m1.5 asks for 0.06 um on one of the two pairs of sides.

Fix
---

The lane cuts stop 0.2 um short of the bus tap's metal, and the mcon margin along
the drain is 0.06 um. The block is clean in KLayout's deck and in Magic's full
rules.
