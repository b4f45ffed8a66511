Transformer solve over the filament limit
=========================================

The first solve of the drawn transformer in ``coil/tpair.toml`` stopped with "3496
filaments exceed the limit of 3000 for one solve".

Cause
-----

A two-turn pair of two windings on three metals carries about twice the spiral's
pieces, and the solve meshes every piece at the spiral's density.

Fix
---

``coil/pair.py`` solves the pair with the mesh a fifth coarser (``REFINE = 0.8``), which
gave 2942 filaments and a 38 s solve on that pair and 1296 filaments on the two-metal
pair that ``make pair-search`` chose. On the chosen spiral the coarser mesh moves each half's inductance by 0.07% and its
resistance at 2.45 GHz by 0.4% (the spiral solved at both meshes). The limit stays, so
a solve never runs away in CI.
