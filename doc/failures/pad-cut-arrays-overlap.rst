Lead cuts over other arrays in the whole pad
============================================

The first drawing of ``daupad`` failed the kit's KLayout deck with 312 via3.1,
624 via3.1_a, 396 via3.1_b, 2128 via3.2 and 133 via4.2 errors. The coil and the
core were each clean on their own.

Cause
-----

Each lead box was stitched with its own via3 and via4 arrays, centred in the box.
Three kinds of box overlapped arrays on another grid: the tap lead's boxes beside
the coil and in the gap overlapped each other by 1 um, the PAD and RFO stacks ran
1 um into the coil's ports, whose cuts belong to the coil, and the shield ring's VSS
lead ran 1 um into the core's VSS plate, which the core stitches itself. Where two
arrays met, the cuts merged into irregular shapes closer than the cut spacing.

Fix
---

Boxes of one lead now abut instead of overlapping, and each array keeps half a cut
spacing more than its enclosure from the box edge, so arrays of abutting boxes stay
a full spacing apart. The leads meet the coil's ports at their ends, and the last
micron into the core's plates and strap is drawn without cuts. The top cell is then
clean in the KLayout deck.
