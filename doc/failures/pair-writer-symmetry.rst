Transformer writer refused symmetric solves
===========================================

The first run of ``make pair-search`` solved 12 candidates, and the netlist writer
refused five of them with "r_matrix is not symmetric", among them both three-turn pairs.

Cause
-----

The writer compared the resistance matrix with its transpose at a relative tolerance
of 1e-9 with no absolute floor. Mutual resistances between far halves are near zero,
so rounding in the filament solve, far below any figure that matters, failed the test.

Fix
---

The tolerance is 1e-9 of the matrix's largest entry. The rerun solved all 12 and chose
the same transformer (``make pair-search``, 112 s with JOBS=2).
