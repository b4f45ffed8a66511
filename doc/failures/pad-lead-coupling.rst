PAD and RFO side by side
========================

The first whole-pad drawing put the bond pad below the coil and ran RFO from the
coil's far end straight down to the cell's foot beside it, with the PAD and RFO bands
and risers at met5's 1.6 um spacing. ``layout/pad.py`` counted 16.1 fF of side-wall
coupling between PAD and RFO, and 54 fF on RFO, of which the run beside the bond pad
alone was about 6 fF of coupling. RFO also left the cell at the bond pad's own edge,
which is the die edge.

Cause
-----

The tap lead and the core close every way out for RFO except past the bond pad,
and the side-wall figure of met5 (155 aF um/um over the spacing plus 0.5 um) is
large at the minimum spacing. The coupling sits in parallel with the 117 fF bridge.

Fix
---

The bond pad now sits left of the coil, its foot level with RFO's band, so RFO leaves
at the cell's bottom edge under its riser without a run beside the pad, and the PAD
and RFO bands and risers are held 4 um apart. The side-wall coupling fell to 8.6 fF,
RFO's own load to 43.9 fF and the crossing under PAD's band adds 4.2 fF (``make pad``).
