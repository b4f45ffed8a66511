Tap lead into the core's strap
==============================

The plan lands the tap lead at the centre of the core's CT strap. In the drawn pad the
only way into the core that crosses no rail is the room below the bridge in the
core's bridge column, at the strap's end. A lead from there to the strap's centre
runs 36 um along the 4.2 um strap of met4 and met5, about 0.26 ohm on the core's
footing, which takes the coil's tap past 4.5 V at +1.5 A. Coming in over the VSS or
VDD plates instead puts 30 um or more of met5 over a rail, about 40 fF on CT for a
lead wide enough for the strike.

Cause
-----

The core's floorplan puts the VSS and VDD plates on both long sides of the diode
block and the bridge at its pad end, and the path report counts the strap as fed
from its centre.

Fix
---

The tap lead enters the bridge column on met3, met4 and met5 and lands on a met5
sheet over the diode block's CT plates and strap, stitched into the plates by via4.
The sheet carries the strike along the block, so the path report drops the core's
"CT strap from its centre" (53.3 mohm) and counts the sheet (31.8 mohm), the lead
through the column (12.7 mohm) and the lead across the gap (13.2 mohm) in its place.
The whole positive path is 618.8 mohm against 614.5 mohm before the pad was drawn
(``make pad``).
