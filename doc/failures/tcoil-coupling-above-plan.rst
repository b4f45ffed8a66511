Coupling above the planned range
================================

The plan took the coupling of the two halves as 0.3 to 0.5. Greenhouse's sum over a
symmetric square spiral of three turns of 20 um met5 at 2 um spacing, with met4
crossings, gives 0.44 to 0.60 over outer sizes of 150 to 400 um, and 0.564 for the
chosen 279 um spiral (``design/tune_tcoil.py``, geometry only, no simulation). Two
turns of the same metal need 384 um for the same 0.954 nH half and give 0.580.

Cause
-----

In a symmetric spiral the halves alternate from turn to turn, so each half runs
beside the other along most of its length. Only small spirals, whose sides are short
against their width, fall inside the planned range.

Fix
---

The coupling is taken from the drawn geometry, and the halves and the bridge are
tuned with it, so the coil generator must reproduce k = 0.564 rather than a value
from the planned range.
