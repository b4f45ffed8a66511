CTN merge fault on a two-metal pair
===================================

The planted fault that leaves P's met3 uncut over the CTN lead failed to make the
transformer's connectivity check fail once ``make pair-search`` chose a pair wound on
met4 and met5 (``tests/test_pair_connect.py`` in ``bash .ci/run``).

Cause
-----

The fault removes the cut in a three-metal winding's met3. The chosen winding has no
met3, so the CTN lead passes under it without touching, and the patched copy drew a
correct pair.

Fix
---

The fault's test draws a three-metal pair kept as a test case
(``tests/cases/tpair_three_metal.toml``), shows the check passing on it from the tree
and failing on it from the patched copy.
