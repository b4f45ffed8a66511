Shield strips left apart from their ring
========================================

On the spiral of 4 turns of 9 um at 172.1 um outside, ``make coil-connect`` found 27
poly strips of the shield's top triangle on no net. Each strip ended exactly on the
ring's inner edge, and the layer merge in the coil's GDS writer left those strips as
polygons of their own beside the ring, although they touched it along a whole edge. On
the earlier 176.7 um spiral the same drawing had merged.

Cause
-----

The strips were joined to the ring by a shared edge alone, so the join rested on how
the merge treats collinear edges.

Fix
---

Each strip is drawn on 2.5 um into the ring, so it overlaps the ring's poly. The
drawn area is unchanged, because the added part lies inside the ring, and the shield's
network is still worked out from the strips as they lie under the winding.
``tests/test_coil_connect.py`` draws the 172.1 um spiral and requires every strip on
the VSS net.
