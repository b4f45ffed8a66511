Filament solve counted each corner as a full square
===================================================

The first cut of the filament solve gave a DC resistance 9% (PAD half) and 13% (RFO
half) above the generator's sheet sum on the spiral of four turns of 8 um met4 and
met5, 161.3 um outside (``python -m coil.filaments 161.3 8 3 4 17.76 --metal met4+met5
--transition-metal met3 --tap-width 17.76``: 2.331 and 2.440 ohm against 2.133 and
2.164 ohm), which took its Q at 2.45 GHz down to 4.87 and 4.67.

Cause
-----

Each piece of the drawn path is a bar along its centre line, so two bars meeting at a
bend both run to the middle of the corner square and count it as one square of metal.
Current crowds round the inner corner, and the generator, like the usual hand rule,
counts 0.56 of a square there. That is 0.12 ohm a half on this spiral. The rest of the
gap is real. The RFO half passes under two of the three crossings and PAD under one, and
a dive runs on met3 at the winding's width to the middle of the column.

Fix
---

Each bar's sheet resistance is scaled so that every bend between pieces of equal width
counts 0.56 of a square, half of the saving to each bar, while the bar keeps its
centre-line length for the inductance, as Greenhouse's sum does. The solve then gives
2.229 and 2.354 ohm on the same spiral. The tests' hand figures for the tap lead and
for the extra dive count the bends the same way.

A second slip cost time, not accuracy: ``make coil`` took 37 s with NumPy's threaded
BLAS, against 12 s on one thread, because the solve's many small dense products
oversubscribed the cores. The make targets run the solve with
``OPENBLAS_NUM_THREADS=1``.
